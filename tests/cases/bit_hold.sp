* kodyn_cpgmux8_x2 D0 falling a set time after the rising clock edge, 20 ps slews
.lib MODELS mos_tt
.temp 25
.include NETLIST

.param offset=OFFSET
vdd VDD 0 1.2
vss VSS 0 0
vrs0 RS0 0 1.2
vclk CLK 0 pwl(0 0 1.5833n 0 1.6167n 1.2)
vd0 D0 0 pwl(0 1.2 {1.5833n+offset} 1.2 {1.6167n+offset} 0)
xdut CLK RS0 0 0 0 0 0 0 0 D0 0 0 0 0 0 0 0 Y VDD VSS kodyn_cpgmux8_x2
cload Y 0 5f

.tran 5p 3.1n
.meas tran lowest min v(Y) from=1.6n to=3.1n
.meas tran clear_delay trig v(CLK) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
.end
