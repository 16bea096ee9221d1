[[spec]]
name = "drv_n_boost_ratio"
figure = "drivers.drv_n_k"
min = 
