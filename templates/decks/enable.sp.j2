* {{ deck.cell }} {{ deck.arc }} at {{ deck.corner }}: enable from the settled state on a fixed step
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.param vdd={{ deck.vdd }}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
btemperature temperature 0 v=temper
v{{ deck.related | lower }} {{ deck.related | lower }} 0 {vdd}
{% for pin, volts in deck.points[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}
cload {{ deck.watch }} 0 {{ deck.points[0].load }}

* the output is held at the rail opposite its final level from the operating point on, and let go
* as the enabling ramp starts
vrail rail 0 {{ deck.points[0].rail }}
vhold hold 0 pwl(0 1m {{ deck.release }} 1m {{ deck.start }} 0)
bhold {{ deck.watch }} 0 i=v(hold)*(v({{ deck.watch }})-v(rail))

.control
set numdgt=10
{% for point in deck.points %}

* point {{ loop.index }}: {{ point.label }}
echo "mivolt point {{ loop.index }}"
{% for pin, volts in point.levels.items() %}
alter v{{ pin | lower }} dc = {{ volts }}
{% endfor %}
alter vrail dc = {{ point.rail }}
alter cload = {{ point.load }}
alter @v{{ deck.related | lower }}[pwl] = [ 0 {{ deck.vdd }} {{ deck.start }} {{ deck.vdd }} {{ point.end }} 0 ]
tran {{ deck.step }} {{ point.stop }} 0 {{ deck.step }}
meas tran delay trig v({{ deck.related | lower }}) val={{ deck.input }} fall=1 targ v({{ deck.watch }}) val={{ point.output }} {{ point.edge }}=1
meas tran transition trig v({{ deck.watch }}) val={{ point.first }} {{ point.edge }}=1 targ v({{ deck.watch }}) val={{ point.second }} {{ point.edge }}=1
let supply = v(vpwr)[length(v(vpwr)) - 1]
let temperature = v(temperature)[0]
print delay transition supply temperature
echo "mivolt done {{ loop.index }}"
destroy all
{% endfor %}
quit
.endc
.end
