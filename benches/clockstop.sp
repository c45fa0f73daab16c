kodyn_cpgmux8_x2 clock stops and hold after a late input

.param period=2n
.param ramp=20p
.param stop=10u
.param window=10u
.param hold_ps=300

* CLOCK EDGES
* Samples are taken 20 ps before each falling edge, and inputs are launched 50 ps after it.
.param fall1={1n+period/2}
.param fall2={fall1+period}
.param fall3={fall2+stop+period}
.param fall4={fall3+period/2+stop}
.param fall5={fall4+period/2+stop}
.param fall6={fall5+period}
.param fall7={fall6+period}
.param rise8={fall7+period/2}
.param fall8={rise8+period/2}
.param rise9={fall8+window+period/2}

vvdd vdd 0 {vdd}

* CLOCK
* It stops low after fall2, high before fall4 with F high and before fall5 with F low, and low again after fall8.
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0
+ {fall2-period/2} 0 {fall2-period/2+ramp} {vdd} {fall2} {vdd} {fall2+ramp} 0
+ {fall3-period/2} 0 {fall3-period/2+ramp} {vdd} {fall3} {vdd} {fall3+ramp} 0
+ {fall3+period/2} 0 {fall3+period/2+ramp} {vdd} {fall4} {vdd} {fall4+ramp} 0
+ {fall4+period/2} 0 {fall4+period/2+ramp} {vdd} {fall5} {vdd} {fall5+ramp} 0
+ {fall6-period/2} 0 {fall6-period/2+ramp} {vdd} {fall6} {vdd} {fall6+ramp} 0
+ {fall7-period/2} 0 {fall7-period/2+ramp} {vdd} {fall7} {vdd} {fall7+ramp} 0
+ {rise8} 0 {rise8+ramp} {vdd} {fall8} {vdd} {fall8+ramp} 0
+ {rise9} 0 {rise9+ramp} {vdd})

* INPUTS
* D0 falls under a high Y before the low stop and before the high stop with F low, and at the hold point after rise8.
vrs0 rs0 0 pwl(0 0 {fall1+50p} 0 {fall1+50p+ramp} {vdd})
vd0 d0 0 pwl(0 0 {fall1+50p} 0 {fall1+50p+ramp} {vdd}
+ {fall2+50p} {vdd} {fall2+50p+ramp} 0 {fall3+50p} 0 {fall3+50p+ramp} {vdd}
+ {fall4+50p} {vdd} {fall4+50p+ramp} 0 {fall5+50p} 0 {fall5+50p+ramp} {vdd}
+ {fall6+50p} {vdd} {fall6+50p+ramp} 0 {fall7+50p} 0 {fall7+50p+ramp} {vdd}
+ {rise8+hold_ps*1e-12} {vdd} {rise8+hold_ps*1e-12+ramp} 0)

* DEVICE UNDER TEST
xdut clk rs0 0 0 0 0 0 0 0 d0 0 0 0 0 0 0 0 y vdd 0 kodyn_cpgmux8_x2
cy y 0 100f

* REFERENCE FUNCTION
bf f 0 v='vdd*(v(rs0)>vdd/2)*(v(d0)>vdd/2)'

* The step is left to the error control, since the stops run for tens of microseconds.
.tran 1n {rise9+period/2}

* SAMPLES
.meas tran e1 find par('abs(v(y) - v(f)) > 0.1*vdd') at={fall2-20p}
.meas tran e2 find par('abs(v(y) - v(f)) > 0.1*vdd') at={fall3-20p}
.meas tran e3 find par('abs(v(y) - v(f)) > 0.1*vdd') at={fall4-20p}
.meas tran e4 find par('abs(v(y) - v(f)) > 0.1*vdd') at={fall5-20p}
.meas tran e5 find par('abs(v(y) - v(f)) > 0.1*vdd') at={fall6-20p}
.meas tran e6 find par('abs(v(y) - v(f)) > 0.1*vdd') at={fall7-20p}
.meas tran errors param='e1+e2+e3+e4+e5+e6'

* HOLD AFTER A LATE INPUT
* rise9 clears a Y that is still high, so the crossing is always found.
* A Y that holds through the whole window prints the window length, a lower bound.
.meas tran y_fall when v(y)='0.9*vdd' fall=1 from={rise8}
.meas tran y_hold_ns param='min(y_fall - (rise8+hold_ps*1e-12+ramp/2), window)*1e9'
