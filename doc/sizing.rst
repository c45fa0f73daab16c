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
     - 0.30/0.34, 0.30/0.34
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
so release 2 widened the pull-up to 0.60 um and lengthened the delay channels
to 0.42 um, with 0.45 um PMOS in the chain.

The pull-up grows downwards in kodyn_dyn8 from a poly contact space below its
gate head, and its drain moved left of the PN track so that its gate keeps a
poly space from the RS0 contact head.

Sizing for power
----------------

In release 2 the power bench read 18.90 uW from the bit's own supply at
200 MHz. The load takes 7.2 uW of that. The delay chain switches on every clock edge, whether Y
moves or not, and the bit draws 4.3 uW with D0 held low. In a cycle that keeps
Y high the pulse turns on the pull-up against the selected stack for its whole
width, 69 fJ a cycle at typ. The pulse ran about 200 ps past the point where
DYN crossed the inverter's switching point.

We therefore made the chain as narrow as a contact allows, 0.30 um on both
sides, and shortened its channels until the slow corner's precharge with a
300 ps clock ramp had a margin left. Gating the chain with FB was dropped, for
the reason given in the design review (DR29).

``tools/sizing.py`` builds the layout of each candidate, extracts it with
``signoff extract``, adds the macro's wiring over a slice to DYN and PN as in
the slice Liberty, and runs the figures below. The pulse width is taken with
Y held high, where the pulse fights stack 0. The precharge margin is the time
the pulse still runs after DYN passes the output inverter's switching point,
in a slice, at a 300 ps clock ramp, and the next column is DYN at the falling
edge 1 ns later. The clear delay is from the clock edge to Y falling, in a
slice and from the operating point, so it reads a little above the steady
Liberty value. The power decks drive the bit from ideal sources, as the
power bench does. The tables come from one run of the script as committed
with this note, on the cells of commit 2b311f5 and on four CPUs beside other
runs, and the script wrote them:

.. code-block:: sh

   python tools/sizing.py --corner typ,slow --runs build/sizing --macro build/extracted --jobs 4 --table doc/sizing_table.rst

.. include:: sizing_table.rst

The chosen chain is 0.30/0.30 um with 0.34 um channels.

- A narrower PMOS alone, at 0.42 um channels, saved 0.5 uW.
- At 0.34 um the pulse still runs 264 ps past the switching point at slow
  with a 300 ps ramp, and DYN is at 0.97 of VDD at the next falling edge.
- At 0.30 um the bit saves a further 0.6 uW and keeps 210 ps of margin. Its
  layout puts two contact pads on one band wire close enough to leave a Metal1
  notch (M1.b), which the drawn chain does not solve yet, so it was not taken.
- At 0.26 um the pulse leaves DYN at 0.904 of VDD at slow, at the edge of
  bit_precharge, and the clear delay grows to 379 ps in a slice at typ.
- A 0.45 um pull-up cuts the contention energy from 55 to 47 fJ a cycle at
  0.34 um channels, but the clear slows to 399 ps at typ and 637 ps at slow,
  past the 340 ps target. At 0.54 um with 0.30 um channels it is still
  371 ps. The pull-up stays at 0.60 um.
- The keeper was not swept and stays at 0.22 um. It sets the all-selects
  noise immunity, which must not drop below its release 2 value, while a
  wider keeper would add to the contention in every cycle that holds Y
  high.

The delay chain's first stage is now narrower than the NAND3's pull-ups, whose
diffusion it shares. The shared contacts stay within the stage's 0.30 um, and
the NAND3's full 0.40 um of diffusion stops a poly-to-diffusion space short of
the first stage's gate.

Results
-------

The runs are the specification table of ``signoff run signoff/kodyn.toml`` on
the build of commit 2b311f5, and the Liberty files that ``make models`` wrote
from the same sources. Shares are of VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typ
     - Slow
     - Run
   * - cpg_pulse_width, FB held high, 20 ps and 300 ps ramps
     - 246, 265 ps
     - 408, 429 ps
     - signoff spec
   * - cpg_pulse_depth, worst of both ramps
     - -0.024
     - -0.025
     - signoff spec
   * - cpg_idle, worst of both ramps
     - 0.991
     - 0.992
     - signoff spec
   * - bit_precharge, DYN at the next falling edge
     - 0.9990
     - 0.9839
     - signoff spec
   * - bit_glitch, largest dip of Y in a pulse that fights the stack
     - 0.0085
     - 0.0079
     - signoff spec
   * - dyn8_pull_low, one stack against the keeper
     - 0.069
     - 0.063
     - signoff spec
   * - dyn8_hold_high, after 1 us
     - 1.000
     - 1.000
     - signoff spec
   * - bit_power, 200 MHz
     - 16.97 uW
     - 13.77 uW
     - signoff spec
   * - clear delay, CLK to Y falling, 20 ps ramp, 100 fF, in a running clock
     - 321 ps
     - 516 ps
     - Liberty
   * - CLK pin capacitance
     - 4.47 fF
     - 4.23 fF
     - Liberty

The pulse at slow with a 300 ps clock ramp is 429 ps, against the 600 ps limit
and 543 ps in release 2. Contention leaves Y within 1% of VDD.

Power against the targets
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Release 2
     - Now
     - Target
     - Run
   * - bit_power, typ, 200 MHz
     - 18.90 uW
     - 16.97 uW
     - at most 14 uW, missed
     - signoff spec
   * - the bit's own supply with D0 held low, typ, 200 MHz
     - 4.29 uW
     - 3.30 uW
     - at most 2 uW, missed
     - tools/sizing.py above
   * - the study's cpg power over sfld's, typ, 27 C, 200 MHz, 100 fF
     - 1.12
     - 0.998, and 1.003 of ifb
     - at most 0.9, and below ifb, missed
     - the study (results note)
   * - clear delay, CLK to Y, Liberty, typ, 20 ps, 100 fF
     - 318 ps
     - 321 ps
     - at most 340 ps, met
     - Liberty
   * - D0 hold at slow, 20 ps ramps
     - 486 ps
     - 379 ps
     - at most 486 ps, met
     - Liberty
   * - all-selects noise immunity, typ, 27 C
     - 0.495 V
     - 0.495 V
     - not lower, met
     - the study

The three power targets are missed and stay in the pending list. With D0 held
low, three chain nodes and the NAND3's CLKI input switch every cycle. The
lowest held-low figure of any candidate was 2.90 uW, at 0.26 um channels,
which leave too little precharge at slow. The shorter pulse also narrows the capture window,
since the hold is set by the pulse.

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
     - 234, 299 ps
     - 379, 471 ps
   * - RS0 hold and removal
     - 238, 305 ps
     - 386, 478 ps
   * - D0 setup and recovery
     - -88, -148 ps
     - -140, -224 ps

The pulse at slow is a little longer than the 250 to 400 ps that the design
review aimed for, so the window reaches 0.48 ns with a slow clock ramp, against
0.59 ns in release 2. The clocking contract
keeps every input change away from it, since inputs change only while CLK is
low.

The clock limits are searched on a pattern of eight cycles through D0 that
sets Y, holds it against the pulse, clears it three times and holds it low.
D0 changes 300 ps before each rising edge, as in the runs of the clock arc, so
every change keeps the setup and hold of the edges on both sides. A limit holds
where every clear lies within 1% of the same clear under a relaxed clock, with
1.5 ns high and 1.5 ns low, and Y is right before each change in every other
cycle. A cycle with a clear has no level sample, since a heavy load may still
be falling at its change.

Each limit is first found by a bisection of 8 steps at slow, with a 300 ps
clock ramp and 150 fF on Y. The other phase is relaxed, and the period has both
phases at half of it. The limit is then tried once at slow and at typ, with 20
ps and 300 ps ramps and with 2 fF and 150 fF, and searched again wherever that
trial fails. The longest result stands in both Liberty files. The bit alone,
the bit as it sits in a slice and the x4 bit are each searched this way, and
the macro states the limits of the bit in a slice.

A high phase shorter than its limit ends the pulse before DYN is fully
charged, so Y falls later than its table says, or not at all. A low phase
shorter than its limit leaves CLKI low at the next rising edge, so the pulse
starts late or not at all. At every limit each clear keeps to its table, so
the output's own delay at min_period is timed by its arcs, as at any longer
period.

The table gives the limits from ``make models`` on the characteriser of
commit 314290f. The high phase of the x2 bit, alone and in a slice, is set at
slow with a 20 ps ramp and 150 fF, and its low phase and period with a 300 ps
ramp and 2 fF. The x4 bit's high phase is set with a 20 ps ramp and 150 fF, and
its low phase and period with a 300 ps ramp and 150 fF.

.. list-table::
   :header-rows: 1

   * - Limit
     - kodyn_cpgmux8_x2
     - In a slice of kodyn_mux8x16
     - kodyn_cpgmux8_x4
   * - min_pulse_width_high
     - 378.5 ps
     - 389.8 ps
     - 406.8 ps
   * - min_pulse_width_low
     - 673.0 ps
     - 684.4 ps
     - 673.0 ps
   * - min_period
     - 1324.2 ps
     - 1334.4 ps
     - 1303.9 ps

Clock stop at sf_hot
--------------------

``benches/clockstop.sp`` runs at sf_hot (sf, 1.2 V, 125 C) by hand with
``signoff sim signoff/kodyn_corners.toml clockstop --corner sf_hot --at
hold_ps=300,400,500``, on the sources of commit 2b311f5. The clock stops for
10 us low after F falls under a high Y, and for 10 us high with F high and with
F low. Every sample after each stop was right at all three hold points.

.. list-table::
   :header-rows: 1

   * - Input falls after the edge by
     - Y stays above 90% of VDD for
   * - 300 ps
     - 453 ns
   * - 400 ps
     - 2074 ns
   * - 500 ps
     - 2228 ns

Outside the contract, a late input that leaves DYN partly charged lets Y fall
after 0.45 to 2.2 us at sf_hot, which is still above the 100 ns of bit_hold_low.
With the shorter pulse, an input that falls 300 ps after the edge now lands
after the pulse, where in release 2 it fell inside it and Y was cleared.
The datasheet states these times for use outside the contract.
Within it, the floating low DYN arises only while CLK is low, where leakage only
brings forward the clear that the next rising edge makes, so no lowest frequency
is stated.
