* {{ name }}: cascode gate of one bit group, at VCAS when D is set and at the {{ 'VSS' if rail == 'VSS' else 'VDD' }} rail when clear
.subckt {{ name }} D CAS VCAS VDD VSS
XMIN DB D VSS VSS {{ n }} W={{ wn }} L={{ ln }}
XMIP DB D VDD VDD {{ p }} W={{ wp }} L={{ lp }}
XMTN VCAS D CAS VSS {{ n }} W={{ wn }} L={{ ln }}
XMTP VCAS DB CAS VDD {{ p }} W={{ wp }} L={{ lp }}
{% if rail == 'VSS' %}
XMOFF CAS DB VSS VSS {{ n }} W={{ wn }} L={{ ln }}
{% else %}
XMOFF CAS D VDD VDD {{ p }} W={{ wp }} L={{ lp }}
{% endif %}
.ends {{ name }}
