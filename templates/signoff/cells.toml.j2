# {{ generated }}
# {{ title }}
{% for line in about %}
# {{ line }}
{% endfor %}
include = "signoff/{{ name }}.limits.toml"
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
{% if faults %}

[[fault]]
patch = "tests/faults/map_without_abc.patch"
fails = "spec:unmapped"
{% endif %}
{% for corner in samples %}

[[rebuilt]]
committed = "libs/mivolt_cells_{{ corner.name }}.lib"
built = "build/lib/cells/{{ corner.name }}/mivolt_cells_{{ corner.name }}.lib"
{% endfor %}
