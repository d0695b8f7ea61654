kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"

[[spec]]
name = "swing"
figure = "wake.swing_mv"
min = 300
unit = "mV"

[[spec]]
name = "lo_typical"
figure = "wake.f_ghz"
min = 14.4
max = 15.6
unit = "GHz"
corners = ["tt"]

[[spec]]
name = "trimmed_mismatch"
figure = "trim.error_pct"
max = 0.5
unit = "%"
samples = 3

[[spec]]
name = "untrimmed"
figure = "trim.untrimmed_error_pct"
stretch = true
unit = "%"

[[spec]]
name = "powerdown"
figure = "sleep.iavdd_ua"
max = 2
unit = "uA"
corners = ["fast"]

[[spec]]
name = "startup"
figure = "openloop.loop_gain"
min = 2

[[spec]]
name = "seq_bench"
figure = "seqtb.failures"
max = 0
corners = ["tt"]
