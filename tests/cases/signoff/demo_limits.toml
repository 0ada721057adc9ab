# limits of the demonstration configuration for the table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
at = {idc = ["2u", "100u"]}
about = "gain at two currents"

[[spec]]
name = "offset"
figure = "offset.out_pct"
max = 6
unit = "% of full scale"
samples = 30
statistic = "3sigma"
corners = ["tt", "slow"]
about = "offset as a share of full scale"

[[spec]]
name = "stretch_row"
figure = "law.error_db"
max = 2.0
unit = "dB"
stretch = true
about = "a stretch goal"

[[spec]]
name = "missing"
figure = "model.diff_db"
max = 1.0
unit = "dB"
corners = ["tt"]
reason = "the model is compared at the typical corner"
about = "a row whose bench is not built"
