{# Models, netlist, conditions and supplies shared by every deck #}
* models: section {{ process }} of the combined sky130 library
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}

.temp {{ temp }}
.option seed=1
.option method=gear
.param vdd={{ vdd }}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
btemperature temperature 0 v=temper
