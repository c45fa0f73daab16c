Sizing of the cpg bit
=====================

The bit is the control-pulse domino multiplexor of the lead paper on 1.2 V
sg13_lv devices. The pulse generator kodyn_cpg drives the pull-up MP_PU of
kodyn_dyn8 low for a short time after a rising clock edge, but only while Y is
high, and the keeper MP_K, gated by Y, holds DYN high between pulses. The
output inverter kodyn_out_x2 drives Y and closes both feedback loops. Every
figure below was taken on the netlists that ``signoff extract`` writes, unless a
line says otherwise.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - W/L (um)
     - Role
   * - MN_RSi, MN_Di
     - kodyn_dyn8
     - 0.90/0.13
     - series stack from DYN to VSS, eight of them
   * - MP_PU
     - kodyn_dyn8
     - 0.60/0.13
     - pull-up, on while PN is low
   * - MP_K
     - kodyn_dyn8
     - 0.22/0.13
     - keeper, on while Y is low
   * - MN, MP
     - kodyn_out_x2
     - 1.48/0.13, 2.24/0.13
     - output inverter, two fingers each
   * - MN_DLYk, MP_DLYk
     - kodyn_cpg
     - 0.30/0.42, 0.45/0.42
     - three inverters from CLK to CLKI
   * - MN_CLK, MN_CLKI, MN_FB
     - kodyn_cpg
     - 0.90/0.13
     - NAND3 stack
   * - MP_CLK, MP_CLKI, MP_FB
     - kodyn_cpg
     - 0.40/0.13
     - NAND3 pull-ups, one for each input

How the sizes were set
----------------------

The plan started from a 0.40 um pull-up and a delay chain of 0.35 um channels.
A schematic sweep at typ and slow, run outside the repository with 7 fF of
assumed DYN wiring and its script not committed, showed that this pulse ends
with DYN barely past the inverter's switching point when the selected stack's
middle node loads DYN. The keeper then finishes the charge only as Y falls
through 100 fF, and DYN stayed below 90% of VDD at the next falling edge, which
bit_precharge forbids. A wider keeper or a lower inverter threshold did little,
so we widened the pull-up to 0.60 um and lengthened the delay channels to
0.42 um. The pull-up is now two thirds of the stack width rather than half, and
the contention figures below show the margin that is left.

The pull-up grows downwards in kodyn_dyn8 from a poly contact space below its
gate head, and its drain moved left of the PN track so that its gate keeps a
poly space from the RS0 contact head.

Results
-------

The runs are ``python tools/sizing.py`` (100 fF on Y, the selected stack's
middle node on DYN), the specification table of ``signoff run
signoff/kodyn.toml``, and the Liberty files written by ``python -m kodyn
characterise``. Shares are of VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typ
     - Slow
     - Run
   * - DYN peak while a pulse fights the selected stack
     - 0.217
     - 0.224
     - tools/sizing.py
   * - inverter switching point
     - 0.513
     - 0.519
     - tools/sizing.py
   * - bit_glitch, largest dip of Y in that pulse
     - 0.0088
     - 0.0188
     - signoff spec
   * - pulse width inside the bit, ended by Y
     - 306 ps
     - 505 ps
     - tools/sizing.py
   * - DYN passes the switching point before the pulse ends by
     - 208 ps
     - 347 ps
     - tools/sizing.py
   * - DYN when PN returns high
     - 0.982
     - 0.985
     - tools/sizing.py
   * - bit_precharge, DYN at the next falling edge
     - 0.9990
     - 0.9891
     - signoff spec
   * - clear delay, CLK to Y falling, 20 ps ramp, 100 fF, in a running clock
     - 318 ps
     - 512 ps
     - Liberty
   * - cpg_pulse_width, FB held high, 20 ps and 300 ps ramps
     - 314, 344 ps
     - 518, 543 ps
     - signoff spec
   * - cpg_pulse_depth
     - -0.023
     - -0.023
     - signoff spec
   * - cpg_idle
     - 0.992
     - 0.993
     - signoff spec
   * - keeper current over stack current, DYN at VDD/2
     - 0.244
     - 0.242
     - tools/sizing.py
   * - dyn8_pull_low, one stack against the keeper
     - 0.069
     - 0.063
     - signoff spec
   * - dyn8_hold_high, after 1 us
     - 1.000
     - 1.000
     - signoff spec

Contention leaves DYN at less than half of the inverter's switching point, and Y
dips by under 2% of VDD. The pulse ends well after DYN passes the switching
point, so the keeper only finishes a charge that the pull-up has already
decided. The slowest margin is the pulse width at slow with a 300 ps clock
ramp, 543 ps against the 600 ps limit.

The keeper ratio, taken as the keeper's current over one stack's with DYN at
half the supply, is 0.24. By drawn size it is 0.22/0.13 against two 0.90/0.13
devices in series. The noise-immunity paper's unity-gain measure of noise
immunity comes with the measurement of release 2 and is not assumed here.

Capture window and clock limits
-------------------------------

Hold and removal are the window in which a falling F still clears Y, and setup
and recovery the latest fall that still clears it without a late Y. Each is
found by a bisection of 10 steps and stated 5 ps past the boundary. A falling F
is captured until well after the edge, so setup is negative. The table gives
D0 and RS0 at a 20 ps data ramp, for 20 ps and 300 ps clock ramps. The other
pins matched D0 or RS0 within 1% at the first point and share their tables.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Typ
     - Slow
   * - D0 hold and removal
     - 299, 377 ps
     - 486, 582 ps
   * - RS0 hold and removal
     - 304, 382 ps
     - 493, 589 ps
   * - D0 setup and recovery
     - -85, -147 ps
     - -136, -222 ps

The pulse at slow is longer than the 250 to 400 ps that the design review aimed
for, so the window reaches 0.58 ns with a slow clock ramp. The clocking contract
keeps every input change away from it, since inputs change only while CLK is
low.

The clock limits come from a bisection of 8 steps at slow over a pattern that
clears, holds low, sets and fights the stack, and they stand in both Liberty
files. The pulse widths are found with 150 fF on Y, where the keeper takes over
last, and the period with 5 fF, since the output's own delay is timed by its
arcs.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - min_pulse_width_high
     - 152 ps
   * - min_pulse_width_low
     - 407 ps
   * - min_period
     - 850 ps

Clock stop at sf_hot
--------------------

``benches/clockstop.sp`` runs at sf_hot (sf, 1.2 V, 125 C) by hand with
``signoff sim signoff/kodyn_corners.toml clockstop --corner sf_hot --at
hold_ps=300,400,500``. The clock stops for 10 us low after F falls under a high
Y, and for 10 us high with F high and with F low. Every sample after each stop
was right at all three hold points.

.. list-table::
   :header-rows: 1

   * - Input falls after the edge by
     - Y stays above 90% of VDD for
   * - 300 ps
     - 0.10 ns, the input fell inside the pulse and Y was cleared
   * - 400 ps
     - 902 ns
   * - 500 ps
     - 2205 ns

Outside the contract, a late input that leaves DYN partly charged lets Y fall
after 0.9 to 2.2 us at sf_hot, which is still above the 100 ns of bit_hold_low.
The datasheet states these times for use outside the contract.
Within it, the floating low DYN arises only while CLK is low, where leakage only
brings forward the clear that the next rising edge makes, so no lowest frequency
is stated.
