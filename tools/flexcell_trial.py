import argparse
import pathlib

from c4m.flexcell import factory
from c4m.pdk.ihpsg13g2 import cktfab, gds_layers, layoutfab, stdcell, tech, textgds_layers
from pdkmaster.design import library
from pdkmaster.io.klayout import export2db

parser = argparse.ArgumentParser(description="c4m-flexcell's inv_x1 on a chosen canvas, for the kit's DRC")
parser.add_argument("--height", type=float, default=3.78)
parser.add_argument("--well", type=float, default=1.89, help="NWell edge height in um")
parser.add_argument("--rail", type=float, default=1.12, help="rail width in um")
parser.add_argument("--out", required=True)
args = parser.parse_args()

# CANVAS
# Grid and minimum widths are those of c4m-pdk-ihpsg13g2's own canvas; the
# height, the NWell edge and the rail width are the trial's.
canvas = factory.StdCellCanvas(
    tech=tech, nmos=stdcell._nmos, nmos_min_w=0.78, pmos=stdcell._pmos, pmos_min_w=0.78,
    cell_height=args.height, cell_horplacement_grid=0.80,
    m1_vssrail_width=args.rail, m1_vddrail_width=args.rail, well_edge_height=args.well)

# CELL
lib = library.RoutingGaugeLibrary(name="FlexcellTrial", tech=tech, routinggauge=canvas.routinggauge)
cell = factory.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas).inv(drive=1)
out = pathlib.Path(args.out)
out.mkdir(parents=True, exist_ok=True)
export2db(cell, gds_layers=gds_layers, textgds_layers=textgds_layers, add_pin_label=True).write(str(out / "inv_x1.gds"))
print(out / "inv_x1.gds")
