# demo.limits.toml  corners and binding rows of the doc tables case
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 105

[[spec]]
name = "dc_levels"
figure = "dc_levels.max_error_lsb"
max = 2
unit = "LSB"
about = "16 DC levels after trim and endpoint correction"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
corners = ["tt", "ss_cold"]
about = "model SNDR near 0.98 MHz"

[[spec]]
name = "agreement"
figure = "dc_levels.model_gap_lsb"
max = 1
unit = "LSB"
about = "model against transistors on the 16 levels"

[[spec]]
name = "offset_trimmed"
figure = "offset.trimmed_max_mv"
max = 3.5
unit = "mV"
samples = 3
corners = ["tt", "ff_hot"]
about = "offset after trim | worst over supply and temperature"

[[spec]]
name = "offset_sigma"
figure = "offset.untrimmed_mv"
samples = 3
statistic = "sigma"
stretch = true
unit = "mV"
corners = ["tt", "ff_hot"]
about = "offset before trim, sigma"

[[spec]]
name = "flow_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "setup slack"

[[spec]]
name = "logic_power"
figure = "flow.logic_power_uw"
stretch = true
unit = "uW"
corners = ["tt"]
about = "logic power (reported)"
