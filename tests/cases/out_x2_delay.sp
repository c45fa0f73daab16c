* kodyn_out_x2 delay at one table point, 60 ps input slew and 30 fF
.lib MODELS mos_tt
.temp 25
.include NETLIST

vdd VDD 0 1.2
* A straight ramp of 100 ps has 60 ps between its 20% and 80% points.
va A 0 pwl(0 0 0.35n 0 0.45n 1.2 2.35n 1.2 2.45n 0)
x1 A Y VDD 0 kodyn_out_x2
cload Y 0 30f

.tran 2p 4n
.meas tran fall_delay trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
.meas tran rise_delay trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
.end
