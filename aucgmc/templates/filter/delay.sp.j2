* {{ name }}: {{ segments }} segments into gate capacitance, read by {{ first }}
.subckt {{ name }} A Y VDD VSS seg_scale=1
XR A x VSS {{ string }} seg_scale={seg_scale}
{% for finger in range(cap.fingers) %}
XCN{{ finger + 1 }} VSS x VSS VSS {{ n }} W={{ cap.wn }} L={{ cap.ln }}
XCP{{ finger + 1 }} VDD x VDD VDD {{ p }} W={{ cap.wp }} L={{ cap.lp }}
{% endfor %}
XI1 x xb VDD VSS {{ first }}
XI2 xb Y VDD VSS {{ inverter }}
.ends {{ name }}
