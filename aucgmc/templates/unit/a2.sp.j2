* {{ name }}: single-stage amplifier, PMOS input pair with a mirror load
.subckt {{ name }} INP INM OUT PA VDD VSS
{% for k in range(tail.count) %}
XMT{{ k }} tail PA VDD VDD {{ p }} W={{ tail.w }} L={{ tail.l }}
{% endfor %}
XM1A d1 INP tail VDD {{ p }} W={{ pair.w }} L={{ pair.l }}
XM1B OUT INM tail VDD {{ p }} W={{ pair.w }} L={{ pair.l }}
XML1 d1 d1 VSS VSS {{ n }} W={{ load.w }} L={{ load.l }}
XML2 OUT d1 VSS VSS {{ n }} W={{ load.w }} L={{ load.l }}
.ends {{ name }}
