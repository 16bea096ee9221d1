* drv with a size that is not a number
.subckt drv A Y VDD VSS
X0 net_2_02 A VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 net_2_02 A VDD VDD sg13_hv_pmos w=two l=0.5u
.ends drv
