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

[[spec]]
name = "drv_n_step_sharing"
figure = "drivers.drv_n_step_ratio"
min = 0.8
max = 1.25

[[spec]]
name = "drv_droop"
figure = "drivers.drv_droop_mv_per_us"
max = 5
corners = ["tt"]

[[spec]]
name = "drv_devices"
figure = "devices.drv"

[[fault]]
name = "cn_contact_cut_boost"
fails = "spec:drv_n_boost_ratio"

[[fault]]
name = "cn_contact_cut"
fails = "lvs"

[[fault]]
name = "droop_fault"
fails = "spec:drv_droop"

[[fault]]
name = "devices_fault"
fails = "spec:drv_devices"
