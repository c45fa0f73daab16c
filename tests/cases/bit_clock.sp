* A cpg bit under a clock of set phases and ramps, D0 running a pattern that changes in the middle of each low phase
.lib MODELS mos_PROCESS
.temp TEMPERATURE
.include NETLIST

vdd VDD 0 SUPPLY
vss VSS 0 0
vrs0 RS0 0 SUPPLY
vclk CLK 0 pwl(CLOCK)
vd0 D0 0 pwl(DATA)
xdut CLK RS0 0 0 0 0 0 0 0 D0 0 0 0 0 0 0 0 Y VDD VSS CELL
cload Y 0 LOAD

.tran 5p STOP
MEASURES
.end
