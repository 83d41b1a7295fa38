* {{ deck.cell }} {{ deck.arc }} at {{ deck.corner }}: delay and slew at {{ deck.points }} points
{% include "header.sp.j2" %}

* related pin: the library's ramp, {{ deck.swing }} slews for the full swing in {{ deck.segments }} equal
* segments, whose corners are breakpoints; each point alters it
v{{ deck.related | lower }} {{ deck.related | lower }} 0 pwl({{ deck.blocks[0].first_ramp | join(" ") }})
{% for pin, volts in deck.blocks[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}
cload {{ deck.watch }} 0 {{ deck.blocks[0].first_load }}
{% if deck.preset %}

* an enabled output starts from the disabled cell's steady state at the other rail: a pull holds
* it there through the operating point, so the driver's inner nodes settle, and lets go as the
* enabling ramp starts
vpreset preset 0 {{ deck.blocks[0].preset }}
vpullgate pullgate 0 pwl(0 1m {{ deck.release[0] }} 1m {{ deck.release[1] }} 0)
bpull {{ deck.watch }} 0 i=v(pullgate)*(v({{ deck.watch }})-v(preset))
{% endif %}

.control
set numdgt=10
save {{ deck.saved | join(" ") }}
{% from "loop.sp.j2" import points %}
{% macro measures(block) %}
      * delay and transition, by the library's thresholds
      meas tran delay trig v({{ deck.related | lower }}) val={{ block.edge.input }} {{ block.into }}=1 targ v({{ deck.watch }}) val={{ block.edge.output }} {{ block.edge.edge }}=1
      meas tran transition trig v({{ deck.watch }}) val={{ block.edge.first }} {{ block.edge.edge }}=1 targ v({{ deck.watch }}) val={{ block.edge.second }} {{ block.edge.edge }}=1
{% endmacro %}
{% for block in deck.blocks %}
{{ points(deck, block, measures) }}
{% endfor %}
rusage accept
quit
.endc
.end
