# Kodyn

Kodyn is a tiled 8:1 domino multiplexer for IHP SG13G2, built from a small
library of leaf cells. Each bit computes Y = RS0&D0 | ... | RS7&D7 with one-hot
row selects. The circuit is the control-pulse domino multiplexor of the lead
paper (Mishra and Modanwal, Low Power Wide Fan-in Control Pulse Operated Domino
Multiplexor with Static Switching), re-sized for 1.2 V sg13_lv devices. A pulse
generator drives a short pull-up on the dynamic node only after the node was
discharged, and a keeper gated by the output holds it high between pulses.

Every leaf cell is one row of the kit's CoreSite, 3.78 um tall, so Kodyn cells
share rows, rails and the router's grid with sg13g2_stdcell. The slice template
is published in [doc/template.rst](doc/template.rst), and the sizing of the
circuit in [doc/sizing.rst](doc/sizing.rst).

One bit is the cell kodyn_cpgmux8_x2: kodyn_cpg, kodyn_dyn8 and kodyn_out_x2
abutted in one row. It behaves as a flip-flop whose preset and next state are
both F = RS0&D0 | ... | RS7&D7. F high sets Y at once, and a rising CLK with F
low clears it.

## Set-up

The project needs the kit's ihp-sg13g2 under `PDK_ROOT`,
OpenROAD-flow-scripts under `FLOW_HOME` with openroad and yosys on PATH,
Python 3.11, and the `signoff` command on PATH. `signoff` is the project's
sign-off tool. It runs the kit's DRC, Magic and ngspice itself, and the last
line of its report is the verdict. Only SIGNOFF PASS is signed off.

```sh
make macro
make check
```

The first command makes the Python environment in `.venv` if it is missing
(`make setup` does only that) and writes the macro kodyn_mux8x16 with every view
into `build/kodyn_mux8x16`. The second is the test command that CI runs. It
rebuilds every cell and the macro from source, extracts the characterised cells,
characterises them at typ and slow, builds the macro's models from them, routes
the block with `make block`, runs `signoff run signoff/kodyn.toml` whole, runs
pytest, prints `signoff/pending` and prints the minutes of each stage. It fails
when a stage fails. While the pending list holds rows, signoff ends with SIGNOFF
OPEN, which is not a sign-off.

Every command can also be run from the activated environment
(`source .venv/bin/activate`), as `python -m kodyn ...`. Without it, a command
that misses one of the project's packages says so in one line.
`python -m kodyn leaf --all --out build/leaf` writes the GDS, LEF and CDL of
every built cell, and a copy of the Verilog of the six that have one:
kodyn_out_x2, kodyn_out_x4, kodyn_cpgmux8_x2, kodyn_cpgmux8_x4, kodyn_sfldmux8_x2
and kodyn_ifbmux8_x2. The leaf
cells kodyn_cpg, kodyn_dyn8, kodyn_sfld8, kodyn_ifb8, kodyn_tap, kodyn_end and
kodyn_fill have no Verilog, since their benches stand in for a logic model.
`python -m kodyn leaf --cell dyn8 --out DIR` writes one cell.

The cells, benches and `legal` settings are in `signoff/kodyn_cells.toml`, which
`signoff/kodyn.toml` (typ and slow, in CI) and `signoff/kodyn_corners.toml`
(fast, sf, fs and sf_hot, by hand) both include. The clock-stop bench runs at
sf_hot by hand:

```sh
signoff sim signoff/kodyn_corners.toml clockstop --corner sf_hot --at hold_ps=300,400,500
```

## Clocking contract

RS and D change only while CLK is low. They are launched from the falling clock
edge and settle a setup time before the rising edge. The cell samples its inputs
over a window after the rising edge, while the pulse on PN lasts, and its
Liberty carries that window as hold and removal on every RS and D pin.

Fixing hold on a rising-edge launch is not allowed. An input launched from the
rising edge with enough delay to meet hold changes while CLK is high, after the
pulse. A rising input then sets Y at once, and a falling one leaves Y high
until the next rising edge, so Y mixes two results while every timing check
passes.

Y is valid from the clear that follows a rising CLK edge until the falling edge
that launches the next inputs, plus the shortest input-to-Y delay. The flops
that read Y therefore capture on the falling edge. A flop that read Y on the
rising edge would capture the OR of two successive results, with clean timing.
The kit has no falling-edge flop, so a block puts sg13g2_dfrbp cells behind a
clock inverter.

## Cells

| cell | function | size (um) | drawn by |
|---|---|---|---|
| kodyn_tap | ntap1 and ptap1 under the rails | 0.96 x 3.78 | klayout.db |
| kodyn_end | row end and the flow's end cap: rails, wells and implants, no device or tie | 0.48 x 3.78 | klayout.db |
| kodyn_fill | filler: rails, wells and implants, no device or tie | 0.48 x 3.78 | klayout.db |
| kodyn_cpg | three-stage delay chain and static NAND3, PN = !(CLK & CLKI & FB) | 5.76 x 3.78 | klayout.db |
| kodyn_dyn8 | eight RS/D stacks on DYN, pull-up MP_PU and keeper MP_K | 9.12 x 3.78 | klayout.db |
| kodyn_sfld8 | footless peer of kodyn_dyn8, pull-up MP_PU on CLK and keeper MP_K on KN | 9.12 x 3.78 | klayout.db |
| kodyn_ifb8 | inverter-feedback peer of kodyn_dyn8, pull-up MP_PU on CLK and keeper MP_K on KI = !DYN | 10.08 x 3.78 | klayout.db |
| kodyn_out_x2 | output inverter, two fingers each way | 1.92 x 3.78 | klayout.db |
| kodyn_out_x4 | output inverter at twice the drive, four fingers each way | 2.88 x 3.78 | klayout.db |
| kodyn_cpgmux8_x2 | one bit: kodyn_cpg, kodyn_dyn8 and kodyn_out_x2 with their joining wires | 16.8 x 3.78 | klayout.db, leaf cells placed |
| kodyn_cpgmux8_x4 | the bit with kodyn_out_x4 in place of kodyn_out_x2 | 17.76 x 3.78 | klayout.db, leaf cells placed |
| kodyn_sfldmux8_x2 | footless peer bit: kodyn_sfld8 and kodyn_out_x2, KN on Y | 11.04 x 3.78 | klayout.db, leaf cells placed |
| kodyn_ifbmux8_x2 | inverter-feedback peer bit: kodyn_ifb8 and kodyn_out_x2 | 12 x 3.78 | klayout.db, leaf cells placed |
| kodyn_mux8x16 | the macro: 16 slices of kodyn_tap, kodyn_cpgmux8_x2 and kodyn_tap, with straps, tracks and the supply grid | 19.68 x 61.32 | klayout.db, bit and tap cells placed |

The drivers are listed in `signoff/kodyn_cells.toml` and are not built yet.
Each of them stands in `signoff/pending` with the release that brings it.

All twelve cells are drawn with klayout.db, the leaf cells by the builders in
`kodyn/leaf/`, the bits by `kodyn/bit.py` and the macro by `kodyn/macro.py`, with every rule value read from
c4m-pdk-ihpsg13g2's technology and the slice numbers from `kodyn/template.py`.
Device sizes live in `kodyn/sizes.py`, and a test holds the hand-written CDL in
`cells/` to them.

We tried c4m-flexcell 0.4.7 first, with `make flexcell-trial`. Its inv_x1 on
c4m-pdk-ihpsg13g2's own 5.31 um canvas is clean in the kit's DRC. The same cell
on a 3.78 um canvas, with the NWell edge at 1.89 um, has 7 violations (NW.d 5,
Gat.d 2), and the other rail widths and well heights we tried with
`tools/flexcell_trial.py --rail W --well H` gave 5 to 13. So
no cell of this library could be taken from it, and each is drawn directly.

- kodyn_tap: c4m-flexcell has no tie cell on our template. Ours keeps the kit's
  rail contact grid so that it meets kit cells in the rows above and below.
- kodyn_end and kodyn_fill: one site each, the narrowest width, with only the
  slice's frame (rails, NWell and pSD as the kit's cells draw them), no device
  and no tie, so each stands within the tap distance of a kodyn_tap. kodyn_end
  is CLASS CORE, for the tap file's ENDCAP_CELL_NAME, and kodyn_fill is CLASS
  CORE SPACER, as the kit's fillers are.
- kodyn_cpg: the CLKI return to its NAND3 gate is a GatPoly line over the PMOS,
  and the delay stages use 0.34 um channels, neither of which the flexcell
  canvas places at 3.78 um.
- kodyn_dyn8: the sixteen stack gates are contacted in two rows above one
  diffusion and land under the Metal2 strap tracks, and the 0.22 um keeper has
  widened source and drain. The flexcell canvas offers neither at 3.78 um.
- kodyn_sfld8: the builder of kodyn_dyn8 with the pull-up's gate named CLK, so
  the footless peer has the same stacks, sizes and tracks, and only its
  precharge differs. It is judged by its bench, `benches/sfld8.sp`, as
  kodyn_dyn8 is.
- kodyn_ifb8: the same builder with the keeper's gate on the inner node KI,
  and `kodyn/leaf/ifb8.py` adds the inverter of DYN that drives it, right of
  the keeper, two sites wider than kodyn_dyn8. The inverter is the narrowest
  that takes a contact, 0.30/0.13 um each way, so it adds little to DYN. Once
  a stack pulls DYN past its switching point the keeper turns off, which is why
  ifb8_pull_low reads almost zero.
- kodyn_out_x2 and kodyn_out_x4: the trial's own inverter fails at 3.78 um.
  Both come from one builder in `kodyn/leaf/out.py`, which sets fingers side by
  side with a source at each end. kodyn_out_x4 has twice the fingers of
  kodyn_out_x2 at the same widths, and keeps its A and Y tracks. Its two
  drains are joined by a Metal1 bar across the gap between the diffusions.
- kodyn_cpgmux8_x2: places the three leaf cells and joins PN and DYN on Metal2
  and Y on the Metal3 Y track, none of which c4m-flexcell draws.
- kodyn_cpgmux8_x4: a subclass of the cpg bit that places kodyn_out_x4 in
  place of kodyn_out_x2. Its ports, pins and wires are those of
  kodyn_cpgmux8_x2, and only the output is two sites wider.
- kodyn_sfldmux8_x2 and kodyn_ifbmux8_x2: subclasses of the cpg bit in
  `kodyn/bit.py` that place a peer and kodyn_out_x2 and join DYN to A on
  Metal2, and in the footless bit KN to Y. Their ports are those of
  kodyn_cpgmux8_x2, with CLK on the peer's pull-up. Their domino Liberty and
  Verilog views are not written yet.
- kodyn_mux8x16: `kodyn/macro.py` tiles the slices and draws the straps, the
  data and Y tracks and the Metal4 and Metal5 supply grid. Its place in the
  template is given in the Macro sections of the template note.

## Macro

```sh
python -m kodyn macro --inputs 8 --bits 16 --out build/kodyn_mux8x16
```

This draws the macro, extracts it with `signoff extract`, and writes every view
of it in one run. With `--layout-only` it writes the GDS, LEF, CDL and the
flow's files alone, with no extraction and no models. Any count from 1 to 64 bits can be built, and the cell is then
named kodyn_mux8xN. Other fan-in than 8 inputs, and other drive than the
default `--drive 2`, are refused, since wider bits and the macro of the x4 bit
are not built yet. A missing tool, kit or bit Liberty file, or an output place that is a file,
stops the command with a one-line error before anything is drawn, and nothing is
written.

| file | content |
|---|---|
| kodyn_mux8x16.gds | layout, with its outline on prBoundary's boundary purpose (189/4) as in the kit's cells |
| kodyn_mux8x16.lef | CLASS BLOCK abstract, every metal from Metal1 to Metal5 obstructed but the pins |
| kodyn_mux8x16.cdl | netlist of slices, committed as `cells/kodyn_mux8x16.cdl` |
| kodyn_mux8x16.v | flip-flops with preset and specify delays at 20 ps and 100 fF, committed as `cells/kodyn_mux8x16.v` |
| kodyn_mux8x16_typ_1p20V_25C.lib and one file for each other corner | Liberty, one file for each corner of the bit's Liberty in `lib/` |
| kodyn_mux8x16_tracks.tcl | router tracks of the slice template, for MAKE_TRACKS |
| kodyn_mux8x16_pdn.tcl | the platform's power grid with the macro's supplies joined to it, for PDN_TCL |
| kodyn_mux8x16_tapcell.tcl | the platform's row cut held 3.84 um off the macro, with an optional tap cell and end cap, for TAPCELL_TCL |

| pin | layer and edge |
|---|---|
| CLK | Metal2, bottom |
| RS[7:0] | Metal2, bottom |
| D0[15:0] to D7[15:0] | Metal3, left |
| Y[15:0] | Metal3, right |
| VDD, VSS | Metal4 stripes and Metal5 straps on every rail |

The LEF obstructs the whole of Metal1 to Metal4, and Metal5 everywhere but the
supply straps, leaving only each pin and a spacing around it open. No net of a
user's design can then be routed over the dynamic nodes or the straps. The
signal pins meet the edges, so the router reaches them on their own layer from
outside.

The macro's tables are those of the bit as it sits in a slice, from the
committed Liberty of each corner in `lib/slice/` (`--bit-lib` names another
folder that holds a `slice/` folder, `--lib-out` another folder for the Liberty
files). The Models section says how that bit is characterised. The wiring that
the macro adds to each pin is taken from the macro's own extracted netlist. The
added Y wiring moves the load index of every delay, slew and energy table, and
the added strap and track wiring goes into the pin capacitances. Each bus pin gets the worst of its bits. The extraction holds
capacitance only, so the strap resistance is left out. By hand it adds about
1.6 ps to the top bit's clock arc (31 ohm of Metal2 against 98 fF), half a
percent of the clear delay. Every bit has the same delays, so the Verilog model
declares each path for the whole bus, which Icarus (`-gspecify`) and Verilator
both read.

In CI the macro is judged by its drawn checks, by the static Liberty checks and by
the bench of the macro_function row, `benches/macro.sp`, which runs 17 cycles at
500 MHz with 100 fF on every Y and checks each bit against its own function. The
Liberty tables of the end bits are compared with runs of the extracted macro at
typ and slow, with all 16 bits switching in a running clock and 2 fF or 100 fF
on every Y, in `tests/test_macro_crosscheck.py`. Each delay and slew must lie within
2%. On the Liberty of 2b311f5 the worst was 1.4%, the Y rise slew of bit 15 at
typ with 2 fF. The same file runs the end bits at each of the macro's clock
limits at slow, with 20 ps and 300 ps clock ramps, and every clear must lie
within 5% or 2 ps of the clock arc's table.

CI does not re-simulate the macro's Liberty bit by bit. Its 272 arcs and 272
constraints a corner would take signoff several core-hours, more than the CI
budget of 75 minutes on two cores. That run is `make macro-signoff`, by hand
before a release, with `signoff/kodyn_macro.toml`, which lists the macro with its
Liberty and Verilog in place of the bench. Its report lands in
`build/signoff/kodyn`, where the CI configuration writes too. The one run so far
is recorded in [doc/macro_signoff.rst](doc/macro_signoff.rst).

## Using the macro in OpenROAD-flow-scripts

The macro drops into a design on the platform ihp-sg13g2 with the platform's own
variables and the files that the macro command wrote. The project's block and
the stock cases of `make stock-flow` set exactly these, and nothing else of
ours.

```make
export ADDITIONAL_LEFS = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16.lef
export ADDITIONAL_GDS = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16.gds
export ADDITIONAL_TYP_LIBS = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16_slow_1p08V_125C.lib
export MAKE_TRACKS = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16_tracks.tcl
export PDN_TCL = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16_pdn.tcl
export TAPCELL_TCL = $(KODYN)/build/kodyn_mux8x16/kodyn_mux8x16_tapcell.tcl
export MACRO_PLACE_HALO = 19.2 3.84
```

- The Liberty files go in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. The
  platform's synthesis does not read ADDITIONAL_LIBS, and stops at the macro as
  an unknown module.
- The track file puts Metal1 to Metal5 on 0.48 um in x and 0.42 um in y, the
  pitches of the technology LEF. The platform's own file swaps the Metal2 and
  Metal3 pitches, and most of the macro's Metal3 pins then miss a track.
- The power grid file sources the platform's `pdn.tcl` and lays a TopMetal1
  stripe of each supply over every instance of the macro, across its Metal5
  straps, wherever no stripe of the platform already crosses it. Each stripe
  runs the height of the core and meets the platform's TopMetal2 stripes. The
  file then runs check_power_grid on VDD and VSS with `-floorplanning` as soon
  as the flow's pdngen returns, which the flow itself leaves out, so a floating
  macro stops the flow at the power grid and not at the final report. At that
  step the flow's macro placer has left the standard cells heaped at one point,
  off the rows' rails, so the check judges the grid and the macros only. The
  platform's grid has a core ring, which needs about 20 um between the core and
  the die.
- The tap file cuts the rows 3.84 um from every macro, as the platform's own
  file does with no gap. MACRO_PLACE_HALO keeps other macros away but not the
  standard cells, which the router then struggles to pass at the macro's pin
  walls. With TAP_CELL_NAME set, the file also puts that tap cell in every row,
  one every 17 um, and with ENDCAP_CELL_NAME an end cap at both ends of each row.
  Both are left unset for the platform's own cells, which are tapped.
- The halo keeps two macros 38.4 um apart side by side and 7.68 um apart
  stacked. Side by side, the Y pins of one face the 128 D pins of the other,
  which all leave through the channel between them; stacked, their CLK and RS
  edges face each other. In trials of the stock cases, two macros side by side
  failed global routing at 23.04 um apart or less and needed 14 times the
  detailed router's time at 30.72 um, while the flow's placer stacked two
  macros 7.56 um apart and they routed. The platform's default of 40 um leaves
  the macro placer no place in a small core.

The macro may sit anywhere in the core at multiples of 0.48 um in x and 0.42 um
in y, in any orientation, so that its pins meet the tracks; it need not sit on a
row edge. MACRO_PLACEMENT_TCL with `place_macro` places it by hand. Left to the
flow, the macro placer puts it on that grid by itself: in the stock cases it
turned the macro by 180 degrees, put it 0.42 um above a row edge, and stacked
two macros with their CLK and RS edges facing across twice the halo.

`make stock-flow` runs three such designs, in `tests/cases/stock_flow/`, with
the flow's own scripts and nothing of ours but the macro's files: one macro
placed by the flow's macro placer, two macros placed by it, and two macros
placed side by side by hand. Each is checked after the flow for both supplies on
every cell and for wires over the macro. CI does not run it.

## Block

```sh
make block
```

This runs OpenROAD-flow-scripts from `$FLOW_HOME` on `block/config.mk`, with
its work folder in `build/block`. The block holds the macro, a bit built from
loose kodyn_cpg, kodyn_dyn8 and kodyn_out_x2, one kodyn_cpgmux8_x2, and
sg13g2_stdcell flops on the falling clock edge around them. The block takes the
macro's track, power grid and tap files as a user does, with TAP_CELL_NAME set
to kodyn_tap. After the flow, `make block` checks that every RS and D
input of a kodyn bit is launched at the falling edge, checks that no wire runs
over the macro but the macro's own nets on their pins, both in the block and in
six nets that `make over-macro-route` routes across the macro alone for a
planted fault, and reports the timing at typ and slow. The final
GDS and ODB are signoff's routed block. The design, the settings and the
results are in [doc/block.rst](doc/block.rst).

| report | content |
|---|---|
| build/block/launch.rpt | the launching edge of every RS and D pin of a kodyn bit |
| build/block/over_macro.rpt | wires over the macro in the routed block |
| build/over_macro/over_macro.rpt | wires over the macro in the six nets routed across it alone |
| build/block/timing_typ.rpt, timing_slow.rpt | worst setup and hold slacks, and those at the macro's pins |
| build/block/timing_typ.rpt.paths, timing_slow.rpt.paths | the full paths behind them |

## Models

Liberty and Verilog views of kodyn_out_x2, kodyn_cpgmux8_x2 and the peer bits come from our
own ngspice runs on the netlists that `signoff extract` writes. The macro's are
built from the bit's, as the Macro section says.

```sh
make models
```

It rebuilds the cells, draws the macro's layout, extracts kodyn_out_x2,
kodyn_cpgmux8_x2, the peer bits and kodyn_mux8x16 with `signoff extract`, runs
`python -m kodyn characterise --netlists build/extracted --out build/lib`, and
builds the macro with its models from that Liberty into the same folder.

The characteriser runs one ngspice thread per simulation in a folder of its own
under `build/char`, as many at once as there are cores (`--jobs`). Its table
grids and search step counts are fixed numbers, so a run of the same layout takes the same
simulations. `make models` then copies the result to `lib/kodyn_typ_1p20V_25C.lib`,
`lib/kodyn_slow_1p08V_125C.lib`, the two files of the bit in a slice in
`lib/slice/` and the Verilog models in `cells/`, all of which are committed and
compared with a fresh run by signoff.

The bit's clock arc is taken in steady running where the first edge differs.
At 20 ps and 100 fF the slowest stack is run from the operating point and again
after one clock cycle, 1 ns high and 1 ns low with Y held high. Where the two
differ in delay or slew by more than the sharing tolerance of 1%, every point of
the table is taken after such a cycle, and D0 and RS0 are judged the same way.
In the characterisation of commit 2b311f5, whose files are committed, the clock
arc needed steady running and the data arcs did not. A clear after a long clock
stop is therefore slower than the tables, by 6.9 ps (2.1%) at typ and 11.6 ps
(2.2%) at slow with 100 fF.

The bit as it sits in a slice has wiring on its own nets that the bit alone
lacks. The straps and tracks over a slice add 0.42 fF to DYN, 0.38 fF to PN and
under 0.07 fF to every other net, the worst bit of kodyn_mux8x16's extraction.
The characteriser puts this wiring on the bit's extracted netlist as capacitors
to VSS and runs each table with its own arcs once at 20 ps and 100 fF, in the
same running as the bit alone. A table whose delay, slew or energy moves by more
than 1% is characterised again, and so is a constraint table whose boundary
leaves the bare bit's last search bracket by more than 1%. A pin whose table is
characterised again takes its capacitance and energies from the same runs.
Every other table is that of the bit alone. The clock limits are searched on
this netlist in the same way as on the bit alone. In the run of
2b311f5 the clock arc, D0, RS0 and the constraints of both were characterised
again, and the other pins follow D0 and RS0, whose tables they share. The result
is `lib/slice/kodyn_slice_typ_1p20V_25C.lib` and its slow twin, which only the
macro command reads.

| view | content |
|---|---|
| kodyn_out_x2 | delay, slew and energy tables from A, pin capacitance, leakage of both states |
| kodyn_cpgmux8_x2, Y | `ff (IQ, IQN)` with `next_state` and `preset` both F; a rising_edge arc from CLK with fall tables only; a combinational_rise arc, positive unate, from every RS and D pin |
| kodyn_cpgmux8_x2, RS and D | setup, hold, recovery and removal to the rising CLK edge, for a falling F |
| kodyn_cpgmux8_x2, CLK | max_transition 0.3 ns, which ends its index; min_pulse_width_high and low and min_period, the shortest at which every clear keeps to its delay under a relaxed clock, at both ends of the clock ramp and load indexes, searched at slow and tried at typ (sizing note, Capture window and clock limits) |
| Verilog | the same flip-flop with specify delays, `$setuphold` and `$recrem` taken from the typical Liberty file |
| kodyn_sfldmux8_x2, kodyn_ifbmux8_x2 | domino, Y = CLK & F; a combinational_fall arc from CLK for the precharge and a combinational_rise arc, positive unate, from every RS and D pin; Verilog with the same function and specify delays |

The rising arcs are combinational_rise rather than preset arcs, since OpenSTA
does not search through preset and clear arcs by default and a rising Y would
have no arrival time. Row selects are one-hot, so the bit's `legal` setting in
`signoff/kodyn_cells.toml` excludes two selects high, and each delay is that of the
slowest stack. The peers' settings there add `precharge = "!CLK"` and exclude a
stack that is on while CLK is low, where it would fight the precharge. Their
inputs are return-to-zero, so the domino models carry no rising arc from CLK.

### Power analysis

The bit's clock energy and leakage are given per state with `when`, as the
kit's cells give them, and the macro carries each bit's groups on that bit's
own pins, so that a power tool adds up sixteen bits each in its own state. The
Y energies of the macro sit in each pin of the Y bus rather than in the bus,
since OpenSTA gives the bits of a bus none of the internal power written at the
bus. The macro's rise energies include the charge of its own Y wiring. The CLK
strap's own charge is in the macro's CLK pin capacitance, which a tool counts
as switching power of the clock net.

Y's activity must come from a VCD of the design or be set on the Y pins with
`set_power_activity`. With only the inputs' activities set, OpenSTA propagates
Y's activity through the flip-flop model, and with data that sets and clears Y
in every cycle it reports 11.81 uW for the bit at 200 MHz, against 42.60 uW
with Y's activity set and 42.21 uW from the bit's supply in ngspice.
`tests/test_report_power.py` holds report_power within 10% of ngspice for the
bit and the macro at four patterns, and the power that Y's toggles add to each
bit of the macro within 10% of what they add to the bit in a slice. The figures
are in [doc/results.rst](doc/results.rst). OpenSTA also takes the inputs of a `when`
condition as independent: with every input at a duty of 0.5, F is high with a
probability of 1 - 0.75^8 = 0.90, where one-hot selects give at most 0.5, so
the selects' activities should be set too.

## Measurement

The study compares the cpg bit with its peers and with the kit's static mux,
all on extracted netlists, which `make extract` writes first.

```sh
make extract
python -m kodyn measure --variant cpg,sfld,ifb,kit --freq 100e6,200e6,500e6 --cload 100f --temp 27,110 --corner typ
```

It prints one row per variant, frequency and temperature, and writes the same
rows to `build/measure/measure.csv` (`--out`), whose first two lines give the
command and the git commit. Each run has its own folder under
`build/measure/runs`, and `--jobs` sets how many run at once, one ngspice
thread each. The netlists are read from `build/extracted` (`--netlists`), where
`make extract` writes the four bits, sg13g2_buf_2, sg13g2_mux4_1 and
sg13g2_mux2_1.

| variant | cells | data | Y |
|---|---|---|---|
| cpg | kodyn_cpgmux8_x2 | switches at the falling clock edge | F of the data launched at the previous falling edge |
| cpg_x4 | kodyn_cpgmux8_x4 | as cpg | as cpg |
| sfld, ifb | kodyn_sfldmux8_x2, kodyn_ifbmux8_x2 | rises with the rising edge, falls with the falling edge | CLK & F |
| kit | two sg13g2_mux4_1 and one sg13g2_mux2_1, selects S0 to S2 low | switches at the falling clock edge | D0 |

Every input, the clock included, is driven by an extracted sg13g2_buf_2. D0
runs at a quarter of the clock rate with RS0 high and every other input low.
Ten cycles settle and the next eight are measured. Power is that of the cell's
own supply plus its clock pin's share, which is the clock driver's power less
that of a second, unloaded clock driver in the same run. The kit's mux has no
clock pin and gets no share. The CSV gives the cell's own supply, the share, the
clock driver's whole power and the data drivers' power apart. A load needs its
unit (`100f` or `100fF`), and a temperature lies within -40 C to 125 C, the
range of the kit's models; a bad value is refused in one line before anything
is written.
Each delay runs from the 50% point of the clock edge that launched the cause of
the output edge, at the cell's CLK pin, to the 50% point of Y, and the worst of
the eight cycles is given. Noise immunity is the lower of two input levels
where |dY/dVin| first exceeds 1 under a slow ramp, one on D0 with RS0 high and
one on all eight RS with every D high. The kit's mux ramps D0 in the first case
and its three selects, with D0 low and the other data high, in the second.
The keeper holds DYN high through the ramp, with CLK held high for sfld and
ifb and held low for cpg after one pulse has cleared Y.

Y is checked before every falling edge of the measured cycles, and for sfld and
ifb also before every rising edge, where it must be low. A row with a wrong
sample or a missing output edge is an error and prints no figures, and the
command then exits with an error. The results are in
[doc/results.rst](doc/results.rst).

## Layout of the repository

| path | content |
|---|---|
| kodyn/ | the Python package: technology rules, slice template, sizes, leaf and bit builders, macro tiler, LEF, Liberty and Verilog writers, characteriser, measurement, command line |
| kodyn/characterise/ | the characteriser: shared decks, edges, energies and table grids in `common.py`, the cpg bits as flip-flops in `flipflop.py`, the domino peers in `domino.py` and the output inverters in `combinational.py` |
| cells/ | hand-written CDL of every cell (generated for the macro), Verilog of the cells with logic (generated for the characterised cells and the macro) |
| lef/, lib/ | committed LEF and Liberty views, compared with rebuilt ones by signoff (the macro's LEF is built in CI and not committed) |
| benches/ | ngspice decks for the specification rows |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, with inputs we wrote in tests/cases/ and the planted faults in tests/faults/ |
| block/ | the routed block: Verilog, constraints, flow configuration, and our track, tap, power grid and check scripts |
| doc/ | slice template, sizing note, the block's note, the study's results and the design review table |
| tools/ | the stage runner of `make check`, the sizing figures of the bit, the writer of the peer bits' logic vectors and the c4m-flexcell trial |
