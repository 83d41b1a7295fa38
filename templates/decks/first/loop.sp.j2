{# First engine's point loop: alterparam and reset, the step at most 2 ps or a twentieth of the
   input slew. It is kept as the reference of python -m mivolt bench points. #}
{# ngspice keeps list variables to six digits, so grid values carry no more, and cuts a
   list near a thousand entries, so the points come in blocks. #}
{% macro points(deck, measures) %}
set total = {{ deck.guess }}
set first = {{ deck.guess }}
set lastload = {{ deck.loads[0] }}
{% for block in deck.blocks %}

* points {{ block.offset + 1 }} to {{ block.offset + block.size }}
{% for name, values in block.lists.items() %}
set {{ name }} = ( )
{% for chunk in values | batch(40) %}
set {{ name }} = ( ${{ name }} {{ chunk | join(" ") }} )
{% endfor %}
{% endfor %}
foreach k {{ block.numbers | join(" ") }}
  let number = $k + {{ block.offset }}
  set number = "$&number"
  echo "mivolt point $number"
  set slew = $slews[$k]
  set cload = $loads[$k]
  set rising = $rises[$k]
  alterparam slew = $slew
  alterparam cload = $cload
  alterparam rising = $rising
{% for pin in deck.sides %}
  set level = $levels_{{ pin | lower }}[$k]
  alterparam level_{{ pin | lower }} = $level
{% endfor %}
  reset

  * window: a row starts from the last row's first point, then scales with load
  if $rows[$k] = 1
    let total = $first
  else
    let total = $total * $cload / $lastload
  end
  let step = {{ deck.most_step }}
  if $slew / 20 < step
    let step = $slew / 20
  end
  set step = "$&step"

  * too short a window is run again with twice the window, at most {{ deck.retries }} times
  set tries = 0
  set done = 0
  while $done = 0
    let stop = {{ deck.start }} + $slew * {{ deck.swing }} + 5 * total
    set stop = "$&stop"
    tran $step $stop 0 $step
    let last = v({{ deck.watch }})[length(v({{ deck.watch }})) - 1]
    if $rising = {{ deck.falls_when }}
      if last < {{ deck.low }}
        set done = 1
      end
    else
      if last > {{ deck.high }}
        set done = 1
      end
    end
    if $done = 0
      if $tries = {{ deck.retries }}
        set done = 1
      else
        let tries = $tries + 1
        set tries = "$&tries"
        let total = total * 2
        echo "mivolt retry $number $tries"
        destroy all
      end
    end
  end

{{ measures }}
  let supply = v(vpwr)[length(v(vpwr)) - 1]
  let temperature = v(temperature)[0]
  print {{ deck.printed | join(" ") }}
  echo "mivolt done $number"

  let sum = abs(delay) + transition
  set total = "$&sum"
  if $rows[$k] = 1
    set first = "$&sum"
  end
  set lastload = $cload
  destroy all
end
{% endfor %}
{% endmacro %}
