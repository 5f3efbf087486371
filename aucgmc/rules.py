"""SKY130 layout numbers used by the generators, in nanometres.

Each name follows its rule in the SKY130 periphery rules ("Periphery Rules" of the SkyWater
SKY130 PDK documentation). The thick-oxide (MV) values are used wherever the rule has one.
"""

GRID = 5  # manufacturing grid

# DIFF/TAP
DIFFTAP_14_MV_DIFF_WIDTH = 290
DIFFTAP_15A_MV_DIFF_SPACE = 300
DIFFTAP_15B_MV_NDIFF_TO_PTAP = 370
DIFFTAP_3_MV_DIFF_TO_TAP = 270
DIFFTAP_1_TAP_WIDTH = 150
DIFFTAP_17_NWELL_MV_PDIFF_ENCLOSURE = 330
DIFFTAP_19_NWELL_MV_NTAP_ENCLOSURE = 330
DIFFTAP_20_MV_NWELL_DIFF_TO_PTAP = 760
DIFFTAP_11_PTAP_TO_NWELL = 130

# device table of nfet_g5v0d10v5, the smallest width the models bin
G5V0D10V5_W_MIN = 420
# POLY
POLY_13_MV_GATE_LENGTH = 500
POLY_1A_WIDTH = 150
POLY_2_SPACE = 210
POLY_4_TO_DIFF = 75
POLY_7_DIFF_OVER_GATE = 250
POLY_8_ENDCAP = 130

# LICON
LICON_1_SIZE = 170
LICON_2_SPACE = 170
LICON_5A_DIFF_ENCLOSURE = 40
LICON_5C_DIFF_ENCLOSURE_ONE_WAY = 60
LICON_7_TAP_ENCLOSURE_ONE_WAY = 120
LICON_8_POLY_ENCLOSURE = 50
LICON_8A_POLY_ENCLOSURE_ONE_WAY = 80
LICON_11_TO_GATE = 55
LICON_14_POLY_CONTACT_TO_DIFF = 190
LICON_9_PSDM_5A_POLY_CONTACT_TO_PDIFF = 235

# LI
LI_1_WIDTH = 170
LI_3_SPACE = 170
LI_5_ENCLOSURE_ONE_WAY = 80
LI_6_AREA = 56100  # nm2 (0.0561 um2)

# MCON
MCON_1_SIZE = 170
MCON_2_SPACE = 190

# MET1
MET1_1_WIDTH = 140
MET1_2_SPACE = 140
MET1_4_ENCLOSURE = 30
MET1_5_ENCLOSURE_ONE_WAY = 60
MET1_6_AREA = 83000  # nm2 (0.083 um2)

# VIA
VIA_1A_SIZE = 150
VIA_2_SPACE = 170
VIA_4A_MET1_ENCLOSURE = 55
VIA_5A_MET1_ENCLOSURE_ONE_WAY = 85

# MET2
MET2_1_WIDTH = 140
MET2_2_SPACE = 140
MET2_4_ENCLOSURE = 55
MET2_5_ENCLOSURE_ONE_WAY = 85
MET2_6_AREA = 67600  # nm2 (0.0676 um2)

# RES_XHIGH_PO
# Widths of the kit's res_xhigh_po subcircuits (sky130_fd_pr__res_xhigh_po_0p35 to _5p73 in its resistor
# models), which are also the only widths that Magic extracts as res_xhigh_po.
RES_XHIGH_PO_WIDTHS = (350, 690, 1410, 2850, 5730)
RES_XHIGH_PO_L_MIN = 500  # lmin of the kit's Magic device for res_xhigh_po
# Magic reports a precision resistor 160 nm longer than the body drawn between its contacts, so the
# body is drawn that much shorter than the netlist's l.
RES_XHIGH_PO_EXTRACTED_L_EXTRA = 160
LICON_1B_RES_CONTACT_WIDTH = 190
LICON_1C_RES_CONTACT_LENGTH = 2000
LICON_1C_LI_5_RES_HEAD = 2160  # contacted head past the body, licon.1c plus li.5 at both ends
POLY_9_RES_TO_DIFF = 480  # poly resistor to diffusion or tap, and to other poly

# MET3
MET3_1_WIDTH = 300
MET3_2_SPACE = 300

# VIA3
VIA3_1_SIZE = 200
VIA3_2_SPACE = 200
VIA3_4_MET3_ENCLOSURE = 60
VIA3_5_MET3_ENCLOSURE_ONE_WAY = 90

# MET4
MET4_1_WIDTH = 300
MET4_2_SPACE = 300
MET4_3_VIA3_ENCLOSURE = 65
MET4_5B_WIDE_SPACE = 400  # metal4 wider than 3 um

# CAPM
# The MIM top plate, Magic's mimcap over metal3, contacted by mimcc, which is via3. The values are
# those on the cuts; Magic checks the contact rules on its contact regions, which reach via3.4 past
# the cuts.
CAPM_1_WIDTH = 1000
CAPM_2A_SPACE = 840
CAPM_3_MET3_ENCLOSURE = 140
CAPM_4_VIA3_ENCLOSURE = 140
CAPM_5_VIA3_SPACE = 140
CAPM_8_VIA2_SPACE = 140
# Magic's figure; the kit's KLayout deck checks 0.5 um
CAPM_11_UNRELATED_MET3_SPACE = 1340
