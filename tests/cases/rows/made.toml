# Made-up amplifier sign-off
include = "tests/cases/rows/made.limits.toml"

[library]
cells = ["amp", "latch"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "latch"
layout = "build/layout/latch.gds"

[[bench]]
name = "sweep"
command = "python3 benches/sweep.py"
cell = ["amp", "latch"]

[[bench]]
name = "mismatch"
command = "python3 benches/mismatch.py"
cell = ["amp"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["amp", "latch"]

[[spec]]
name = "settle"
figure = "mismatch.settle_ns"
max = 10
unit = "ns"
samples = 4
corners = ["tt", "ss", "ff"]
about = "settling time to 1 %"
