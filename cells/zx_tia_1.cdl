* zx_tia_1: transresistance sense amplifier with standby pull-down and
* restoring NOR2, Y = A & EN (Electronic Switching Techniques for Fiber Optic
* Networks, Figures 4.27 and 5.30)
.SUBCKT zx_tia_1 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
* enable inverter
MNE en_b EN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPE en_b EN VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
* sense inverter
MNA sense A VSS VSS sg13_lv_nmos m=3 w=0.74u l=0.13u ng=1
MPA sense A VDD VDD sg13_lv_pmos m=3 w=1.00u l=0.13u ng=1
* feedback gate
MNF A EN sense VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPF A en_b sense VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* standby pull-down
MND1 A en_b pull VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MND2 pull en_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* restoring NOR2
MPN1 nor_p en_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPN2 Y sense nor_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNN1 Y sense VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNN2 Y en_b VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
