* {{ deck.cell }} {{ deck.arc }} at {{ deck.corner }}: driver release at {{ deck.points }} points
{% include "header.sp.j2" %}

* related pin: the library's ramp, {{ deck.swing }} slews for the full swing in {{ deck.segments }} equal
* segments, whose corners are breakpoints; each point alters it
v{{ deck.related | lower }} {{ deck.related | lower }} 0 pwl({{ deck.blocks[0].first_ramp | join(" ") }})
{% for pin, volts in deck.blocks[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}

* output held at half the supply, so the driver's current shows when it lets go;
* a capacitive load alone would hold the output's level and show nothing
v{{ deck.watch }} {{ deck.watch }} 0 {{ deck.half }}

.control
set numdgt=10
save {{ deck.saved | join(" ") }}
{% from "loop.sp.j2" import points %}
{% macro arm(block) %}

* the enabled driver's current in this side state, from an operating point before the edge
op
let enabled = {{ deck.probe }}
let halting = {{ deck.settled }} * enabled
set enabled = "$&enabled"
set halting = "$&halting"
destroy all
{% endmacro %}
{% macro measures(block) %}
      * equivalent release: the time at which a switch carrying the enabled current would
      * have passed the same charge from the ramp's start, since a crossing of the current
      * jumps where the displacement current of the ramp's end turns it back
      meas tran crossed when v({{ deck.related | lower }})={{ block.edge.input }} {{ block.into }}=1
      meas tran charge integ {{ deck.probe }} from={{ deck.start }}
      let released = {{ deck.start }} + charge / $enabled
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
