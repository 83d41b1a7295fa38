{# Point loop: alter between points, window and step estimates, retries, echoed conditions #}
{# A block holds one input edge and one side state, so the edge is fixed here and the loop
   body stays short: ngspice spends about 50 us on each control statement. Point values
   are vectors of the const plot, which destroy all keeps and every plot sees. A vector of
   one entry is a scalar that refuses an index, so each list ends with an unused entry.
   An index past the end reads the last entry without a word, so the lengths are checked. #}
{# Step cap of a delay: STEP_FLOOR times the square root of its bound over the 0.2 ps floor #}
{% macro cap(deck, delay) -%}
let cap = {{ deck.step_floor }} * sqrt(({{ delay }} * {{ deck.share }} + {{ deck.floor }} + abs({{ delay }} * {{ deck.share }} - {{ deck.floor }})) / 2 / {{ deck.floor }})
{%- endmacro %}
{% macro points(deck, block, measures, prepare=none, arm=none) %}

* points {{ block.offset + 1 }} to {{ block.offset + block.count }}: {{ deck.related }} {{ block.into }}{% for pin, volts in block.levels.items() %}, {{ pin }} at {{ volts }} V{% endfor %}

{% for pin, volts in block.levels.items() %}
alter v{{ pin | lower }} dc = {{ volts }}
{% endfor %}
{% if block.preset %}
alter vpreset dc = {{ block.preset }}
{% endif %}
{% for name, values in block.lists.items() %}
compose {{ name }} values
{% for chunk in (values + [0]) | batch(8) %}
+ {{ chunk | join(" ") }}
{% endfor %}
{% endfor %}
{% for name in block.lists %}
let entries = length({{ name }}) - 1
if entries <> {{ block.count }}
  echo "error: list {{ name }} holds $&entries entries for {{ block.count }} points"
end
{% endfor %}
compose rampbase values
{% for chunk in block.ramp_base | batch(8) %}
+ {{ chunk | join(" ") }}
{% endfor %}
compose rampshape values
{% for chunk in block.ramp_shape | batch(8) %}
+ {{ chunk | join(" ") }}
{% endfor %}
{% if block.held %}
compose held values
{% for chunk in block.held | batch(8) %}
+ {{ chunk | join(" ") }}
{% endfor %}
{% endif %}
{% if arm %}
{{ arm(block) }}
{% endif %}
{% if block.halt %}

* halt once the output is past its last threshold and the input past its own, since a
* slow input can trail the output (a negative delay); delete drops the saves too
delete all
save {{ deck.saved | join(" ") }}
stop when {{ deck.probe }} {{ block.halt }} when v({{ deck.related | lower }}) {{ block.halt_input }}
{% endif %}

set total = {{ block.window_guess }}
set outslew = {{ block.slew_guess }}
set delayed = 0
set first = {{ block.window_guess }}
set firstslew = {{ block.slew_guess }}
set firstdelayed = 0

let index = 1
while index <= {{ block.count }}
  let at = index - 1
  let number = index + {{ block.offset }}
  echo "mivolt point $&number"

  * input edge and load of this point
  let ramp = rampbase + ramps[at] * rampshape
  alter @v{{ deck.related | lower }}[pwl] = ramp
{% if deck.loaded %}
  alter cload = loads[at]
{% endif %}

  * estimates: a row starts from the last row's first point, a point within
  * a row from the one before, its window scaled with load
  if starts[at] = 1
    set total = $first
    set outslew = $firstslew
    set delayed = $firstdelayed
  end
  if starts[at] = 0
    let scaled = $total * loads[at] / loads[at - 1]
    set total = "$&scaled"
  end

{% if prepare %}
{{ prepare(block) }}
{% endif %}
  * too short a window is run again with twice the window, at most {{ deck.retries }} times;
  * a step coarser than the rule by {{ deck.step_slack }} times is run again at the measured slew and delay
  set tries = 0
  set refined = 0
  set widened = 0
  set done = 0
  while $done = 0
    let stop = {{ deck.start }} + ramps[at] + 5 * $total
    let step = $outslew / {{ deck.steps }}
    {{ cap(deck, '$delayed') }}
    if step > cap
      let step = cap
    end
    tran $&step $&stop 0 $&step
    * A halt met at the last step of the run before leaves its pause pending, and this run
    * stops on its first point. That spends the pause, so the run is made again.
    if length({{ deck.probe }}) < 2
      destroy all
      tran $&step $&stop 0 $&step
    end
    let last = {{ deck.probe }}[length({{ deck.probe }}) - 1]
    if last {{ block.crossed }}
{{ measures(block) }}
      set done = 1
{% if not block.halt %}

      * a window that ends within five measured delays plus slews runs again at the measured ones
      let sum = abs(delay) + transition
      if stop - {{ deck.start }} - ramps[at] < 5 * sum
        if $widened = 0
          set widened = 1
          set done = 0
          set total = "$&sum"
          echo "mivolt wider window $&number"
        end
      end
{% endif %}
      if $done = 1
        let rule = transition / {{ deck.steps }}
        {{ cap(deck, 'abs(delay)') }}
        if rule > cap
          let rule = cap
        end
        if step > {{ deck.step_slack }} * rule
          if $refined = 0
            set refined = 1
            set done = 0
            set outslew = "$&transition"
            let delayed = abs(delay)
            set delayed = "$&delayed"
            echo "mivolt finer step $&number"
          end
        end
      end
      if $done = 0
        destroy all
      end
    else
      if $tries = {{ deck.retries }}
        echo "error: point $&number has not crossed its last threshold after {{ deck.retries }} longer windows"
        quit
      else
        let tries = $tries + 1
        set tries = "$&tries"
        let doubled = $total * 2
        set total = "$&doubled"
        echo "mivolt retry $&number $tries"
        destroy all
      end
    end
  end

  let supply = v(vpwr)[length(v(vpwr)) - 1]
  let temperature = v(temperature)[0]
  print {{ deck.printed | join(" ") }}
  echo "mivolt done $&number"

  let sum = abs(delay) + transition
  set total = "$&sum"
  set outslew = "$&transition"
  let delayed = abs(delay)
  set delayed = "$&delayed"
  if starts[at] > 0
    set first = "$&sum"
    set firstslew = "$&transition"
    set firstdelayed = "$&delayed"
  end
  destroy all
  let index = index + 1
end
{% endmacro %}
