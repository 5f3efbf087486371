* {{ name }}: ping-pong auto-zeroed first-order Gm-C low-pass, two units on one bias cell
.subckt {{ name }} {{ ports | join(' ') }} seg_scale=1

* BIAS, SHARED BY BOTH UNITS
XBIAS VDD VSS nb pb na pa vcn vb3 vcp {{ cells.bias }} seg_scale={seg_scale}

* UNITS
{% for unit in 'ab' %}
XU{{ unit | upper }} VDD VSS INP INN VREF uout_{{ unit }} OUT hold_{{ unit }} {% for signal in signals %}{{ signal }}_{{ unit }} {% endfor %}{% for bit in range(6, -1, -1) %}d{{ bit }} {% endfor %}nb pa na vcn vb3 vcp {{ cells.unit }} seg_scale={seg_scale}
{% endfor %}

* CLOCK GENERATOR AND CODE DRIVERS
XCLK CLK {% for unit in 'ab' %}{% for signal in signals %}{{ signal }}_{{ unit }} {% endfor %}{% endfor %}VDD VSS {{ cells.clock }} seg_scale={seg_scale}
XCODES {% for bit in range(6, -1, -1) %}G{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}B{{ bit }} {% endfor %}{% for bit in range(6, -1, -1) %}d{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}bn{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}bp{{ bit }} {% endfor %}VDD VSS {{ cells.codes }}

* LOAD RESISTOR AND FILTER CAPACITOR, BOTTOM PLATE ON VREF
XR OUT VREF {% for bit in range(7, -1, -1) %}bn{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}bp{{ bit }} {% endfor %}VDD VSS {{ cells.rb }} seg_scale={seg_scale}
XC OUT VREF {{ cells.c }}
.ends {{ name }}
