* zx_xpt_1: crosspoint tri-state inverter, inverting devices at the rails,
* switch devices at the output (Electronic Switching Techniques for Fiber
* Optic Networks, Figure 4.3(b))
.SUBCKT zx_xpt_1 A EN EN_B Z VDD VSS
*.PININFO A:I EN:I EN_B:I Z:O VDD:B VSS:B
MNI nlow A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNS Z EN nlow VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPI phigh A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPS Z EN_B phigh VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
