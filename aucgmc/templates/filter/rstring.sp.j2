* {{ name }}: R(b), {{ fixed }} fixed segments from OUT and {{ 2 ** bits - 1 }} switched ones next to VREF
* Bit i shorts its 2^i segments when it is 0, so its gate closes on BN high.
.subckt {{ name }} OUT VREF {% for bit in range(bits - 1, -1, -1) %}BN{{ bit }} {% endfor %}{% for bit in range(bits - 1, -1, -1) %}BP{{ bit }} {% endfor %}VDD VSS seg_scale=1
XRF OUT t{{ bits }} VSS {{ fixed_string }} seg_scale={seg_scale}
{% for bit in range(bits - 1, -1, -1) %}
XR{{ bit }} t{{ bit + 1 }} {{ 'VREF' if bit == 0 else 't%d' % bit }} VSS {{ bit_strings[bit] }} seg_scale={seg_scale}
XS{{ bit }} t{{ bit + 1 }} {{ 'VREF' if bit == 0 else 't%d' % bit }} BN{{ bit }} BP{{ bit }} VDD VSS {{ switch }}
{% endfor %}
.ends {{ name }}
