* probe_xpt, written for the port reader
.subckt probe_xpt A EN
+ EN_B Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends probe_xpt
