* {{ deck.cell }} disable study at {{ deck.corner }}: {{ deck.fixture }}, {{ deck.points | length }} points
{% include "header.sp.j2" %}

* disabling ramp on TE_B; each point alters its PWL vector and the data level
vte_b te_b 0 pwl({{ deck.points[0].ramp | join(" ") }})
va a 0 {{ deck.points[0].data }}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}
{% if deck.held %}

* output held at a fixed level, so the driver's current shows when it lets go
vz z 0 {{ deck.points[0].held }}
{% else %}

* output pulled towards the other rail through a resistor, with no load capacitor
vrail rail 0 {{ deck.points[0].rail }}
rpull z rail {{ deck.resistance }}
{% endif %}

.control
set numdgt=10
{% for point in deck.points %}

* point {{ loop.index }}: {{ point.label }}
echo "mivolt point {{ loop.index }}"
alter va dc = {{ point.data }}
{% if deck.held %}
alter vz dc = {{ point.held }}
{% else %}
alter vrail dc = {{ point.rail }}
{% endif %}
compose ramp values {{ point.ramp | join(" ") }}
alter @vte_b[pwl] = ramp
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran crossed when v(te_b)={{ deck.input }} rise=1
{% if deck.held %}

* held current against shares of its enabled value, then the equivalent release
let magnitude = abs(i(vz))
let enabled = magnitude[0]
let masked = magnitude + (time lt {{ deck.start }}) * enabled
let lowest = vecmin(masked)
{% for share in deck.shares %}
let level = {{ share.value }} * enabled
let reached_{{ share.name }} = lowest lt level
if lowest lt level
  meas tran time_{{ share.name }} when magnitude=level fall=1 td={{ deck.start }}
else
  let time_{{ share.name }} = 0
end
{% endfor %}
let level = {{ deck.settled }} * enabled
let reached_release = lowest lt level
if lowest lt level
  meas tran settled when magnitude=level fall=1 td={{ deck.start }}
  meas tran charge integ magnitude from={{ deck.start }} to=$&settled
  let time_release = {{ deck.start }} + charge / enabled
else
  let time_release = 0
end
{% else %}

* the output leaves its enabled level by shares of the supply
let initial = v(z)[0]
let moved = abs(v(z) - initial)
let masked = moved * (time ge {{ deck.start }})
let highest = vecmax(masked)
{% for share in deck.shares %}
let level = {{ share.value }} * {{ deck.vdd }}
let reached_{{ share.name }} = highest gt level
if highest gt level
  meas tran time_{{ share.name }} when moved=level rise=1 td={{ deck.start }}
else
  let time_{{ share.name }} = 0
end
{% endfor %}
{% endif %}
let supply = v(vpwr)[length(v(vpwr)) - 1]
let temperature = v(temperature)[0]
print {{ deck.printed | join(" ") }}
echo "mivolt done {{ loop.index }}"
destroy all
{% endfor %}
quit
.endc
.end
