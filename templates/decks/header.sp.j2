{# Models, netlist, conditions and supplies shared by every deck #}
* models: section {{ process }} of the combined sky130 library
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}

.temp {{ temp }}
.option seed=1
.option method=trap
* reltol is a tenth of its default and trtol far below its default of 7, so that the
* truncation error sets the step wherever a waveform bends and Newton's error does not
* build up along a slow edge. At the defaults only the maximum step ever acted, a
* charge-sharing node of mv_mux2i left 1.7 ps on a delay, and the output of mv_nand4 A
* at ss_125C_1v10 drifted 0.3 ps along an 18.37 ns input at a 40 ps step.
.option reltol=1e-4 trtol=0.01
.param vdd={{ vdd }}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
btemperature temperature 0 v=temper
