* {{ deck.cell }} pin {{ deck.output }} at {{ deck.corner }}: constant-current charge with the driver off
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.param vdd={{ deck.vdd }}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
btemperature temperature 0 v=temper
{% for pin, volts in deck.points[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}

* the output starts on one rail, held by a pull that lets go as the source starts
vstart start 0 0
vpullgate pullgate 0 pwl(0 1m {{ deck.release_start }} 1m {{ deck.release_end }} 0)
bpull {{ deck.watch }} 0 i=v(pullgate)*(v({{ deck.watch }})-v(start))
icharge 0 {{ deck.watch }} pwl(0 0 {{ deck.release_start }} 0 {{ deck.release_end }} 0)

.control
set numdgt=10
{% for point in deck.points %}

* point {{ loop.index }}: {{ point.label }}
echo "mivolt point {{ loop.index }}"
{% for pin, volts in point.levels.items() %}
alter v{{ pin | lower }} dc = {{ volts }}
{% endfor %}
alter vstart dc = {{ point.start }}
alter @icharge[pwl] = [ 0 0 {{ deck.release_start }} 0 {{ deck.release_end }} {{ point.current }} ]
tran {{ deck.step }} {{ deck.stop }} 0 {{ deck.step }}
meas tran reached when v({{ deck.watch }})={{ point.end }} {{ point.edge }}=1
let time = reached - {{ deck.current_start }}
let supply = v(vpwr)[length(v(vpwr)) - 1]
let temperature = v(temperature)[0]
print time supply temperature
echo "mivolt done {{ loop.index }}"
destroy all
{% endfor %}
quit
.endc
.end
