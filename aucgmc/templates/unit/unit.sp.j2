* {{ name }}: one CCII transconductor unit of the ping-pong Gm-C filter
.subckt {{ name }} {{ ports | join(' ') }} seg_scale=1

* INPUT RESISTORS AND THEIR SWITCHES
XR1 INP nr VSS {{ cells.r1 }} seg_scale={seg_scale}
XR1P INN nrp VSS {{ cells.r1 }} seg_scale={seg_scale}
XSR2 nr n2 LIVE LIVEB VDD VSS {{ cells.s_r2 }}
XSRD nr INN AZ AZB VDD VSS {{ cells.s_rd }}
* S_r1 is the S_r2 cell itself, so R1 and R1' see the same switch.
XSR1 nrp n2 AZ AZB VDD VSS {{ cells.s_r2 }}

* A1 HOLDS NODE 2 AT INN, ITS SECOND STAGE CARRIES IB + I_R1 INTO REF
XA1 INN n2 n2 ref PA VDD VSS {{ cells.a1 }}
XLOOP ref g n2 VB3 NA PA VDD VSS {{ cells.loop }}

* SINK BANK
XBN g ref UOUT VCN VCN {% for bit in range(6, -1, -1) %}cn{{ bit }} {% endfor %}VCN VDD VSS {{ cells.bank_n }}

* SOURCE BANK, ITS REFERENCE DIODE SUNK BY IB
XBP pref pref UOUT VCP VCP {% for bit in range(6, -1, -1) %}cp{{ bit }} {% endfor %}VCP VSS VDD {{ cells.bank_p }}
{% for k in range(ib_stack) %}
XMIB{{ k }} {{ 'pref' if k == ib_stack - 1 else 'ib_%d' % (k + 1) }} NB {{ 'VSS' if k == 0 else 'ib_%d' % k }} VSS {{ n }} W={{ ib.wn }} L={{ ib.ln }}
{% endfor %}

* NODE 2 SOURCE, A COPY OF THE SOURCE BANK'S REFERENCE CELLS
{% for device in node2_source %}
XMS{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} VDD {{ p }} W={{ device.w }} L={{ device.l }}
{% endfor %}

* AUXILIARY PATH, A+ AT VREF AND A- ON THE HOLD NODE
XAUX VREF HOLD ref NA PA VDD VSS {{ cells.aux }}

* HOLD CAPACITOR AND OUTPUT SWITCHES
XCH HOLD VREF {{ cells.ch }}
XS1 UOUT HOLD S1ON S1ONB VDD VSS {{ cells.s1 }}
XSOUT UOUT OUT SOUT SOUTB VDD VSS {{ cells.s_out }}

* CODE SELECTORS
{% for bit in range(6, -1, -1) %}
XSELN{{ bit }} D{{ bit }} cn{{ bit }} VCN VDD VSS {{ cells.sel_n }}
XSELP{{ bit }} D{{ bit }} cp{{ bit }} VCP VDD VSS {{ cells.sel_p }}
{% endfor %}
.ends {{ name }}
