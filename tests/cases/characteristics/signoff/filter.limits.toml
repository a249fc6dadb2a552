kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 70

[[spec]]
name = "cutoff"
figure = "trim.cutoff_hz"
min = 200
max = 300
unit = "Hz"
about = "-3 dB cutoff, code chosen at 27 C"
at = {temp = [0.0, 70.0], vdd = [3.0, 3.6]}

[[spec]]
name = "attenuation"
figure = "trim.atten_db"
min = 45
unit = "dB"
about = "attenuation at 1 kHz relative to 10 Hz"

[[spec]]
name = "passband_gain"
figure = "trim.gain_db"
max = 1
unit = "dB"
about = "gain at 10 Hz"

[[spec]]
name = "code_span"
figure = "sweep.span"
min = 2.0
max = 2.45
about = "cutoff of code 7 over cutoff of code 0"
corners = ["tt"]
reason = "the code table is characterised at typical"

[[spec]]
name = "fc_code0"
figure = "sweep.fc0_hz"
stretch = true
unit = "Hz"
about = "cutoff, code 0"
corners = ["tt"]

[[spec]]
name = "psrr_typical"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
about = "differential PSRR at 100 Hz"
stretch = true
samples = 2
corners = ["tt"]

[[spec]]
name = "cmfb_phase_margin"
figure = "cmloop.pm_deg"
min = 55
unit = "deg"
about = "common-mode loop phase margin"
at = {code = [0, 7]}

[[spec]]
name = "model_cutoff"
figure = "model.cutoff_error_pct"
max = 5
unit = "%"
about = "model cutoff against the transistors, worst code"
