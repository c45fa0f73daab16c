kodyn_cpg pulse depth, width and idle level

.param clk_slew=20p
.param phase=4n

vvdd vdd 0 {vdd}

* CLOCK
* clk_slew is the 20% to 80% time, as in Liberty, so the straight ramp lasts clk_slew/0.6.
vclk clk 0 pwl(0 0 {phase} 0 {phase+clk_slew/0.6} {vdd} {2*phase} {vdd} {2*phase+clk_slew/0.6} 0
+ {3*phase} 0 {3*phase+clk_slew/0.6} {vdd} {4*phase} {vdd} {4*phase+clk_slew/0.6} 0)

* FEEDBACK
* FB is high for the first rising edge and low for the second, and changes while CLK is low.
vfb fb 0 pwl(0 {vdd} {2.5*phase} {vdd} {2.5*phase+20p} 0)

* DEVICE UNDER TEST
xdut clk fb pn vdd 0 kodyn_cpg

* PULL-UP LOAD
* Stack 0 and the keeper follow FB, so DYN sits where the bit holds it, low under a high Y and high under a low Y.
xload fb 0 0 0 0 0 0 0 fb 0 0 0 0 0 0 0 pn fb dyn vdd 0 kodyn_dyn8

.tran 1p {5*phase}

* PULSE WITH FB HIGH
.meas tran p_low_frac min par('v(pn)/vdd') from={phase} to={2*phase}
.meas tran pn_fall when v(pn)='vdd/2' fall=1 from={phase} to={2*phase}
.meas tran pn_rise when v(pn)='vdd/2' rise=1 from={phase} to={2*phase}
.meas tran width_ps param='(pn_rise-pn_fall)*1e12'

* EDGE WITH FB LOW
.meas tran p_idle_frac min par('v(pn)/vdd') from={3*phase} to={4*phase}
