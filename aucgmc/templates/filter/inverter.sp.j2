* {{ name }}: inverter, nfet {{ wn }}/{{ ln }} and pfet {{ wp }}/{{ lp }}
.subckt {{ name }} A Y VDD VSS
XMN Y A VSS VSS {{ n }} W={{ wn }} L={{ ln }}
XMP Y A VDD VDD {{ p }} W={{ wp }} L={{ lp }}
.ends {{ name }}
