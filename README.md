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
is published in [doc/template.rst](doc/template.rst).

## Cells

| cell | function | size (um) | drawn by |
|---|---|---|---|
| kodyn_tap | ntap1 and ptap1 under the rails | 0.96 x 3.78 | klayout.db |
| kodyn_cpg | three-stage delay chain and static NAND3, PN = !(CLK & CLKI & FB) | 5.76 x 3.78 | klayout.db |
| kodyn_dyn8 | eight RS/D stacks on DYN, pull-up MP_PU and keeper MP_K | 9.12 x 3.78 | klayout.db |
| kodyn_out_x2 | output inverter, two fingers each way | 1.92 x 3.78 | klayout.db |

The bit cells, the peers, the drivers, the row ends and the 16-bit macro are
listed in `signoff/kodyn.toml` and are not built yet. Each of them stands in
`signoff/pending` with the release that brings it.

All four cells are drawn with klayout.db by the builders in `kodyn/leaf/`, with
every rule value read from c4m-pdk-ihpsg13g2's technology and the slice numbers
from `kodyn/template.py`. Device sizes live in `kodyn/sizes.py`, and a test holds
the hand-written CDL in `cells/` to them.

We tried c4m-flexcell 0.4.7 first, with `make flexcell-trial`. Its inv_x1 on
c4m-pdk-ihpsg13g2's own 5.31 um canvas is clean in the kit's DRC. The same cell
on a 3.78 um canvas, with the NWell edge at 1.89 um, has 7 violations (NW.d 5,
Gat.d 2), and the other rail widths and well heights we tried with
`tools/flexcell_trial.py --rail W --well H` gave 5 to 13. So
no cell of this library could be taken from it, and each is drawn directly.

- kodyn_tap: c4m-flexcell has no tie cell on our template. Ours keeps the kit's
  rail contact grid so that it meets kit cells in the rows above and below.
- kodyn_cpg: the CLKI return to its NAND3 gate is a GatPoly line over the PMOS,
  and the delay stages use 0.35 um channels, neither of which the flexcell
  canvas places at 3.78 um.
- kodyn_dyn8: the sixteen stack gates are contacted in two rows above one
  diffusion and land under the Metal2 strap tracks, and the 0.22 um keeper has
  widened source and drain. The flexcell canvas offers neither at 3.78 um.
- kodyn_out_x2: the trial's own inverter fails at 3.78 um.

## Set-up

The project needs Python 3.11 with the packages of `pyproject.toml`
(`python3.11 -m venv .venv && .venv/bin/pip install -e ".[test]"`), the kit's
ihp-sg13g2 under `PDK_ROOT`, and the `signoff` command on PATH. `signoff` is the
project's sign-off tool. It runs the kit's DRC, Magic and ngspice itself, and the
last line of its report is the verdict. Only SIGNOFF PASS is signed off.

```sh
python -m kodyn leaf --all --out build/leaf
make check
```

The first command writes the GDS, LEF, CDL and Verilog of every built cell.
`python -m kodyn leaf --cell dyn8 --out DIR` writes one cell. The second is the
test command that CI runs. It rebuilds every cell from source, runs
`signoff run signoff/kodyn.toml` whole, runs pytest, prints `signoff/pending`
and prints the minutes of each stage. It fails when signoff or pytest fails.
While the pending list holds rows, signoff ends with SIGNOFF OPEN, which is not
a sign-off.

## Layout of the repository

| path | content |
|---|---|
| kodyn/ | the Python package: technology rules, slice template, sizes, leaf builders, LEF writer, command line |
| cells/ | hand-written CDL of every cell, Verilog of the cells with logic |
| lef/ | committed LEF views, compared with rebuilt ones by signoff |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, with the planted faults in tests/faults/ |
| doc/ | slice template and the design review table |
| tools/ | the stage runner of `make check` and the c4m-flexcell trial |
