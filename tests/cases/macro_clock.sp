* kodyn_mux8x16 under a clock of set phases and ramps, stack 7 of all sixteen bits running a pattern on D7, LOAD on every Y
.lib MODELS mos_PROCESS
.temp TEMPERATURE
.include NETLIST

vdd VDD 0 SUPPLY
vss VSS 0 0
vrs7 RS7 0 SUPPLY
vclk CLK 0 pwl(CLOCK)
vd7 D7 0 pwl(DATA)

xdut CLK 0 0 0 0 0 0 0 RS7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ D7 D7 D7 D7 D7 D7 D7 D7 D7 D7 D7 D7 D7 D7 D7 D7
+ Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 VDD VSS kodyn_mux8x16
cload0 Y0 0 LOAD
cload1 Y1 0 LOAD
cload2 Y2 0 LOAD
cload3 Y3 0 LOAD
cload4 Y4 0 LOAD
cload5 Y5 0 LOAD
cload6 Y6 0 LOAD
cload7 Y7 0 LOAD
cload8 Y8 0 LOAD
cload9 Y9 0 LOAD
cload10 Y10 0 LOAD
cload11 Y11 0 LOAD
cload12 Y12 0 LOAD
cload13 Y13 0 LOAD
cload14 Y14 0 LOAD
cload15 Y15 0 LOAD

.tran 5p STOP
MEASURES
.end
