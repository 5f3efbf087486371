* quad half circuits: Na and Nc alone, sources held at the tail voltages of the quad bench
.lib {{ models }} {{ corner }}
.temp {{ temp }}
.param vg={{ vcm }}
VG g 0 {vg}
VDRAIN d 0 {{ vdrain }}
VSA sa 0 {{ vtab }}
VSC sc 0 {{ vtcd }}
{% for device in na %}
XMA{{ device.name }} {{ device.drain }} g {{ device.source }} 0 {{ model }} W={{ device.w }} L={{ device.l }}
{% endfor %}
{% for device in nc %}
XMC{{ device.name }} {{ device.drain }} g {{ device.source }} 0 {{ model }} W={{ device.w }} L={{ device.l }}
{% endfor %}
.control
dc VG {{ vcm - step }} {{ vcm + step }} {{ step }}
let ia = i(vsa)
let ic = i(vsc)
meas dc ia_low find ia at={{ vcm - step }}
meas dc ia_high find ia at={{ vcm + step }}
meas dc ic_low find ic at={{ vcm - step }}
meas dc ic_high find ic at={{ vcm + step }}
.endc
.end
