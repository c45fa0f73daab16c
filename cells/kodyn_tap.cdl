* kodyn_tap well and substrate ties
.SUBCKT kodyn_tap VDD VSS
*.PININFO VDD:B VSS:B
XNTAP VDD VDD ntap1 w=0.54u l=0.3u
XPTAP VSS VSS ptap1 w=0.54u l=0.3u
.ENDS
