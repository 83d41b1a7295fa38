* {{ deck.cell }} {{ deck.arc }} at {{ deck.corner }}: driver release at {{ deck.points }} points
{% include "header.sp.j2" %}

* related pin: the library's ramp, {{ deck.swing }} slews for the full swing in {{ deck.segments }} equal
* segments, whose corners are breakpoints; each point alters it
v{{ deck.related | lower }} {{ deck.related | lower }} 0 pwl({{ deck.blocks[0].first_ramp | join(" ") }})
{% for pin, volts in deck.blocks[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}

* output held near the rail that the driver holds it at, so the driver's current shows when it
* lets go; a capacitive load alone would keep the output's level and show nothing
v{{ deck.watch }} {{ deck.watch }} 0 {{ deck.blocks[0].held_level }}

.control
set numdgt=10
save {{ deck.saved | join(" ") }}
{% from "loop.sp.j2" import points %}
{% macro arm(block) %}

* the enabled driver's current at the held level, from an operating point before the edge
alter v{{ deck.watch }} dc = {{ block.held_level }}
op
let enabled = {{ deck.probe }}
let halting = {{ block.share }} * enabled
set enabled = "$&enabled"
set halting = "$&halting"
destroy all
{% endmacro %}
{% macro measures(block) %}
      * released: the held current falls to {{ block.share }} of its enabled value
      meas tran crossed when v({{ deck.related | lower }})={{ block.edge.input }} {{ block.into }}=1
      let magnitude = abs({{ deck.probe }})
      let level = abs($halting)
      meas tran released when magnitude=level fall=1 td={{ deck.start }}
      let delay = released - crossed
      let transition = released - {{ deck.start }}
      let enabled = $enabled
{% endmacro %}
{% for block in deck.blocks %}
{{ points(deck, block, measures, arm=arm) }}
{% endfor %}
rusage accept
quit
.endc
.end
