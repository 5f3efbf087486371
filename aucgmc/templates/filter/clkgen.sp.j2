* {{ name }}: clock generator, the five hand-over steps of unit A on the rising edge and of B on the falling edge
.subckt {{ name }} CLK {% for unit in 'ab' %}{% for signal in signals %}{{ signal }}_{{ unit }} {% endfor %}{% endfor %}VDD VSS seg_scale=1

* INPUT BUFFER
XI0 CLK ckb VDD VSS {{ inv }}
XI1 ckb ck VDD VSS {{ inv }}

* DELAYS, ONE CHAIN SO THAT THE STEPS KEEP THEIR ORDER AT EVERY CORNER
XD2 ck d2 VDD VSS {{ delays.step2 }} seg_scale={seg_scale}
XD3 d2 d3 VDD VSS {{ delays.step3 }} seg_scale={seg_scale}
XD4 d3 d4 VDD VSS {{ delays.step4 }} seg_scale={seg_scale}
XD5 d4 d5 VDD VSS {{ delays.step5 }} seg_scale={seg_scale}

* STEP 3, ONE NET TURNS ONE UNIT LIVE AND THE OTHER TO AUTO-ZERO
XI3 d3 d3b VDD VSS {{ inv }}
XI4 d3b d3p VDD VSS {{ inv }}
XI5 d3b live_a VDD VSS {{ inv }}
XI6 d3b azb_a VDD VSS {{ inv }}
XI7 d3b az_b VDD VSS {{ inv }}
XI8 d3b liveb_b VDD VSS {{ inv }}
XI9 d3p liveb_a VDD VSS {{ inv }}
XI10 d3p az_a VDD VSS {{ inv }}
XI11 d3p azb_b VDD VSS {{ inv }}
XI12 d3p live_b VDD VSS {{ inv }}

* STEPS 1 AND 5, S1 OPEN FROM ITS UNIT'S EDGE UNTIL STEP 5 OF THE OTHER EDGE
* Each gate signal comes from a transmission-gate mux, so no node of the logic is left floating
* between two off devices.
XI13 d5 d5b VDD VSS {{ inv }}
XT1 VSS s1_a ck ckb VDD VSS {{ tg }}
XT2 d5b s1_a ckb ck VDD VSS {{ tg }}
XI14 s1_a s1onb_a VDD VSS {{ inv }}
XI15 s1onb_a s1on_a VDD VSS {{ inv }}
XT3 d5 s1_b ck ckb VDD VSS {{ tg }}
XT4 VSS s1_b ckb ck VDD VSS {{ tg }}
XI16 s1_b s1onb_b VDD VSS {{ inv }}
XI17 s1onb_b s1on_b VDD VSS {{ inv }}

* STEPS 2 AND 4, S_OUT CLOSED FROM STEP 2 OF ITS UNIT'S EDGE UNTIL STEP 4 OF THE OTHER EDGE
XI18 d2 d2b VDD VSS {{ inv }}
XI19 d4 d4b VDD VSS {{ inv }}
XT5 VDD sout_a_mux d2 d2b VDD VSS {{ tg }}
XT6 d4 sout_a_mux d2b d2 VDD VSS {{ tg }}
XI20 sout_a_mux soutb_a VDD VSS {{ inv }}
XI21 soutb_a sout_a VDD VSS {{ inv }}
XT7 d4b sout_b_mux d2 d2b VDD VSS {{ tg }}
XT8 VDD sout_b_mux d2b d2 VDD VSS {{ tg }}
XI22 sout_b_mux soutb_b VDD VSS {{ inv }}
XI23 soutb_b sout_b VDD VSS {{ inv }}
.ends {{ name }}
