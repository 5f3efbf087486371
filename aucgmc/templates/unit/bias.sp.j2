* {{ name }}: Ib from VDD through a segment resistor and a diode, Ia from a Vgs across segments,
* and the cascode biases of both banks
.subckt {{ name }} VDD VSS NB PB NA PA VCN VB3 VCP seg_scale=1

* IB BRANCH
XRB VDD NB VSS {{ rb_string }} seg_scale={seg_scale}
XMNB nb_mid NB VSS VSS {{ n }} W={{ ib.wn }} L={{ ib.ln }}
XMNBS NB NB nb_mid VSS {{ n }} W={{ ib.wn }} L={{ ib.ln }}
{% for k in range(2) %}
XMPBN{{ k }} pb_mid{{ k }} NB VSS VSS {{ n }} W={{ ib.wn }} L={{ ib.ln }}
XMPBNS{{ k }} {{ 'PB' if k == 0 else 'VCP' }} NB pb_mid{{ k }} VSS {{ n }} W={{ ib.wn }} L={{ ib.ln }}
{% endfor %}
XMPB PB PB VDD VDD {{ p }} W={{ ib.wp }} L={{ ib.lp }}

* CASCODE BIASES, LONG DIODES
* VCN and VB3 run at Ia, which stays flat at ff_hot, so that REF and the sink-bank cell drains stay
* low there while Ib doubles. VB3, the gate of M3, sits below VCN and sets REF.
XMVCNP VCN PA VDD VDD {{ p }} W={{ ia.wp }} L={{ ia.lp }}
XMVCN VCN VCN VSS VSS {{ n }} W={{ cascode.wn }} L={{ cascode.ln }}
XMVB3P VB3 PA VDD VDD {{ p }} W={{ ia.wp }} L={{ ia.lp }}
XMVB3 VB3 VB3 VSS VSS {{ n }} W={{ cascode.wb3 }} L={{ cascode.lb3 }}
{% if rc_string %}
* VCP drops by a share of VDD - V(NB) across RC, so the source-bank cascodes see less drain voltage
* at 4.2 V, where impact ionisation in the b5 cascode sets the unit's output resistance.
XRC VDD vcp_source VSS {{ rc_string }} seg_scale={seg_scale}
XMVCP VCP VCP vcp_source VDD {{ p }} W={{ cascode.wp }} L={{ cascode.lp }}
* VCP drives the cascode gates of both units and is kicked at every hand-over. Without these
* capacitors the diode's source, held only by RC, ran to -4.5 kV in a transient step at 4.2 V, a false
* solution of the segment model.
XMDCP VDD VCP VDD VDD {{ p }} W={{ decap.wp }} L={{ decap.lp }}
XMDCS VSS vcp_source VSS VSS {{ n }} W={{ decap.wn }} L={{ decap.ln }}
{% else %}
XMVCP VCP VCP VDD VDD {{ p }} W={{ cascode.wp }} L={{ cascode.lp }}
{% endif %}

* IA BRANCH, VGS OF MA ACROSS RA
XRA na_x VSS VSS {{ ra_string }} seg_scale={seg_scale}
XMA na_y na_x VSS VSS {{ n }} W={{ ia.wa }} L={{ ia.la }}
XMB PA na_y na_x VSS {{ n }} W={{ ia.wb }} L={{ ia.lb }}
XMPA PA PA VDD VDD {{ p }} W={{ ia.wp }} L={{ ia.lp }}
XMPAL na_y PA VDD VDD {{ p }} W={{ ia.wp }} L={{ ia.lp }}
XMNAP NA PA VDD VDD {{ p }} W={{ ia.wp }} L={{ ia.lp }}
XMNA NA NA VSS VSS {{ n }} W={{ ia.wn }} L={{ ia.ln }}
* A small pull from the PA diode starts the Vgs loop, whose other state carries no current.
XMSTART PA NB VSS VSS {{ n }} W={{ start.w }} L={{ start.l }}
.ends {{ name }}
