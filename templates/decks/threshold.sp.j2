* {{ deck.device }} in section {{ process }}: gate voltage at {{ deck.current }} A drain current
* models: section {{ process }} of the combined sky130 library
{% for line in models %}
{{ line }}
{% endfor %}

.temp {{ temp }}
.option seed=1

* source and bulk at their rail
* Gate and drain sources hang off the source node, so the sweep value is Vgs itself.
vsource source 0 {{ deck.rail }}
vgate   gate   source 0
vdrain  drain  source {{ deck.drain }}
xm drain gate source source {{ deck.device }} w={{ deck.width }} l={{ deck.length }}
btemperature temperature 0 v=temper

.control
set numdgt=10
echo "mivolt point 1"
dc vgate 0 {{ deck.stop }} {{ deck.step }}

* crossing of the drain current magnitude
let current = abs(i(vdrain))
meas dc threshold when current={{ deck.current }} rise=1

let supply = abs(v(drain)[0] - v(source)[0])
let temperature = v(temperature)[0]
print {{ deck.printed | join(" ") }}
echo "mivolt done 1"
quit
.endc
.end
