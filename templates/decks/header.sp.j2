{# Models, netlist, conditions and supplies shared by every deck #}
* models: section {{ process }} of the combined sky130 library
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}

.temp {{ temp }}
.option seed=1
.option method=trap
* trtol is set far below its default of 7, so that the truncation error sets the step
* wherever a waveform bends. At the default only the maximum step ever acted, and a
* charge-sharing node of mv_mux2i under a slow input left 1.7 ps on a delay.
.option trtol=0.001
.param vdd={{ vdd }}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
btemperature temperature 0 v=temper
