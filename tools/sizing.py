import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kodyn import characterise as char
from kodyn import ngspice
from kodyn.ngspice import Job
from kodyn.stimulus import Source

NS = 1e-9
LOAD = 100e-15


def bit_deck(vdd, sources, levels, load):
    return char._deck(char.BIT, char.BIT_PORTS, vdd, sources, load, char._bit_levels(**levels))


def contention_job(simulator):
    """Stack 0 on under a high Y while the clock rises, so the pulse fights the stack."""
    vdd = simulator.corner.vdd
    clock = Source("CLK", vdd).edge(0.5 * NS, char.SLEWS[0])
    body = bit_deck(vdd, [clock], {"RS0": 1, "D0": 1}, LOAD)
    return Job("sizing/contention", body, 2.5 * NS, ("v(clk)", "v(y)", "v(xdut.dyn)", "v(xdut.pn)"))


def precharge_job(simulator):
    """D0 falls under a high Y with RS0 high, and the next rising edge clears Y."""
    vdd = simulator.corner.vdd
    data = Source("D0", vdd, 1).edge(0.2 * NS, char.SLEWS[0])
    clock = Source("CLK", vdd).edge(0.5 * NS, char.SLEWS[0]).edge(1.5 * NS, char.SLEWS[0])
    body = bit_deck(vdd, [data, clock], {"RS0": 1}, LOAD)
    return Job("sizing/precharge", body, 3.0 * NS, ("v(clk)", "v(y)", "v(xdut.dyn)", "v(xdut.pn)"))


def switching_job(simulator):
    """Slow ramp on DYN through kodyn_out_x2, for the inverter's switching point."""
    vdd = simulator.corner.vdd
    body = f"vvdd VDD 0 {vdd:g}\nva A 0 pwl(0 0 10n {vdd:g})\nxdut A Y VDD 0 kodyn_out_x2"
    return Job("sizing/switching", body, 10 * NS, ("v(a)", "v(y)"), step=10e-12)


def keeper_job(simulator, keeper):
    """Current into DYN held at vdd/2, from the keeper alone or from one stack alone."""
    vdd = simulator.corner.vdd
    gates = {f"RS{k}": 0 for k in range(8)} | {f"D{k}": 0 for k in range(8)}
    if not keeper:
        gates.update(RS0=1, D0=1)
    ports = " ".join(f"{name}" for name in list(gates))
    lines = [f"vvdd VDD 0 {vdd:g}", f"vdyn DYN 0 {vdd / 2:g}", f"vpn PN 0 {vdd:g}", f"vkn KN 0 {0 if keeper else vdd:g}"]
    lines += [f"v{name.lower()} {name} 0 {level * vdd:g}" for name, level in gates.items()]
    lines.append(f"xdut {ports} PN KN DYN VDD 0 kodyn_dyn8")
    return Job(f"sizing/{'keeper' if keeper else 'stack'}", "\n".join(lines), None, ("i(vdyn)",))


def measure(corner, netlists, runs):
    simulator = ngspice.Simulator(corner, netlists, runs)
    vdd = corner.vdd
    fight, clear, inverter, keeper, stack = simulator.run_all(
        [contention_job(simulator), precharge_job(simulator), switching_job(simulator),
         keeper_job(simulator, True), keeper_job(simulator, False)])
    edge = 0.5 * NS
    switching = inverter["v(a)"].at(inverter["v(y)"].cross(vdd / 2, "fall"))
    pulse_start = clear["v(xdut.pn)"].cross(vdd / 2, "fall", edge)
    pulse_end = clear["v(xdut.pn)"].cross(vdd / 2, "rise", pulse_start)
    passes = clear["v(xdut.dyn)"].cross(switching, "rise", edge)
    return {
        "contention DYN peak": fight["v(xdut.dyn)"].maximum(edge, 2.5 * NS) / vdd,
        "contention Y dip": 1 - fight["v(y)"].minimum(edge, 2.5 * NS) / vdd,
        "inverter switching point": switching / vdd,
        "pulse width, bit, ps": (pulse_end - pulse_start) / 1e-12,
        "DYN passes switching point before pulse end, ps": (pulse_end - passes) / 1e-12,
        "DYN at pulse end": clear["v(xdut.dyn)"].at(pulse_end) / vdd,
        "DYN at next falling edge": clear["v(xdut.dyn)"].at(1.5 * NS) / vdd,
        "clear delay CLK to Y, ps": (clear["v(y)"].cross(vdd / 2, "fall", edge) - edge) / 1e-12,
        "keeper current / stack current": abs(keeper["i(vdyn)"] / stack["i(vdyn)"]),
    }


def main():
    parser = argparse.ArgumentParser(description="Sizing figures of the cpg bit on extracted netlists, 100 fF on Y")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--runs", default="build/sizing")
    args = parser.parse_args()
    folder = pathlib.Path(args.netlists)
    netlists = [folder / f"{cell}.spice" for cell in (char.BIT, "kodyn_dyn8", char.INVERTER)]
    corners = ngspice.corners()
    names = args.corner.split(",")
    results = {name: measure(corners[name], netlists, pathlib.Path(args.runs) / name) for name in names}
    print("| figure | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for key in results[names[0]]:
        print(f"| {key} | " + " | ".join(f"{results[name][key]:.3g}" for name in names) + " |")


if __name__ == "__main__":
    main()
