# demo.toml  project rows of the doc tables case
include = "signoff/demo.limits.toml"

[[spec]]
name = "decision"
figure = "comparator.decision_ns"
max = 8
unit = "ns"
about = "decision time"

[[spec]]
name = "hold"
figure = "comparator.hold_ns"
min = 10
unit = "ns"
about = "output hold"

[[spec]]
name = "stress"
figure = "tracking.stress_v"
max = 1.98
unit = "V"
corners = ["ff_hot"]
about = "terminal voltage"
