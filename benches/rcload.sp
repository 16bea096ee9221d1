rcload
* Input impedance of rcload at 1 MHz, where omega R C is under 0.01;
* pokick/rcload.py turns it into R and C and sets them against the layout

vin a 0 dc 0 ac 1
xrcload a 0 rcload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 1meg 1meg
wrdata rcload_ac.txt v(a) i(vin)
.endc
.end
