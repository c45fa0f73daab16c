* kodyn_out_x2 output inverter
.SUBCKT kodyn_out_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u
.ENDS
