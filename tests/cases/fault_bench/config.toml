[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.35
temp = 125

[[spec]]
name = "drv_n_boost_ratio"
figure = "drivers.drv_n_k"
min = 0.5
corners = ["tt"]
reason = "one corner keeps the tests short"

[[spec]]
name = "drv_n_boost_everywhere"
figure = "drivers.drv_n_k"
min = 0.5

[[spec]]
name = "drv_n_step_sharing"
figure = "drivers.drv_n_step_ratio"
min = 0.8
max = 1.25

[[spec]]
name = "drv_devices"
figure = "devices.drv"

[[spec]]
name = "drv_n_boost_unlimited"
figure = "drivers.drv_n_k"

[[spec]]
name = "drv_n_boost_text"
figure = "drivers.drv_n_k"
min = "0.5"

[[spec]]
name = "drv_n_boost_swept"
figure = "drivers.drv_n_k"
min = 0.5
at = { temp = [-40, 125] }

[[spec]]
name = "drv_n_boost_fast"
figure = "drivers.drv_n_k"
min = 0.5
corners = ["tt", "ff"]
