# {{ generated }}
# {{ title }}
{% for line in about %}
# {{ line }}
{% endfor %}
include = ["signoff/{{ name }}.limits.toml", "signoff/{{ name }}.derate.toml"]
{% for corner in corners %}

[[corner]]
name = "{{ corner.name }}"
process = "{{ corner.process }}"
vdd = {{ corner.vdd }}
temp = {{ corner.temp }}
{% if corner in built %}
lib = ["build/lib/cells/{{ corner.name }}/mivolt_cells_{{ corner.name }}.lib"]
{% endif %}
{% endfor %}

[library]
cells = [{{ cells | map("tojson") | join(", ") }}]
netlist = "cells/{cell}.spice"
verilog = "cells/{cell}.v"

# --- Decoder mapping ---
[[bench]]
name = "map"
command = ".venv/bin/python -m mivolt bench map"

[[spec]]
name = "unmapped"
figure = "map.unmapped_cells"
max = 0
{{ map_domain }}about = "cells of the decoder mapped by Yosys and abc that are not library cells"

[[spec]]
name = "decoder_delay"
figure = "map.decoder_delay_ns"
stretch = true
unit = "ns"
{{ map_domain }}about = "worst input to row delay of the mapped decoder in OpenSTA, recorded with no bound"

# --- Tri-state driver ---
# signoff compares no output capacitance, so the bench holds it against a second simulation of its own.
# No disable group is written while the disable study's result does not pass (signoff/pending).
[[bench]]
name = "tristate"
cell = "mv_ebufn"
command = ".venv/bin/python -m mivolt bench tristate"

[[spec]]
name = "z_capacitance"
figure = "tristate.z_capacitance_error_pct"
max = 10
unit = "%"
{{ tristate_domain }}about = "Z capacitance with TE_B = 1, charge over a ramp against a constant-current charge, worst edge"

# signoff's enable decks pull Z to the other rail only after an operating point in which it floats, so this
# bench holds the written enable tables against a deck whose Z is held there from the operating point on.
[[bench]]
name = "enable"
cell = "mv_ebufn"
command = """.venv/bin/python -m mivolt bench enable{% for point in enable_points %} \
    --point {{ point | join(" ") }}{% endfor %}"""

[[spec]]
name = "enable_settled"
figure = "enable.enable_excess"
max = 1.0
{{ enable_domain }}about = "enable delay and transition of mv_ebufn from the settled state over the 5 % or 2 ps bound, worst point"

# --- Device law ---
# The bench reads the committed fits and simulates their held-out points and crossings again.
[[bench]]
name = "fit"
command = ".venv/bin/python -m mivolt bench law"

[[spec]]
name = "heldout"
figure = "fit.heldout_error_pct"
max = 5
unit = "%"
{{ law_domain }}about = "worst relative current error of the law on the held-out points, 1 Vt to 3 Vt, both devices"

[[spec]]
name = "unseen"
figure = "fit.unseen_error_pct"
max = 5
unit = "%"
{{ law_domain }}about = "worst relative current error of the law at points simulated only after its method was fixed, both devices"

[[spec]]
name = "crossover"
figure = "fit.crossover_error_mv"
max = 20
unit = "mV"
{{ law_domain }}about = "nfet_01v8 closed-form crossover Vt + alpha delta theta_nom / theta_k against ngspice's -40 C / 125 C crossing"

[[spec]]
name = "law_crossing"
figure = "fit.law_crossing_error_mv"
max = 20
unit = "mV"
{{ law_domain }}about = "nfet_01v8 law's own -40 C / 125 C crossing against ngspice's"

[[spec]]
name = "pfet_ratio"
figure = "fit.pfet_ratio_error_pct"
max = 5
unit = "%"
{{ law_domain }}about = "pfet_01v8 Id(-40 C)/Id(125 C) at 1.80 V against ngspice's, past the bound when either crosses below 1.80 V"

[[spec]]
name = "worked_example"
figure = "fit.worked_example_mv"
min = -0.5
max = 0.5
unit = "mV"
{{ law_domain }}about = "closed form on the paper's worked example (alpha 1.5, delta 2 mV/K, theta_k 1, 298 K) minus 894 mV"
{% if faults %}

[[fault]]
patch = "tests/faults/map_without_abc.patch"
fails = "spec:unmapped"

[[fault]]
name = "delta_sign_crossover"
patch = "tests/faults/law_delta_sign.patch"
fails = "spec:crossover"

[[fault]]
name = "delta_sign_law_crossing"
patch = "tests/faults/law_delta_sign.patch"
fails = "spec:law_crossing"

[[fault]]
name = "exchange_worked_example"
patch = "tests/faults/law_crossover_exchange.patch"
fails = "spec:worked_example"

[[fault]]
name = "exchange_crossover"
patch = "tests/faults/law_crossover_exchange.patch"
fails = "spec:crossover"

[[fault]]
name = "unsettled_enable"
patch = "tests/faults/enable_unsettled.patch"
build = ".venv/bin/python -m mivolt library ss_125C_1v40 --cells mv_ebufn"
fails = "spec:enable_settled"

[[fault]]
name = "separable_step_excess"
patch = "tests/faults/derate_separable.patch"
fails = "spec:step_excess"
{% endif %}
{% if ci %}

# --- Step derate model, built again from the training runs by {{ derate_command }} ---
[[rebuilt]]
committed = "reports/derate_steps.toml"
built = "build/derate/derate_steps.toml"

[[rebuilt]]
committed = "reports/derate_domain.toml"
built = "build/derate/derate_domain.toml"
{% endif %}
{% for corner in samples %}

[[rebuilt]]
committed = "libs/mivolt_cells_{{ corner.name }}.lib"
built = "build/lib/cells/{{ corner.name }}/mivolt_cells_{{ corner.name }}.lib"
{% endfor %}
