kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "dc_gain"
figure = "ol_gain.dc_gain_db"
min = 74
unit = "dB"
about = "OTA open-loop DC gain"

[[spec]]
name = "dc_gain_stretch"
figure = "ol_gain.dc_gain_db"
min = 80
unit = "dB"
stretch = true
corners = ["tt"]
about = "OTA open-loop DC gain at typical, stretch"

[[spec]]
name = "vocm"
figure = "vocm.error_mv"
max = 25
unit = "mV"
samples = 3
about = "output common mode from VCM, worst of the mismatch samples"

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 4.5
unit = "mW"
corners = ["tt"]
about = "supply power"

[[spec]]
name = "model_hd3"
figure = "model.hd3_delta_db"
max = 3
unit = "dB"
about = "model HD3 against the transistors"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -58
unit = "dBc"
about = "HD3 at 500 kHz, 1.0 Vppd output, 12 dB range, transient"
