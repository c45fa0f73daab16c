* kodyn_cpgmux8_x2 supply energy of a clear through stack 7 in a running clock and of a rise from D0, 20 ps ramps, 100 fF
.lib MODELS mos_tt
.temp 25
.include NETLIST

vdd VDD 0 1.2
vss VSS 0 0
vrs7 RS7 0 1.2
vd7 D7 0 pwl(0 1.2 2.1833n 1.2 2.2167n 0)
vclk CLK 0 pwl(0 0 0.4833n 0 0.5167n 1.2 1.4833n 1.2 1.5167n 0 2.4833n 0 2.5167n 1.2 4.9833n 1.2 5.0167n 0)
vrs0 RS0 0 pwl(0 0 5.1833n 0 5.2167n 1.2)
vd0 D0 0 pwl(0 0 5.4833n 0 5.5167n 1.2)
xdut CLK RS0 0 0 0 0 0 0 RS7 D0 0 0 0 0 0 0 D7 Y VDD VSS kodyn_cpgmux8_x2
cload Y 0 100f

.tran 5p 7.5n
* Stack 7 holds Y high through one clock cycle, then clears it at the second
* rising edge with only RS7 high; later D0 sets Y again with RS0 high.
.meas tran clear_charge integ i(vdd) from=2.4833n to=4.9833n
.meas tran rise_charge integ i(vdd) from=5.4833n to=7.4833n
.end
