* {{ name }}: code drivers, G to the units' selectors and B to the R(b) switches with its complement
.subckt {{ name }} {% for bit in range(6, -1, -1) %}G{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}B{{ bit }} {% endfor %}{% for bit in range(6, -1, -1) %}D{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}BN{{ bit }} {% endfor %}{% for bit in range(7, -1, -1) %}BP{{ bit }} {% endfor %}VDD VSS
{% for bit in range(6, -1, -1) %}
XIG{{ bit }} G{{ bit }} gb{{ bit }} VDD VSS {{ inv }}
XID{{ bit }} gb{{ bit }} D{{ bit }} VDD VSS {{ inv }}
{% endfor %}
{% for bit in range(7, -1, -1) %}
XIB{{ bit }} B{{ bit }} BN{{ bit }} VDD VSS {{ inv }}
XIP{{ bit }} BN{{ bit }} BP{{ bit }} VDD VSS {{ inv }}
{% endfor %}
.ends {{ name }}
