{# First engine's timing deck, kept as the reference of python -m mivolt bench points #}
* {{ deck.cell }} {{ deck.arc }} at {{ deck.corner }}: delay and slew at every grid point
{% include "header.sp.j2" %}
* the first engine ran Gear's method at the default tolerances
.option method=gear reltol=1e-3 trtol=7
.param slew={{ deck.slews[0] }} cload={{ deck.loads[0] }} rising=1
{% for pin in deck.sides %}
.param level_{{ pin | lower }}=0
{% endfor %}

* related pin: the library's ramp, {{ deck.swing }} slews for the full swing
v{{ deck.related | lower }} {{ deck.related | lower }} 0 pwl(0 {vdd*(1-rising)} {{ deck.start }} {vdd*(1-rising)} {{ '{' }}{{ deck.start }}+slew*{{ deck.swing }}{{ '}' }} {vdd*rising})
{% for pin in deck.sides %}
v{{ pin | lower }} {{ pin | lower }} 0 {vdd*level_{{ pin | lower }}}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}
cload {{ deck.watch }} 0 {cload}

.control
set numdgt=10
save v({{ deck.related | lower }}) v({{ deck.watch }}) v(vpwr) v(temperature)
{% from "first/loop.sp.j2" import points %}
{% set measures %}
  * delay and transition, by the library's thresholds
  if $rising = 1
    meas tran delay trig v({{ deck.related | lower }}) val={{ deck.rise.input }} rise=1 targ v({{ deck.watch }}) val={{ deck.rise.output }} {{ deck.rise.edge }}=1
    meas tran transition trig v({{ deck.watch }}) val={{ deck.rise.first }} {{ deck.rise.edge }}=1 targ v({{ deck.watch }}) val={{ deck.rise.second }} {{ deck.rise.edge }}=1
  else
    meas tran delay trig v({{ deck.related | lower }}) val={{ deck.fall.input }} fall=1 targ v({{ deck.watch }}) val={{ deck.fall.output }} {{ deck.fall.edge }}=1
    meas tran transition trig v({{ deck.watch }}) val={{ deck.fall.first }} {{ deck.fall.edge }}=1 targ v({{ deck.watch }}) val={{ deck.fall.second }} {{ deck.fall.edge }}=1
  end
{% endset %}
{{ points(deck, measures) }}
quit
.endc
.end
