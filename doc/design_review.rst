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
     - CI is budgeted at 45 minutes on 2 cores. The bit cell is characterised in CI
       and the macro's tables are built from it with the strap wiring. The macro is
       re-simulated whole only by make macro-signoff.
     - ``make check`` prints the minutes of each stage. The run pinned to two CPUs
       and the top and bottom bit cross-check come with characterisation in
       release 1 step 2 and the macro in step 3.
   * - DR2
     - A flop on the same clock edge changes D0 inside the pulse. The cell clears Y
       at that edge, while a flip-flop model with setup and recovery only keeps Y
       high a cycle longer.
     - high
     - Liberty and Verilog carry hold and removal on every RS and D pin over the
       capture window. The pulse is kept near its lower bound, and the block and
       the study launch inputs on the falling edge.
     - signoff arcs on the bit's hold and removal (release 1 step 2) and the
       block's timing (release 1 step 4).
   * - DR3
     - The low-DYN hold time as a Liberty minimum period fails a 2 ns clock, and
       the real short-period limits are missing.
     - high
     - min_pulse_width high and low and min_period on CLK come from a search at
       slow. The longest clock stop goes to the datasheet and bit_hold_low only.
     - signoff arcs on the pulse widths and the bit_hold_low row (release 1 step 2).
   * - DR4
     - The flow's stock track file swaps the Metal2 and Metal3 pitches, so most of
       the macro's left-edge pins miss a router track.
     - high
     - The slice template states the router grid of the technology LEF, Metal1 to
       Metal4 at 0.48 um in x and 0.42 um in y. Every strap and pin of the leaf
       cells sits on that grid. The block sets MAKE_TRACKS to it and places the
       core and macro on multiples of 0.42 um.
     - ``tests/test_template.py`` (router grid, strap tracks, pin tracks, Metal3
       tracks) now, and make block with signoff's routed check in release 1 step 4.
   * - DR5
     - The stock power grid reaches neither the macro's Metal4 stripes nor Metal5,
       check_power_grid is skipped, and the bit cells are never placed, so the
       routed check would miss them.
     - high
     - The block's own PDN_TCL adds a macro grid to the macro's Metal5 straps and
       runs check_power_grid. One instance of every bit cell is placed in the block.
     - make block and signoff's routed check (release 1 step 4).
   * - DR6
     - Non-return-to-zero data held high through precharge leaves a footless peer's
       Y wrong one cycle in four, yet the study would print normal figures.
     - medium
     - Each variant gets the inputs its rules allow, and measure compares every
       cycle's Y with the variant's function and refuses a row with an error.
     - a measure test that plants a wrong sample (release 2).
   * - DR7
     - bit_precharge asked for DYN at 90% of VDD when PN returns high, which fails
       by construction because FB ends the pulse as Y falls.
     - medium
     - The row asks for DYN at 90% of VDD by the next falling clock edge at
       500 MHz, keeper included, with 100 fF on Y.
     - the bit bench for bit_precharge at typ and slow (release 1 step 2).
   * - DR8
     - At sf and 125 C the off PMOS leak more than the off stacks, so a low DYN
       drifts up in a few microseconds, while the slow corner states no limit.
     - medium
     - The corner sf_hot is added to the locked corner limits, and the lowest
       frequency and clock stop come from the worst corner.
     - make corners with bit_hold_low at sf_hot (release 1 step 2 onwards). CI does
       not run sf_hot.
   * - DR9
     - A slow CLK ramp shifts or collapses the pulse, and the plan gave CLK no slew
       limit.
     - medium
     - Liberty gives CLK a max_transition of 300 ps and ends its index there. The
       cpg rows run at CLK ramps of 20 ps and 300 ps.
     - the cpg bench rows at both clk_slew values (release 1 step 2).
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

Second review
-------------

A second reading of the plan gave four more cases. None of them could be
simulated yet, because the bit cell, its Liberty and the wider fan-in do not
exist. Each stands in ``signoff/pending`` under a ``review:`` key until its part
lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Rule for the part, or reason for none
     - Covered by
   * - R2.1
     - Y is valid only from its clear after the rising edge until CLK falls. A
       rising-edge flop on Y reads the OR of two successive results, and a bench
       that samples while CLK is high passes anyway.
     - high
     - The datasheet states the valid window of Y. The flops that read Y are
       clocked on the falling edge, and every function bench samples Y just
       before that edge.
     - bit_function (release 1 step 2), macro_function (step 3) and the block
       (step 4).
   * - R2.2
     - The rise of Y comes only through preset arcs, which OpenSTA does not search
       by default, so a rising Y is untimed in the block.
     - high
     - The bit's Liberty gives RS and D a timed path to a rising Y that OpenSTA
       follows, and the block's timing report must show a D-to-Y rising path.
     - the bit's Liberty (release 1 step 2) and doc/block.rst (step 4).
   * - R2.3
     - An input that just meets hold leaves DYN partly charged with nothing to pull
       it back, so Y can fall long before the next edge.
     - high
     - A hold or removal point is accepted only if Y then stays above 90% of VDD
       for the longest clock stop of the datasheet, with every input low, at
       sf_hot too.
     - the characteriser's hold and removal search (release 1 step 2).
   * - R2.4
     - A 16- or 32-input bit stacks two or four slices, so RS8 to RS31 must pass
       every kodyn_dyn8 too, but its Metal2 tracks are taken. Of its 19 tracks, 8
       carry RS0 to RS7, 8 take the data landings, and the spares at 0.48 um and
       8.64 um hold PN, KN and DYN.
     - high for release 4
     - The release 4 template must assign RS8 to RS31 before kodyn_stk8 is drawn.
       Metal4 over kodyn_cpg and kodyn_dyn8 has 31 tracks, enough for 24 selects,
       but their landings through Metal3 and Metal2 have not been tried.
     - still open, a trial four-slice bit in release 4.
