* kodyn_cpgmux8_x2 supply energy of a clear through stack 7 and of a rise from D0, 20 ps ramps, 100 fF
.lib MODELS mos_tt
.temp 25
.include NETLIST

vdd VDD 0 1.2
vss VSS 0 0
vrs7 RS7 0 1.2
vd7 D7 0 pwl(0 1.2 0.1833n 1.2 0.2167n 0)
vclk CLK 0 pwl(0 0 0.4833n 0 0.5167n 1.2 2.9833n 1.2 3.0167n 0)
vrs0 RS0 0 1.2
vd0 D0 0 pwl(0 0 3.4833n 0 3.5167n 1.2)
xdut CLK RS0 0 0 0 0 0 0 RS7 D0 0 0 0 0 0 0 D7 Y VDD VSS kodyn_cpgmux8_x2
cload Y 0 100f

.tran 5p 5.5n
* Stack 7 clears Y at the rising edge; later D0 sets it again with RS0 high.
.meas tran clear_charge integ i(vdd) from=0.4833n to=2.9833n
.meas tran rise_charge integ i(vdd) from=3.4833n to=5.4833n
.end
