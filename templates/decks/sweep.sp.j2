* {{ deck.device }} in section {{ process }}: Vgs = Vds sweeps for the device law
{% for line in header %}
{{ line }}
{% endfor %}

* gate and drain tied; the gate source and the bulk hang off the source node at its rail
vsource source 0 {{ deck.rail }}
vgate   gate   source 0
xm gate gate source source {{ deck.device }} w={{ deck.width }} l={{ deck.length }}
btemperature temperature 0 v=temper

.control
set numdgt=10
let number = 0
{% for sweep in deck.sweeps %}

* {{ sweep.label }}
option temp={{ sweep.temperature }}
dc vgate {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
let drain = abs(i(vgate))
let gate = abs(v(gate) - v(source))
let celsius = v(temperature)
let found = length(drain)
if found <> {{ sweep.count }}
  echo "error: the sweep holds $&found points for {{ sweep.count }}"
end
{% if sweep.count == 1 %}
* a vector of one entry is a scalar, which refuses an index
let number = number + 1
echo "mivolt point $&number"
let current = drain
let supply = gate
let temperature = celsius
print current supply temperature
echo "mivolt done $&number"
{% else %}
let index = 0
while index < {{ sweep.count }}
  let number = number + 1
  echo "mivolt point $&number"
  let current = drain[index]
  let supply = gate[index]
  let temperature = celsius[index]
  print current supply temperature
  echo "mivolt done $&number"
  let index = index + 1
end
{% endif %}
{% endfor %}
quit
.endc
.end
