.SUBCKT zx_tia_1 A EN Y VDD VSS
MNA sense A VSS VSS sg13_lv_nmos m=3 w=0.74 l=0.13u ng=1
.ENDS
