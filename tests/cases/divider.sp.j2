resistor divider
V1 in 0 {{ vin }}
R1 in out {{ r_top }}
R2 out 0 {{ r_bottom }}
{% if measure %}
.tran 1u 10u
.meas tran vout avg v(out)
{% endif %}
.end
