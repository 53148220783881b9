# Made-up rows, corners and limits for the row table's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "sweep.gain_db"
min = 40
unit = "dB"
about = "open-loop gain at 1 kHz"

[[spec]]
name = "offset"
figure = "mismatch.offset_mv"
min = -5
max = 5
unit = "mV"
samples = 4
statistic = "3sigma"
corners = ["tt", "ss", "ff"]
about = "input offset with mismatch"

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -40
unit = "dBc"
stretch = true
about = "reference spur"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "worst slack of the routed logic"
