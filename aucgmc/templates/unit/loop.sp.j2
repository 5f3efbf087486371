* {{ name }}: the M1 loop that holds the sink bank's input REF and drives its gate line G
.subckt {{ name }} REF G N2 VB3 NA PA VDD VSS

* COMMON-GATE M3 AND ITS CURRENT, TAKEN OUT OF REF AGAIN
{% for k in range(m3.count) %}
XM3_{{ k }} nb VB3 REF VSS {{ n }} W={{ m3.w }} L={{ m3.l }}
{% endfor %}
* Both currents come from NMOS units on NA, the source through a PMOS diode of its own, so the
* part of I3 that M1 does not see is set by matching alone. Cascodes put the drains of each matched
* pair at one voltage: a copy of M3 holds the units that feed the diode at the REF voltage, and
* the PMOS diode and source are cascoded from a long diode a little below VDD.
{% for k in range(m3.count) %}
XMI3C{{ k }} i3d VB3 i3n VSS {{ n }} W={{ m3.w }} L={{ m3.l }}
{% endfor %}
XMI3BN i3b NA VSS VSS {{ n }} W={{ i3.wn }} L={{ i3.ln }}
XMI3B i3b i3b VDD VDD {{ p }} W={{ i3.wb }} L={{ i3.lb }}
XMI3CD i3d i3b i3ds VDD {{ p }} W={{ i3.wc }} L={{ i3.lc }}
XMI3CO nb i3b i3os VDD {{ p }} W={{ i3.wc }} L={{ i3.lc }}
{% for k in range(i3.units) %}
XMI3N{{ k }} i3n NA VSS VSS {{ n }} W={{ i3.wn }} L={{ i3.ln }}
XMI3D{{ k }} i3ds i3d VDD VDD {{ p }} W={{ i3.wp }} L={{ i3.lp }}
XMI3P{{ k }} i3os i3d VDD VDD {{ p }} W={{ i3.wp }} L={{ i3.lp }}
XMI3R{{ k }} REF NA VSS VSS {{ n }} W={{ i3.wn }} L={{ i3.ln }}
{% endfor %}

* STANDING CURRENT THROUGH MX
* More outputs of the I3 mirror feed node 2, and as many NA units take the same current out of REF,
* so MX stays on when I_R1 cancels nearly all of Ib. The sinks sit at REF like XMI3N, so the
* current that the sink bank sees is again set by matching alone.
{% if standing.units %}
{% for k in range(standing.units) %}
XMISP{{ k }} isos i3d VDD VDD {{ p }} W={{ i3.wp }} L={{ i3.lp }}
XMISR{{ k }} REF NA VSS VSS {{ n }} W={{ i3.wn }} L={{ i3.ln }}
{% endfor %}
XMISC N2 i3b isos VDD {{ p }} W={{ i3.wc }} L={{ i3.lc }}
{% endif %}

* COMPENSATION
* The capacitor on REF holds the source of A1's second stage above the loop's crossover.
XCC nb VSS {{ cc_cell }}
{% if cref_cell %}
XCREF REF VSS {{ cref_cell }}
{% endif %}

* SOURCE FOLLOWER M4 ON THE GATE LINE
{% for k in range(m4.count) %}
XM4_{{ k }} VDD nb G VSS {{ n }} W={{ m4.w }} L={{ m4.l }}
{% endfor %}
{% for k in range(i4.count) %}
XMI4_{{ k }} G NA VSS VSS {{ n }} W={{ i4.w }} L={{ i4.l }}
{% endfor %}
.ends {{ name }}
