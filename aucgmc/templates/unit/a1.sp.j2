* {{ name }}: two-stage Miller amplifier, PMOS input pair, whose second stage MX carries the
* node 2 current into the mirror input SRC; PLUS and MINUS are the inputs of both stages together
.subckt {{ name }} PLUS MINUS OUT SRC PA VDD VSS

* INPUT PAIR, TAIL FROM THE IA LINE
{% for k in range(tail.count) %}
XMT{{ k }} tail PA VDD VDD {{ p }} W={{ tail.w }} L={{ tail.l }}
{% endfor %}
XM1A d1 MINUS tail VDD {{ p }} W={{ pair.w }} L={{ pair.l }}
XM1B d2 PLUS tail VDD {{ p }} W={{ pair.w }} L={{ pair.l }}
XML1 d1 d1 VSS VSS {{ n }} W={{ load.w }} L={{ load.l }}
XML2 d2 d1 VSS VSS {{ n }} W={{ load.w }} L={{ load.l }}

* SECOND STAGE, SOURCE ON THE HELD MIRROR INPUT
{% for k in range(mx.count) %}
XMX{{ k }} OUT d2 SRC VSS {{ n }} W={{ mx.w }} L={{ mx.l }}
{% endfor %}

* MILLER CAPACITOR, WITH A SEGMENT IN SERIES THAT MOVES THE ZERO OUT OF THE RIGHT HALF-PLANE
{% if rz_cell %}
XRZ OUT cz VSS {{ rz_cell }}
XCM cz d2 {{ cm_cell }}
{% else %}
XCM OUT d2 {{ cm_cell }}
{% endif %}
.ends {{ name }}
