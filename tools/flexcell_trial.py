import sys, argparse
from pdkmaster.design import library as _lbry
from pdkmaster.io.klayout import export2db
from c4m.flexcell import factory as _fab
from c4m.pdk.ihpsg13g2 import tech, cktfab, layoutfab, gds_layers, textgds_layers
from c4m.pdk.ihpsg13g2 import stdcell as _sc

ap = argparse.ArgumentParser()
ap.add_argument("--height", type=float, default=5.31)
ap.add_argument("--well", type=float, default=2.66)
ap.add_argument("--rail", type=float, default=1.12)
ap.add_argument("--grid", type=float, default=0.80)
ap.add_argument("--nw", type=float, default=0.78)
ap.add_argument("--pw", type=float, default=0.78)
ap.add_argument("--m1space", type=float, default=None)
ap.add_argument("--out", required=True)
a = ap.parse_args()

canvas = _fab.StdCellCanvas(
    tech=tech,
    nmos=_sc._nmos, nmos_min_w=a.nw, pmos=_sc._pmos, pmos_min_w=a.pw,
    cell_height=a.height, cell_horplacement_grid=a.grid,
    m1_vssrail_width=a.rail, m1_vddrail_width=a.rail,
    well_edge_height=a.well, min_m1_space=a.m1space,
)
lib = _lbry.RoutingGaugeLibrary(name="Trial", tech=tech, routinggauge=canvas.routinggauge)
fab = _fab.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
cell = fab.inv(drive=1)
bb = cell.layout.boundary
print("cell", cell.name, "boundary", bb)
ly = export2db(cell, gds_layers=gds_layers, textgds_layers=textgds_layers, add_pin_label=True)
ly.write(a.out)
print("wrote", a.out)
