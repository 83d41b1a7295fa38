* {{ deck.cell }} pin {{ deck.related }} at {{ deck.corner }}: charge over swing, rise and fall apart
{% include "header.sp.j2" %}

* pin under test: the library's ramp, {{ deck.swing }} slews for the full swing in {{ deck.segments }} equal
* segments, whose corners are breakpoints; each point alters it
v{{ deck.related | lower }} {{ deck.related | lower }} 0 pwl({{ deck.blocks[0].first_ramp | join(" ") }})
{% for pin, volts in deck.blocks[0].levels.items() %}
v{{ pin | lower }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
xdut {{ deck.nodes | join(" ") }} {{ deck.cell }}
{% if deck.loaded %}
cload {{ deck.watch }} 0 {{ deck.blocks[0].first_load }}
{% endif %}
{% if deck.pull %}

* the output is driven low while enabled and pulled up weakly while not, so it moves on both edges
rpull {{ deck.watch }} vpwr {{ deck.pull_resistance }}
{% endif %}

.control
set numdgt=10
save {{ deck.saved | join(" ") }}
{% from "loop.sp.j2" import points %}
{% macro prepare(block) %}
  * standing current of the final state, from an operating point with the pin held there
  let hold = held + ramps[at] * rampshape
  alter @v{{ deck.related | lower }}[pwl] = hold
  op
  let held_current = i(v{{ deck.related | lower }})
  set standing = "$&held_current"
  destroy all
  alter @v{{ deck.related | lower }}[pwl] = ramp

{% endmacro %}
{% macro measures(block) %}
      * output edge, which sets the window
      meas tran delay trig v({{ deck.related | lower }}) val={{ block.edge.input }} {{ block.into }}=1 targ v({{ deck.watch }}) val={{ block.edge.output }} {{ block.edge.edge }}=1
      meas tran transition trig v({{ deck.watch }}) val={{ block.edge.first }} {{ block.edge.edge }}=1 targ v({{ deck.watch }}) val={{ block.edge.second }} {{ block.edge.edge }}=1

      * charge from the ramp start to the last time point, where the output has settled
      meas tran charge integ i(v{{ deck.related | lower }}) from={{ deck.start }}
      let standing = $standing
      let window = time[length(time) - 1] - {{ deck.start }}
{% endmacro %}
{% for block in deck.blocks %}
{{ points(deck, block, measures, prepare) }}
{% endfor %}
rusage accept
quit
.endc
.end
