* kodyn_mux8x16 bits 0 and 15 with all sixteen bits switching in a running clock, 20 ps slews, LOAD on every Y
.lib MODELS mos_PROCESS
.temp TEMPERATURE
.include NETLIST
.param swing=SUPPLY

vdd VDD 0 {swing}
vss VSS 0 0

* INPUTS
* Stack 7 holds every Y high from the start through a first clock cycle. Then
* D7 falls and the second rising clock edge clears all sixteen. After the
* falling clock edge the select moves to row 0, and D0 sets all sixteen again.
* A straight ramp of 33.3 ps has 20 ps between its 20% and 80% points.
vclk CLK 0 pwl(0 0 0.4833n 0 0.5167n {swing} 1.4833n {swing} 1.5167n 0
+ 2.4833n 0 2.5167n {swing} 4.9833n {swing} 5.0167n 0)
vrs7 RS7 0 pwl(0 {swing} 5.1833n {swing} 5.2167n 0)
vd7 D7 0 pwl(0 {swing} 2.1833n {swing} 2.2167n 0)
vrs0 RS0 0 pwl(0 0 5.1833n 0 5.2167n {swing})
vd0 D0 0 pwl(0 0 5.4833n 0 5.5167n {swing})

* DEVICE UNDER TEST
xdut CLK RS0 0 0 0 0 0 0 RS7
+ D0 D0 D0 D0 D0 D0 D0 D0 D0 D0 D0 D0 D0 D0 D0 D0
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

.tran 5p 7.5n

* DELAYS AND SLEWS
* Slews are 20% to 80% times, as in the Liberty tables.
.meas tran clk_fall_bit0 trig v(CLK) val='swing/2' rise=2 targ v(Y0) val='swing/2' fall=1
.meas tran y_fall_slew_bit0 trig v(Y0) val='0.8*swing' fall=1 targ v(Y0) val='0.2*swing' fall=1
.meas tran d0_rise_bit0 trig v(D0) val='swing/2' rise=1 targ v(Y0) val='swing/2' rise=1
.meas tran y_rise_slew_bit0 trig v(Y0) val='0.2*swing' rise=1 targ v(Y0) val='0.8*swing' rise=1
.meas tran clk_fall_bit15 trig v(CLK) val='swing/2' rise=2 targ v(Y15) val='swing/2' fall=1
.meas tran y_fall_slew_bit15 trig v(Y15) val='0.8*swing' fall=1 targ v(Y15) val='0.2*swing' fall=1
.meas tran d0_rise_bit15 trig v(D0) val='swing/2' rise=1 targ v(Y15) val='swing/2' rise=1
.meas tran y_rise_slew_bit15 trig v(Y15) val='0.2*swing' rise=1 targ v(Y15) val='0.8*swing' rise=1
.end
