Design review
=============

The findings below come from the design review of the plan, made before any
layout, and each of them changed the plan or the locked limits. This table is
the project's own record of those findings. It names, for each, what covers it
now, or the step that will. A row is closed only when the named test or run
exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Signoff's bit-by-bit re-simulation of the macro needs over 10 core-hours at
       two corners, and 30 minutes of CI on 8 cores becomes over 60 on 2.
     - high
     - CI is budgeted at 75 minutes on 2 cores. The bit cell is characterised in CI
       and the macro's tables are built from it with the strap wiring. The macro is
       re-simulated whole only by make macro-signoff.
     - ``make check`` prints the minutes of each stage, and the run pinned to two
       CPUs is recorded under CI time below. ``tests/test_macro_crosscheck.py``
       compares the top and bottom bits of the extracted macro with the macro's
       tables at typ and slow, and ``make macro-signoff`` is the by-hand run.
   * - DR2
     - A flop on the same clock edge changes D0 inside the pulse. The cell clears Y
       at that edge, while a flip-flop model with setup and recovery only keeps Y
       high a cycle longer.
     - high
     - Liberty and Verilog carry hold and removal on every RS and D pin over the
       capture window. The pulse is kept near its lower bound, and the block and
       the study launch inputs on the falling edge.
     - signoff arcs simulates every hold and removal of the bit at its value and
       30% short of it, and ``tests/test_crosscheck.py`` repeats D0's hold with a
       hand-written deck. The block's timing report shows every hold and removal
       of the macro met at typ and slow (block note, Results).
   * - DR3
     - The low-DYN hold time as a Liberty minimum period fails a 2 ns clock, and
       the real short-period limits are missing.
     - high
     - min_pulse_width high and low and min_period on CLK come from searches at
       slow, tried at typ (DR69). The longest clock stop goes to the datasheet
       and bit_hold_low only.
     - signoff's arcs check does not simulate min_pulse_width, so
       ``tests/test_crosscheck.py`` runs both bits at each limit at typ and slow,
       with 20 ps and 300 ps clock ramps and 2 fF and 150 fF, and holds every
       clear within 5% or 2 ps of the clock arc's table. 30% short of each
       limit, a clear fails or leaves its table. ``tests/test_macro_crosscheck.py``
       runs the macro's end bits at each of its limits at slow. The bit_hold_low
       row passes at typ and slow.
   * - DR4
     - The flow's stock track file swaps the Metal2 and Metal3 pitches, so most of
       the macro's left-edge pins miss a router track.
     - high
     - The slice template states the router grid of the technology LEF, Metal1 to
       Metal4 at 0.48 um in x and 0.42 um in y. Every strap and pin of the leaf
       cells sits on that grid. The block sets MAKE_TRACKS to it and places the
       core and macro on multiples of 0.42 um.
     - ``tests/test_template.py`` (router grid, strap tracks, pin tracks, Metal3
       tracks) and ``tests/test_macro.py`` (macro pins on the grid). make block
       routes the block on ``block/make_tracks.tcl``, and signoff's routed check
       passes the kit's DRC and LVS on it.
   * - DR5
     - The stock power grid reaches neither the macro's Metal4 stripes nor Metal5,
       check_power_grid is skipped, and the bit cells are never placed, so the
       routed check would miss them.
     - high
     - The block's own PDN_TCL adds a macro grid to the macro's Metal5 straps and
       runs check_power_grid. One instance of every bit cell is placed in the block.
     - check_power_grid in make block finds every shape of VDD and VSS connected,
       and signoff's routed check passes on a block with the macro, the bit cell
       and every leaf cell.
   * - DR6
     - Non-return-to-zero data held high through precharge leaves a footless peer's
       Y wrong one cycle in four, yet the study would print normal figures.
     - medium
     - Each variant gets the inputs its rules allow, and measure compares every
       cycle's Y with the variant's function and refuses a row with an error.
     - ``tests/test_crosscheck.py`` replays the study's own waves with one
       sample of Y turned over and expects the row to be refused. The peer bits'
       ``legal`` setting excludes a stack on while CLK is low, so signoff drives
       them with the same rule.
   * - DR7
     - bit_precharge asked for DYN at 90% of VDD when PN returns high, which fails
       by construction because FB ends the pulse as Y falls.
     - medium
     - The row asks for DYN at 90% of VDD by the next falling clock edge at
       500 MHz, keeper included, with 100 fF on Y.
     - the bit bench for bit_precharge, met at typ and slow after extraction.
   * - DR8
     - At sf and 125 C the off PMOS leak more than the off stacks, so a low DYN
       drifts up in a few microseconds, while the slow corner states no limit.
     - medium
     - The corner sf_hot is added to the locked corner limits, and the lowest
       frequency and clock stop come from the worst corner.
     - ``benches/clockstop.sp`` at sf_hot through ``signoff/kodyn_corners.toml``, run
       by hand. make corners is not built yet and CI does not run sf_hot.
   * - DR9
     - A slow CLK ramp shifts or collapses the pulse, and the plan gave CLK no slew
       limit.
     - medium
     - Liberty gives CLK a max_transition of 300 ps and ends its index there. The
       cpg rows run at CLK ramps of 20 ps and 300 ps.
     - the cpg bench rows at both clk_slew values, met at typ and slow, and the
       bit's Liberty.
   * - DR10
     - The 8-input bit uses all nine Metal3 tracks of a slice, so 16 and 32 inputs
       have none, and a 32-input DYN precharges too slowly.
     - high for release 4
     - A 16-input bit takes two slices and a 32-input bit four, with kodyn_stk8 in
       the extra slices. Pull-up, keeper and pulse are re-sized per fan-in.
     - the release 4 template and its benches.
   * - DR11
     - The kit's static mux carries its own ties while the bit cell has none, so a
       bit can pass the area row while the macro spends more per bit.
     - low
     - The macro's area per bit is recorded beside the stretch row.
     - the goal area_per_macro_bit_um2 (release 1 step 3).

A correction came with no failing case. Metal1 has 6 usable tracks between the
0.44 um rails (M1.b), not 9, and the template says so.

Faults of the first step
------------------------

Two faults are planted in copies of the project by signoff's faults check. Both
patch the kodyn_dyn8 generator, and both must fail lvs:kodyn_dyn8.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - D0 swapped with RS0
     - ``tests/faults/dyn8_d0_rs0_swapped.patch``
     - lvs:kodyn_dyn8
   * - keeper drain cut from DYN
     - ``tests/faults/dyn8_keeper_drain_cut.patch``
     - lvs:kodyn_dyn8

Third fault
-----------

The third planted fault cuts the delay chain of kodyn_cpg to one stage, in the
sizes table and the schematic alike, so LVS still passes and PN no longer pulses.
It is entered twice, once for each check that must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - delay chain cut to one stage
     - ``tests/faults/cpg_delay_shortened.patch``
     - spec:cpg_pulse_depth
   * - delay chain cut to one stage
     - ``tests/faults/cpg_delay_shortened.patch``
     - logic:kodyn_cpgmux8_x2

Second review
-------------

A second reading of the plan gave four more cases. Each is now answered by a row
of the third part of the table below, which the plan took up as DR12 to DR15.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Failing case
     - Answered by
   * - R2.1
     - Y is valid only until CLK falls, and a rising-edge flop on Y reads the OR
       of two results.
     - DR12
   * - R2.2
     - A rising Y carried only by preset arcs is untimed in OpenSTA.
     - DR13
   * - R2.3
     - An input that just meets hold leaves DYN partly charged and floating.
     - DR14, which DR16 and DR17 replace
   * - R2.4
     - RS8 to RS31 of a wider bit have no Metal2 track.
     - DR15

Rounds two and three
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR12
     - Y is valid only from its clear after the rising edge until the falling
       edge, so a flop that reads Y on the rising edge captures the OR of two
       results with clean timing.
     - high
     - The flops that read Y capture on the falling edge, and every function
       bench samples Y just before a falling edge. The README states the valid
       window.
     - bit_function and macro_function sample before each falling edge and meet
       their rows at typ and slow. Every flop of the block that reads a Y is
       triggered by the falling edge.
   * - DR13
     - A rising Y carried only by preset arcs has no arrival time in OpenSTA, so
       the data path through the bit ships untimed.
     - high
     - The rising arcs from every RS and D pin are combinational_rise, positive
       unate. The falling arc comes from CLK.
     - ``tests/test_sta_path.py`` times a path from a falling-edge flop through D0
       to a rising Y with its setup and hold at a second falling-edge flop, at typ
       and slow, and finds no path when the arcs are preset arcs. signoff's
       liberty and arcs checks judge the combinational_rise arcs and pass. The
       block's timing report times a data flop through a rising Y of the macro to
       the flop that reads it, in setup and hold, at typ and slow.
   * - DR14
     - An input that just meets hold leaves DYN partly charged under a high Y.
     - medium
     - Superseded by DR16 and DR17.
     - DR17.
   * - DR15
     - kodyn_dyn8 keeps only nine Metal2 tracks free, so RS8 to RS31 of a 16- or
       32-input bit have no track.
     - high for release 4
     - RS8 to RS31 run on Metal4 over the cpg and dyn8 columns and land through
       the free Metal3 track of the extra slices.
     - the trial four-slice bit of release 4, pending as review:wide_fanin_tracks.
   * - DR16
     - A block may fix hold on a rising-edge launch. An input then changes while
       CLK is high, after the pulse, and Y mixes two results while every check
       passes.
     - high
     - RS and D change only while CLK is low, launched from the falling edge. The
       README states the contract and why hold may not be fixed on a rising-edge
       launch.
     - the launch check of make block, which fails a path into an RS or D pin that
       starts at a rising edge. The fault rising_edge_launch plants one and
       ``tests/test_launch_check.py`` applies it, and both see the check fail.
   * - DR17
     - A hold that keeps Y high for the whole stated clock stop cannot be met,
       and within the contract the floating low DYN never arises while CLK is
       high.
     - medium
     - Hold and removal are the physical capture window, found by search and
       stated 5 ps past the boundary. A bench at sf_hot stops the clock for 10 us
       low and high and states how long Y holds after an input falls at a given
       hold point.
     - signoff arcs finds the bit disturbed 30% short of every hold and removal.
       ``benches/clockstop.sp`` runs at sf_hot by hand, and its figures are in the
       sizing note. It has no specification rows and make corners is not built
       yet, pending as review:clock_stop_sf_hot.

The macro
---------

These cases came up while the macro was built and checked in release 1 step 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR18
     - With all 16 bits switching, the extracted macro clears Y 2.0 to 2.3% later
       than its tables say (typ 334.9 ps against 327.2, slow 538.9 against 526.8,
       at 20 ps and 100 fF). The tables add the macro's own Y wiring, which brings
       the slews within 0.3%, but not the coupling to the neighbouring tracks.
     - low
     - None. The bit's tables stand for every bit, as DR1 asks, and the gap is
       well inside the 5% that signoff allows an arc.
     - ``tests/test_macro_crosscheck.py``, which holds both end bits to the
       macro's tables within 2% at typ and slow, at 2 fF and 100 fF, and checks
       that rise and fall are far enough apart to show a swapped edge.
   * - DR19
     - The extraction holds capacitance only, so the CLK and RS straps have no
       resistance in the netlist, in the cross-check or in the tables.
     - low
     - None. By hand, 61 um of 0.2 um Metal2 at 0.103 ohm a square is 31 ohm, and
       with the 98 fF of CLK the Elmore delay to the top bit is about 1.6 ps.
     - The Macro section of the README states the figure.
   * - DR20
     - In ngspice, a node named like a parameter is read as that parameter when
       it comes after the 99th node of an instance line. The macro's VDD is node
       154, signoff defines the parameter vdd, and every Y of a first try of the
       macro bench stayed low.
     - medium
     - The macro bench names its supply node ``supply``, and the cross-check deck
       sets its level by a parameter of another name.
     - ``benches/macro.sp`` at typ and slow in signoff's spec check, with no
       wrong sample.
   * - DR21
     - The first tap check of the tiler measured only the cell edges, so a slice
       with one wide cell between two taps passed however wide it was.
     - medium
     - The check now measures the middle of every gap between taps and the open
       ends of a slice.
     - ``tests/test_macro.py``, with a gap 10 nm past twice the tap reach, a gap
       at the limit, and open ends on both sides.

The block
---------

These cases came up while the block was built in release 1 step 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR22
     - With the flow at typ, the input ports failed hold at slow by 0.18 ns. The
       clock tree to the flops is longer at slow, and the input delay is not.
     - medium
     - The flow sizes, repairs and builds the clock tree at the slow corner.
     - the block's timing report, with hold met at typ and slow.
   * - DR23
     - Detailed placement refused the macro at a y that was on the 0.42 um grid
       but inside a row, with a padding error on the macro.
     - low
     - The macro sits on a row edge, which is on the grid too, since a row is
       nine pitches.
     - make block.
   * - DR24
     - The flow's synthesis did not read Liberty files given as ADDITIONAL_LIBS,
       and stopped at the bit cell as an unknown module.
     - low
     - The block gives its Liberty files per corner, as ADDITIONAL_TYP_LIBS and
       ADDITIONAL_SLOW_LIBS.
     - make block.

The peers and the study
-----------------------

These cases came up in release 2, step 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR25
     - The flow's clock tree synthesis stopped with a crash (signal 11) when the
       clock net reached the peer bits, whose CLK has a combinational arc to Y.
     - medium
     - In the block the peer bits run on a flop that toggles on the falling edge,
       off the clock tree, with their selects held low. They are placed, routed
       and checked, but not timed on the clock.
     - make block and signoff's routed check. Pending as review:peers_on_clock.
   * - DR26
     - The first Liberty of kodyn_ifbmux8_x2 gave 1.29 uW of leakage with CLK high
       and Y low, where ngspice gives about 1.7 nW. The leakage run set Y by .ic
       but not DYN, so the internal keeper inverter settled in a fight.
     - medium
     - The leakage run of a domino bit sets DYN as well as Y.
     - signoff's liberty check compares the three leakage states of both peer
       bits with ngspice at typ and slow.
   * - DR27
     - Confirming that 14 pins share D0's or RS0's constraint tables took a full
       search each, most of the characterisation time in CI.
     - low
     - Each such pin now runs twice, just outside the two ends of the last search
       bracket of D0 or RS0, widened by the sharing tolerance. The Liberty files
       came out the same as before.
     - ``tests/test_search.py`` and ``tests/test_characterise.py``, and the
       rebuilt check against the committed Liberty.
   * - DR28
     - signoff's logic check of the peer bits, with precharge = "!CLK" and
       one-hot selects, switches a select pair and lets data fall while CLK stays
       high, so F falls during evaluation. The extracted bit keeps Y high, as a
       domino gate does, and the check reads it as wrong in 23 of 300 steps.
       Without the one-hot rule its arcs took side states with several selects
       on and missed by up to 12%.
     - medium
     - None in the cells. The one-hot rule stays, since it is the contract, and
       the logic rows of the peer bits are pending with a reason that starts
       with 'tool:'.
     - the sfld8 and ifb8 benches, and the study's function check on every
       measured cycle of the peers at typ and slow.

The macro in a user's chip
--------------------------

The third review dropped the macro into a stock OpenROAD-flow-scripts design of
its own and ran every command of the README as a newcomer would. Its four
findings were repaired before release 3, and the figures it gave are set beside
ours. The last five rows came up during the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR34
     - The macro's LEF obstructed only its drawn shapes, and the router ran other
       nets over the dynamic nodes with clean DRC. The review counted 58 nets,
       981 um of Metal5 and 112 um of Metal2 to Metal4 in the routed block. Our
       check on the routed block of d08a96b counts 77 nets with 1083 um of
       Metal5 and 303 um of Metal2 to Metal4 over the macro. Five of the nets
       are on no pin of the macro, and 72 drive a macro pin and cross the macro
       to their other loads. We did not find which split gives the review's 58.
     - high
     - The LEF obstructs Metal1 to Metal4 whole and Metal5 but the supply
       straps, leaving each pin and a spacing around it open. The check counts
       a macro net's wire as over the macro unless it lies on that net's own
       pin, so the 72 crossing nets are caught as well as the five.
     - ``make block`` runs ``block/over_macro_check.py``, which finds no wire
       over the macro in the block of this step. The planted fault
       macro_drawn_obstructions restores the old obstructions and must fail it.
       ``tests/test_over_macro.py`` holds the check to cases at and 1 nm past
       the outline and a pin, and ``tests/test_macro.py`` the obstructions of
       every metal.
   * - DR35
     - Our cells drew their outline on 189/0, which the kit's density deck
       takes for the chip's area. A user's chip with the macro read Metal1 at
       796% and failed seven maximum-density rules.
     - high
     - Every cell and the macro draw prBoundary on its boundary purpose, 189/4,
       as the kit's cells do.
     - ``tests/test_boundary.py`` reads every GDS that the leaf and macro
       commands write and finds no 189/0 shape. The kit's density deck
       (``run_drc.py --density_only``) on the routed block of d08a96b took its
       575 outlines on 189/0, 1958 um2, for the chip, read Metal1 at 330.68%
       and failed seven density rules. On the routed block of this step it
       found no 189/0 shape and took the layout's extent.
   * - DR36
     - A stock flow with only the macro's views failed three times: synthesis
       did not read ADDITIONAL_LIBS, the default MACRO_PLACE_HALO of 40 um left
       the macro placer no place in a 150 um core, and the stock power grid
       never reached the Metal5 straps, which showed only in the final report
       after 6 minutes.
     - high
     - The macro command writes a track file and a power grid file beside the
       views. The power grid file sources the platform's grid, lays a TopMetal1
       stripe of each supply over every instance where no platform stripe
       crosses it, and runs check_power_grid as soon as the flow's pdngen
       returns. The README gives the platform's variables, and the block uses
       exactly these files.
     - ``tests/test_macro_flow.py`` places a macro in a floorplan of the
       platform at four places and finds both supplies connected, and finds
       the macro floating under the platform's grid alone. make block builds
       its grid from the shipped file. ``make stock-flow``, by hand, runs a
       user's block with nothing of ours but the macro's files, and its run is
       recorded in the block note.
   * - DR37
     - The macro command wrote only GDS, LEF and CDL. Liberty and Verilog came
       from ``make models``, which re-characterised every bit for ten minutes
       and served 16 bits only. The macro's Verilog gave 144 errors in Icarus
       with ``-gspecify``, on bit-selected path declarations.
     - high
     - The macro command extracts the macro it has just drawn with ``signoff
       extract`` and writes every view, with Liberty from the committed bit
       Liberty at each corner, for any width from 1 to 64 bits. A missing
       tool, kit or bit Liberty is a one-line error with nothing written. The
       Verilog declares each path for the whole bus, since every bit has the
       same delays.
     - ``tests/test_macro.py`` at 1, 4, 16 and 64 bits and with each missing
       input. ``tests/test_macro_verilog.py`` times one rising and one clearing
       Y in Icarus against the Liberty and reads the model in Verilator.
   * - DR42
     - In trials pdngen dropped a TopMetal1 stripe that came within 3.2 um of a
       stripe of the other net, and the first power grid file, with stripes 2.8
       um apart, left VSS floating at two of 79 placements.
     - medium
     - The added stripes keep 3.6 um from every other stripe, and a supply that
       a platform stripe already serves gets none.
     - ``tests/test_macro_flow.py``, whose places put a platform stripe of
       each supply wholly over the macro, none, and one across its edge. A
       sweep of 79 places 0.96 um apart, 75 um in all, about one period of the
       platform's stripes, found both supplies connected at every place.
   * - DR43
     - The flow runs pdngen after sourcing PDN_TCL, and a second pdngen over a
       built grid stops with an unrepaired channel. The power grid file needs
       the platform's stripes before it can place its own.
     - low
     - The file builds the platform's grid once, reads its TopMetal1 stripes,
       and takes it up again before the flow builds the whole grid.
     - make block and ``tests/test_macro_flow.py``.
   * - DR44
     - The platform's grid has a core ring of two 5 um rings 2 um apart, 4.5 um
       off the core, which takes 16.5 um of the block's old 9.6 um margin by
       its own numbers. In a trial floorplan initialize_floorplan moved a core
       edge at 20.16 um to 22.68 um, the next whole number of rows.
     - low
     - The block's core starts 20.16 um in x and 22.68 um, six rows, in y.
     - make block.
   * - DR45
     - The over-macro check first counted any net on a macro pin as the
       macro's own over the whole outline, and on the routed block of d08a96b
       passed 72 such nets that cross the macro.
     - medium
     - A macro net counts only over its own pin.
     - ``tests/test_over_macro.py``, with a macro net's wire on its pin, 1 nm
       past it, and on another pin's place.
   * - DR46
     - With the blanket obstructions the pins are reachable only on their own
       layer, and they sit on every Metal3 track of the left edge. With cells
       1.92 um from the macro, the detailed router left eight Metal3 shorts
       between the wires to D1 to D4 of bit 15 just outside the edge after its
       guided iterations and cleared them in a stubborn-tiles iteration, 485 s
       of CPU against 183 s for the block of d08a96b. On two CPUs that is most
       of the block's 7.5 minutes in CI.
     - medium
     - The block keeps its cells 3.84 um from the macro, and the README gives
       the same MACRO_PLACE_HALO. The router then finished in three
       iterations with 213 s of CPU.
     - make block, and ``make stock-flow`` with the README's halo.

The macro in a stock flow, second round
---------------------------------------

The fourth review ran four stock OpenROAD-flow-scripts designs of its own with
only the README's settings and the macro command's files. The rows below are
its findings on the macro in a flow, with two of the reviewer of the sixth
round. The review's rows on the macro's Liberty, DR50 to DR52 and DR56 to DR59,
are listed further on. DR61 and DR62 came up during the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR47
     - The flow's macro placer leaves every standard cell heaped at one point,
       and the power grid file ran check_power_grid on that heap. A heap that
       lands mid-row or on an odd row edge has no rail under it, and three of
       three stock designs stopped at 2_4_floorplan_pdn with PSM-0069. The
       project's own stock case passed only because its heap lay on a row
       edge.
     - high
     - The check in the power grid file runs with ``-floorplanning`` and
       judges the grid and the fixed macros. The macro placer fixes the macro
       it places, and pdngen itself refuses a macro that is only placed, so a
       floating macro still stops the flow.
     - ``tests/test_macro_flow.py``: heaps at 100.17 um (mid-row), 98.28 um (a
       row edge) and 100.0 um beside a fixed macro, and the macro placer's own
       mid-row heap, pass; the same file with its macro grid taken out fails
       with the macro fixed by hand and with it placed by the macro placer.
       ``make stock-flow``, whose one-macro case heaps its cells mid-row.
   * - DR48
     - With the README's y halo of 0.84 um, the macro placer stacked two macros
       with their CLK and RS edges facing 1.68 um apart, and global routing
       overflowed on the select and clock nets.
     - medium
     - The README's halo is 3.84 um in y. The flow's placer then stacked the
       two macros of the stock case with their CLK and RS edges facing 7.56 um
       apart, and the design routed.
     - ``make stock-flow``, its two-macro case.
   * - DR49
     - The platform's tap file cuts the rows bare at the macro, so
       MACRO_PLACE_HALO left standard cells 2.40 um from the pin walls, and
       the README did not give the block's own placement and tap scripts.
     - medium
     - The macro command writes a tap file that cuts the rows 3.84 um from
       every macro. The README gives exactly what the block and the stock
       cases set, says where the macro may be placed, and what the flow's
       placer does.
     - ``tests/test_macro_flow.py`` finds every row at least 3.84 um from
       the macro; make block and ``make stock-flow`` use the file.
   * - DR53
     - ``--lib-out`` naming an existing file left a macro folder with every
       view but Liberty.
     - low
     - Every output place is checked before anything is drawn.
     - ``tests/test_macro.py``, with ``--out`` and ``--lib-out`` each a file,
       and ``--lib-out`` under a file.
   * - DR54
     - measure's missing-netlist message named signoff extract, the macro's
       Verilog did not say at which slew and load its delays were taken, and
       ``--drive`` got argparse's two-line usage.
     - low
     - The message names ``make extract``, the Verilog's second line gives
       the point (20 ps and 100 fF, constraints at 20 ps), and ``--drive``
       takes 2 and refuses any other drive in one line until the x4 bit is
       built.
     - ``tests/test_measure.py`` and ``tests/test_macro.py``.
   * - DR55
     - CI on two CPUs took 47.2 minutes, past the 45-minute budget.
     - medium
     - pytest runs on as many workers as the process has CPUs, and the
       characteriser starts as many simulations, both from the process's
       affinity. The planted obstruction fault routes a small design of the
       macro and cells on both sides instead of the whole block, and the same
       over-macro check refuses it.
     - The two-CPU run under CI time below.
   * - DR60
     - A tap file that only cuts rows, used by the block, removes kodyn_tap
       from it and lets loose bits sit more than 20 um from a tie.
     - medium
     - The tap file takes TAP_CELL_NAME and ENDCAP_CELL_NAME, and the block
       sets TAP_CELL_NAME to kodyn_tap. kodyn_end comes with release 3 step 2.
     - ``tests/test_macro_flow.py`` finds every point of every row within
       18 um of a tap, and none placed without a tap cell; signoff's routed
       check on the block.
   * - DR61
     - Two macros side by side, R0, with the Y pins of one facing the 128 D
       pins of the other, in the stock case's 209 by 204 um core. At the
       first halo of 3.84 um, 7.68 um apart, global routing overflowed (217,
       141 of it on Metal3, on the D nets). At 19.2 and 23.04 um apart it
       still overflowed (27 at 23.04 um). At 30.72 um the design routed, but
       the detailed router needed a stubborn-tiles iteration and 2471 s of
       CPU.
     - medium
     - MACRO_PLACE_HALO is 19.2 um in x. At 38.4 um apart the design routed
       in 173 s of the detailed router's CPU.
     - ``make stock-flow``, its side-by-side case, placed twice the halo
       apart.
   * - DR62
     - Two macros 15.36 um apart leave a 7.68 um strip of rows between the
       two cuts of the tap file. The platform's grid has no stripe in it, and
       pdngen stopped with PDN-0179, unable to repair the channel, before any
       of our own stripes were laid.
     - low
     - No change to the files. Two macros twice the README's halo apart
       leave a strip of rows 30.72 um wide, and in the side-by-side case
       pdngen built the grid over it. The cause of the failure in the
       narrower strip was not looked into.
     - ``make stock-flow``, its side-by-side case.

The study's accounting
----------------------

The fourth review reran its own bit decks on the cells of d08a96b and set
them beside the study's figures. Three of its rows were repaired with the
study.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR38
     - The study added the whole clock driver's power to every variant, so the
       kit's static mux, which has no clock pin, was charged 3.74 uW at 200
       MHz, 28% of its 13.27 uW, for an sg13g2_buf_2 that drives nothing.
     - medium
     - Power is the variant's own supply plus its clock pin's share, the
       clock driver's power less that of a second, unloaded driver in the
       same run. The kit's mux gets no share. The CSV gives the supply, the
       share, the whole clock driver and the data drivers apart.
     - ``tests/test_measure.py`` on planted currents, with an unloaded driver
       that draws as much as the loaded one, which fails;
       ``tests/test_crosscheck.py`` compares the share at typ and 500 MHz
       with C V^2 f of the bit's CLK pin capacitance in its Liberty, and the
       power bench with the study's own supply at 200 MHz.
   * - DR39
     - bit_glitch at slow read Y still finishing its rise, 2.05% below VDD at
       the clock edge 950 ps after the set, not the contention dip of 0.80%.
     - low
     - The bench reads the dip at each edge where the selected input holds Y
       high, from Y's level as the clock edge starts.
     - ``tests/test_bit_bench.py`` runs the bench's own measures on planted
       waves: a Y still rising into the pulse reads no dip, and two dips in
       either order give the deeper. ``signoff sim`` of the bench on the
       sources of commit 80a0425 read 0.86% at typ and 0.80% at slow.
   * - DR40
     - signoff's logic check of the peer bits, with precharge = "!CLK", let a
       select fall while CLK was high, against its own rule that inputs are
       monotonic while precharge is false. It also leaves the peers' CLK to Y
       fall and every bit's Y energy unsimulated.
     - medium
     - The peers' logic runs a return-to-zero sequence of our own by
       ``vectors``: every select against every data input, 289 vectors. CLK
       rises first and the two inputs of a stack rise one after the other,
       in both orders, as the rising arcs are characterised. A first
       sequence that raised the inputs together with CLK passed logic, but
       signoff's arcs check then timed the peers' rising arcs from that
       sequence, 5 to 9% slower than their tables, and failed on the CI run
       of commit 0366217. A second deck checks each peer's precharge arc and
       both Y energies at one point.
     - signoff's logic check of both peer bits at typ and slow;
       ``tests/test_crosscheck.py`` with ``tests/cases/peer_precharge.sp``.

The macro's Liberty as tools read it
------------------------------------

The fourth review's decks on the extracted macros, and the sixth round's
reading of OpenSTA's power code, gave the rows below. DR63 to DR66 came up
while DR50 was repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR50
     - The macro's tables left out the wiring that the macro adds to DYN and
       PN, and the bit's clear was taken at the first edge after the
       operating point, 1.8% slower at typ and 2.0% at slow than in a running
       clock.
     - medium
     - The clock arc is taken after one clock cycle wherever the two differ
       by more than 1% at 20 ps and 100 fF. The bit in a slice carries the
       macro's wiring on its own nets, the worst bit's, and the macro's
       tables come from it. With the old Liberty, the end bits' D0 to Y rise
       at 2 fF read 1.024 of the tables at typ and 1.020 at slow; with the
       new one every delay and slew of both end bits lies within 1.0% at 2 fF
       and 100 fF.
     - ``tests/test_macro_crosscheck.py``, the end bits of the extracted macro in a
       running clock at 2 fF and 100 fF, typ and slow, within 2%.
   * - DR56
     - Characterising the bit again as it sits in the macro would take CI past
       its budget.
     - high
     - Only the tables that the macro's wiring moves past 1% are characterised
       again: the clock arc, D0 and RS0 and their constraints, 306 runs a
       corner against 393 for the bit alone. The other pins' tables follow
       the pins whose tables they share.
     - the two-CPU run under CI time below
   * - DR51
     - The macro's CLK internal power was sixteen times the mean of the bit's
       two ``when`` states, so a chip's power analysis read it 0.65 to 2.11
       times sixteen bits, and the macro read 145.5 uW in every pattern.
     - high
     - The macro's CLK pin carries each bit's groups, with ``when`` on that
       bit's own Y. The strap's charge is in the CLK pin capacitance.
     - ``tests/test_report_power.py``, at four patterns.
   * - DR52
     - The macro's leakage was one average; the cleared state at slow draws
       1.25 times it.
     - low
     - Each bit's four leakage states, with ``when`` on its own pins.
     - ``tests/test_report_power.py``, whose pattern with D0 held low is
       mostly leakage and the clock's energy.
   * - DR57
     - A chain trimmed on the bare bit can end the pulse before DYN passes the
       switching point in the macro, whose DYN and PN carry 15% and 28% more,
       and the clear is lost with clean timing.
     - high
     - The end bits of the extracted macro are cleared at slow by a 20 ps and
       by a 300 ps clock edge in CI. The planted chain with its channels cut
       from 0.42 to 0.18 um fails the 300 ps case; at 0.19 um, in a trial on
       the extracted netlist with only the channel lengths changed, bit 0 was
       left at 0.131 V and bit 15 at 0.101 V, about the 10% line.
     - ``tests/test_macro_crosscheck.py`` and the planted fault
       ``cpg_chain_short_in_macro``. The bit's own bench at slow, with its 20
       ps ramps, also fails on that patch: bit_precharge 0.614 and 5 wrong
       samples, while the cpg bench's pulse rows still pass.
   * - DR58
     - The macro's CLK power had no ``when``: with every RS low it reads 4.3
       times high, and with the selected data held high 1.8 times low.
     - high
     - As DR51.
     - ``tests/test_report_power.py``.
   * - DR59
     - OpenSTA propagates Y's activity through the flip-flop model when only
       the inputs' activities are set, and with data that sets and clears Y
       every cycle it reports 0.30 of the bit's power. It also takes a
       ``when`` condition's inputs as independent.
     - high, in part
     - ``tests/test_report_power.py`` sets Y's activity as its deck makes it
       and holds report_power within 10% of the supply in ngspice for the bit
       and the macro at four patterns. The README gives both ways and the
       independence.
     - ``tests/test_report_power.py``.
   * - DR63
     - OpenSTA gives the bits of a bus none of the internal power written at
       the bus, so Y's toggles added nothing to the macro. The macro still
       read within 9.5% of ngspice at four patterns, because the clock's
       energy in each state is most of it, and the check passed.
     - high
     - Each pin of the Y bus carries its bit's energies, related to CLK, the
       selects and its own D pins.
     - ``tests/test_report_power.py``: Y's toggles add 15.37 uW to each bit
       of the macro against 14.40 uW to the bit in a slice at 500 MHz on the
       sources of 2b311f5, and 0.00 uW with the old Liberty, which fails.
   * - DR64
     - The cross-check's table reader took the first arc after a related_pin
       of one word, so on the macro it read D0 to Y rise from the selects'
       merged tables.
     - medium
     - The reader reads a related_pin that names several pins whole.
     - ``tests/test_crosscheck.py``, the reader against the macro's D0 arc.
   * - DR65
     - The macro's rise energies took the bit's energy at the load plus the
       macro's Y wiring, less the charge of the whole, so the charge of the
       2.6 fF of Y wiring, 3.7 fJ a rise, was in no figure.
     - low
     - It is added back to every rise_power table of the macro.
     - ``tests/test_macro_models.py``, one entry by hand.
   * - DR66
     - With the new macro Liberty the block placed differently, and its
       detailed route took 10.8 minutes of the two-CPU CI run of d5bec96,
       held by five shorts between data nets just left of the macro's D pins.
       CI then took 59.4 minutes.
     - high
     - A soft placement blockage 9.6 um wide in front of the D pins. The
       block note gives the trial on four CPUs.
     - the block stage of the two-CPU run under CI time below
   * - DR67
     - The x4 bit was to share the x2 bit's constraint and clock-limit tables
       where one run at each edge of the x2 bit's last bracket agreed (DR33).
       In ``make models`` on the sources of 4660e02, the first with the x4
       cells, no limit and no constraint agreed. The wider inverter moves Y's edges, and
       the x4 bit's min_pulse_width_high is 175 ps against 158 ps, its low
       phase 429 ps against 413 ps and its period 878 ps against 850 ps.
       D0's and RS0's hold left the bracket too. The x4 bit then took 332 runs
       a corner against 392 for the x2 bit, not the few that DR33 expected.
     - medium
     - The characteriser searches again every constraint that the two runs do
       not confirm, and searches the x4 bit's clock limits outright (DR69), so
       the x4 bit's files carry its own values. The cost goes to CI's minutes.
     - the characteriser's log in ``make models``, and signoff's liberty and
       arcs on the x4 bit
   * - DR69
     - At slow, clocks within the stated limits missed clears or cleared 42%
       past the clock arc.
     - high
     - Each limit searched at both ramp ends, both load ends and both corners,
       with clears within 1% of a relaxed clock's.
     - ``tests/test_crosscheck.py``, ``tests/test_macro_crosscheck.py``

The fourth review's other rows
------------------------------

These rows belong to steps that follow, and none is covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR29
     - A delay chain gated by FB holds CLKI high while Y is low. When an RS or
       D rises with CLK held high after a clear, as signoff's arcs decks do,
       Y crosses FB's threshold while the stack is half on, PN fires for the
       whole chain delay, the 0.60 um pull-up beats the half-on stack, and Y
       stalls or dips. The gating would save only a quarter of the chain's
       power in the study's pattern.
     - high
     - The gating is dropped. The chain is narrowed and the pulse shortened
       within every row instead. The pull-up stays at 0.60 um, since a
       narrower one slows the clear past 340 ps (sizing note).
     - signoff's arcs on the re-sized bit at typ and slow, 574 of 584 items
       passed on the build of commit 2b311f5, the other ten being cells not
       built yet
   * - DR30
     - Behind kodyn_clkbuf, every phase on the CLK strap changes by the
       buffer's rise delay less its fall delay. With the fall 25 ps slower, a
       block clocked at the stated 407 ps low phase gives the bits 382 ps, and
       the clear is lost with clean timing.
     - high
     - The macro's pulse widths add the buffer's skew, and its hold, removal
       and RS arcs carry the drivers' delays.
     - release 3 step 3, ``tests/test_macro_crosscheck.py`` on the macro with its
       driver row
   * - DR31
     - The planted fault that shortens the delay chain edits the chain's
       devices by name; a re-sized chain can leave the patch unable to apply,
       or leave a runt pulse deep enough to pass cpg_pulse_depth.
     - medium
     - The patch is rewritten with any change to the chain, and shortens
       further until PN no longer pulses where a runt survives. On the chain
       of release 3 it cuts the chain to its first stage, and PN's lowest
       point is then 0.79 to 0.92 of VDD at typ and slow, with no crossing of
       VDD/2.
     - signoff's faults check on the sources of 2b311f5: the cut fails
       spec:cpg_pulse_depth in all four runs (typ and slow, 20 ps and 300 ps)
       and logic:kodyn_cpgmux8_x2 at typ and slow
   * - DR32
     - The corner Liberty files would have no rebuilt counterpart in CI,
       which builds typ and slow only, and ``--drive 4`` would write a second
       kodyn_mux8x16 under the x2 macro's names.
     - medium
     - Corner files in ``lib/corners/`` with their own rebuilt entries in the
       corners configuration, and the x4 macro named kodyn_mux8x16_x4.
     - release 3 steps 2 and 4
   * - DR33
     - Release 3 adds a second bit with its constraint and clock-limit
       searches, three more Liberty cells, six more row cells in the
       abutment check and a larger macro extraction: 8 to 15 more minutes on
       two CPUs.
     - high
     - The x4 bit shares the x2 bit's constraint and clock-limit tables where
       one run at each edge of the x2 search bracket matches, and only its
       output arcs are characterised.
     - release 3 step 2, the two-CPU run of each step
   * - DR41
     - At sf_hot, dyn8_pull_low is 0.0972 against its 0.10 limit in the
       by-hand corners run, before mismatch, while the all-selects noise
       immunity at typ, 0.495 V, is already below the kit's 0.607 V, so the
       keeper cannot simply be weakened.
     - medium
     - The pull-low and noise rows run at every corner and with mismatch,
       and the keeper is set between the two with both figures stated.
     - release 3 step 4, make corners


CI time
-------

We ran ``.ci/run`` on a clean clone of commit 7a1b511, the clock limits of
DR69, with an empty HOME and pinned to two CPUs by ``taskset -c 0,1``. It passed
in 51.1 minutes, within the budget of DR1. For its first nine
minutes a signoff run of ours used the other six CPUs of the machine, so the
figure is high by an amount we did not measure.

- models, 15.5 minutes. The clock limits take 83 runs for the bit, 81 for the
  bit in a slice and 65 for the x4 bit, where the two bits took 66 before.
- block, 11.1 minutes, of which the detailed route took 9.9 with a stubborn-tiles
  iteration, the pattern of DR66.
- pytest, 7.5 minutes, with 497 tests.

.. list-table::
   :header-rows: 1

   * - Stage
     - Minutes
   * - build
     - 0.1
   * - layout, the macro's views for its extraction
     - 0.0
   * - extract, the bits, the inverters, the peer bits, the macro and the kit's cells
     - 0.1
   * - models, the clock limits, the bit alone and in a slice, the inverters, the two peer bits and the x4 bit at typ and slow
     - 15.5
   * - macro, with every view and its own extraction
     - 0.1
   * - block, with the launch, over-macro and timing checks and the small route
     - 11.1
   * - signoff
     - 16.2
   * - pytest, 497 tests on two workers
     - 7.5
   * - whole run, with the Python set-up
     - 51.1

Within signoff, the checks run side by side. The arcs check ran longest, for
875 s, the logic and spec checks for 516 s each, the liberty check for 426 s and
the seven planted faults for 95 s.
