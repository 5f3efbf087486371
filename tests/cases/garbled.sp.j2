resistor divider
V1 in 0 {{ vin }}
R1 in out {{ r_top
{% for step in steps %}
R2 out 0 3k
.end
