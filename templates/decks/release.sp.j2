* {{ deck.cell }} {{ deck.arc }} at {{ deck.corner }}: driver release on a fixed step
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.param vdd={{ deck.vdd }}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
btemperature temperature 0 v=temper
v{{ deck.related | lower }} {{ deck.related | lower }} 0 pwl(0 0 {{ deck.start }} 0 {{ deck.end }} {vdd})
{% for pin, volts in deck.points[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}
v{{ deck.watch }} {{ deck.watch }} 0 {{ deck.points[0].held }}

.control
set numdgt=10
{% for point in deck.points %}

* point {{ loop.index }}: {{ point.label }}
echo "mivolt point {{ loop.index }}"
{% for pin, volts in point.levels.items() %}
alter v{{ pin | lower }} dc = {{ volts }}
{% endfor %}
alter v{{ deck.watch }} dc = {{ point.held }}
tran {{ deck.step }} {{ deck.stop }} 0 {{ deck.step }}

* released: the held current falls to {{ point.share }} of its value before the edge
let magnitude = abs(i(v{{ deck.watch }}))
let enabled = i(v{{ deck.watch }})[0]
let level = {{ point.share }} * abs(enabled)
meas tran released when magnitude=level fall=1 td={{ deck.start }}
meas tran crossed when v({{ deck.related | lower }})={{ deck.input }} rise=1
let delay = released - crossed
let supply = v(vpwr)[length(v(vpwr)) - 1]
let temperature = v(temperature)[0]
print delay enabled supply temperature
echo "mivolt done {{ loop.index }}"
destroy all
{% endfor %}
quit
.endc
.end
