* {{ name }}: current-cancelling quad with unequal tails; the difference of its two sides reaches REF
* through the cascoded sources PA-P1 and PB-P2
.subckt {{ name }} APLUS AMINUS REF NA PA VDD VSS

* QUAD, PAIR AB ON THE LARGER TAIL
{% for k in range(quad.count_ab) %}
XMNA{{ k }} nl APLUS tab VSS {{ n }} W={{ quad.w_ab }} L={{ quad.l_ab }}
XMNB{{ k }} nr AMINUS tab VSS {{ n }} W={{ quad.w_ab }} L={{ quad.l_ab }}
{% endfor %}
{% for k in range(quad.count_cd) %}
XMNC{{ k }} nl AMINUS tcd VSS {{ n }} W={{ quad.w_cd }} L={{ quad.l_cd }}
XMND{{ k }} nr APLUS tcd VSS {{ n }} W={{ quad.w_cd }} L={{ quad.l_cd }}
{% endfor %}
{% for k in range(tails.count_ab) %}
XMTAB{{ k }} tab NA VSS VSS {{ n }} W={{ tails.w }} L={{ tails.l }}
{% endfor %}
{% for k in range(tails.count_cd) %}
XMTCD{{ k }} tcd NA VSS VSS {{ n }} W={{ tails.w }} L={{ tails.l }}
{% endfor %}

* SOURCES PA AND PB, EACH ABOVE THE LARGER TAIL
* Their diode carries tail units, so the sources follow the quad without a cross-polarity ratio,
* and each side keeps a standing current that holds P1 and P2 on at full steer.
{% for k in range(sources.units) %}
XMTS{{ k }} psrc NA VSS VSS {{ n }} W={{ tails.w }} L={{ tails.l }}
{% endfor %}
{% for k in range(sources.diodes) %}
XMPS{{ k }} psrc psrc VDD VDD {{ p }} W={{ sources.w }} L={{ sources.l }}
{% endfor %}
{% for k in range(sources.outputs) %}
XMPA{{ k }} nl psrc VDD VDD {{ p }} W={{ sources.w }} L={{ sources.l }}
XMPB{{ k }} nr psrc VDD VDD {{ p }} W={{ sources.w }} L={{ sources.l }}
{% endfor %}

* CASCODES P1 AND P2, GATES AT VSS
XMP1 REF VSS nl VDD {{ p }} W={{ cascode.w }} L={{ cascode.l }}
XMP2 dump VSS nr VDD {{ p }} W={{ cascode.w }} L={{ cascode.l }}

* P2 CURRENT TAKEN OUT OF REF BY A MIRROR
{% for k in range(sink.count) %}
XMSD{{ k }} dump dump VSS VSS {{ n }} W={{ sink.w }} L={{ sink.l }}
XMSR{{ k }} REF dump VSS VSS {{ n }} W={{ sink.w }} L={{ sink.l }}
{% endfor %}
.ends {{ name }}
