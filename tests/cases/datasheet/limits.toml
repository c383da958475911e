# Test limits for tests/test_datasheet.py: two corners, three rows (a max, a min, a row at one corner).
kind = "models"
kit = "asap7"

[models]
no_liberty = "test"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
params = { cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss_0p665v_100c"
process = "ss"
vdd = 0.665
temp = 100
params = { cscale = 1.2, cwire = 0.15e-15 }

[[spec]]
name = "err"
figure = "loop.static_error_ps"
max = 5
unit = "ps"
cell = "pfd"
about = "static error | after lock"

[[spec]]
name = "bw"
figure = "model.bw_min_mhz"
min = 15
unit = "MHz"
cell = "cp"
about = "least bandwidth"

[[spec]]
name = "flow_drc"
figure = "flow.drc_violations"
max = 0
cell = "pfd"
about = "violations after routing"
corners = ["tt_0p70v_25c"]
