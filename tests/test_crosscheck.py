import csv

import pytest

from conftest import RELAXED_NS, ROOT, LibertyError, PatternRun, clock_pattern, constraint_window, \
    extracted as netlist, liberty_attribute, liberty_constraint, liberty_value, limit_faults, limit_phases, run_deck

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYP = ROOT / "lib" / "kodyn_typ_1p20V_25C.lib"


def test_inverter_delay_against_a_meas_deck(tmp_path):
    measured = run_deck(tmp_path, CASES / "out_x2_delay.sp", {"NETLIST": netlist("kodyn_out_x2")})
    text = TYP.read_text()
    rise = liberty_value(text, "kodyn_out_x2", "Y", "A", "cell_rise", 0.06, 0.03)
    fall = liberty_value(text, "kodyn_out_x2", "Y", "A", "cell_fall", 0.06, 0.03)
    assert abs(rise - fall) > 0.06 * max(rise, fall), "rise and fall too close to tell a swapped edge"
    assert measured["rise_delay"] * 1e9 == pytest.approx(rise, rel=0.03)
    assert measured["fall_delay"] * 1e9 == pytest.approx(fall, rel=0.03)


def test_table_reader_refuses_an_off_grid_point_and_a_missing_arc():
    text = TYP.read_text()
    with pytest.raises(LibertyError):
        liberty_value(text, "kodyn_out_x2", "Y", "A", "cell_rise", 0.07, 0.03)
    with pytest.raises(LibertyError):
        liberty_value(text, "kodyn_out_x2", "Y", "B", "cell_rise", 0.06, 0.03)
    with pytest.raises(LibertyError):
        liberty_value("library (x) { cell (kodyn_out_x2) { pin (Y) {", "kodyn_out_x2", "Y", "A", "cell_rise", 0.06, 0.03)
    with pytest.raises(LibertyError):
        liberty_constraint(text, "kodyn_out_x2", "A", "hold_rising")
    with pytest.raises(LibertyError):
        liberty_attribute(text, "kodyn_out_x2", "A", "min_period")


SLOW = ROOT / "lib" / "kodyn_slow_1p08V_125C.lib"
BIT = "kodyn_cpgmux8_x2"


def test_table_reader_takes_the_named_arc_after_a_bus_of_selects():
    from kodyn import libread
    path = ROOT / "lib" / "kodyn_mux8x16_typ_1p20V_25C.lib"
    output = libread.read(path).one("cell", "kodyn_mux8x16").one("bus", "Y")
    tables = {timing.simple["related_pin"].strip('"'): timing.one("cell_rise").table()
              for timing in output.find("timing") if timing.simple["related_pin"].strip('"') != "CLK"}
    data, selects = tables["D0"], tables[" ".join(f"RS[{k}]" for k in range(8))]
    assert data.at(0.02, 0.002) != selects.at(0.02, 0.002)
    assert liberty_value(path.read_text(), "kodyn_mux8x16", "Y", "D0", "cell_rise", 0.02, 0.002, kind="bus") == \
        pytest.approx(data.at(0.02, 0.002))


def hold_run(tmp_path, name, offset_ns):
    return run_deck(tmp_path / name, CASES / "bit_hold.sp", {"NETLIST": netlist(BIT), "OFFSET": f"{offset_ns}n"})


def test_d0_hold_is_met_and_tight(tmp_path):
    hold = liberty_constraint(TYP.read_text(), BIT, "D0", "hold_rising")
    assert hold_run(tmp_path, "at", hold)["lowest"] >= 0.9 * 1.2
    assert hold_run(tmp_path, "short", 0.9 * hold)["lowest"] < 0.9 * 1.2


def test_d0_setup_is_met_and_tight(tmp_path):
    setup = liberty_constraint(TYP.read_text(), BIT, "D0", "setup_rising")
    assert setup < 0, "a falling F is captured after the edge, so setup is negative"
    nominal = hold_run(tmp_path, "early", -1.0)["clear_delay"]
    assert hold_run(tmp_path, "at", -setup)["clear_delay"] <= 1.05 * nominal
    assert hold_run(tmp_path, "short", -setup + 0.3 * abs(setup))["clear_delay"] > 1.05 * nominal


# CLOCK LIMITS
CORNERS = {"typ": ("tt", 25, 1.2, TYP), "slow": ("ss", 125, 1.08, SLOW)}
LIMIT_RAMPS_NS = (0.02, 0.3)
LIMIT_LOADS_PF = (0.002, 0.15)


def clock_run(tmp_path, cell, corner, high, low, ramp_ns, load_pf):
    process, temperature, supply, _ = CORNERS[corner]
    replacements = {"NETLIST": netlist(cell), "PROCESS": process, "TEMPERATURE": temperature, "SUPPLY": supply,
                    "CELL": cell, "LOAD": f"{load_pf * 1000:g}f"}
    return clock_pattern(tmp_path, CASES / "bit_clock.sp", replacements, supply, high, low, ramp_ns, {"": "Y"})


def bit_limit_faults(tmp_path, cell, attribute, corner, value, ramp_ns, load_pf):
    library = CORNERS[corner][3].read_text()
    table = liberty_value(library, cell, "Y", "CLK", "cell_fall", ramp_ns, load_pf)
    run = clock_run(tmp_path, cell, corner, *limit_phases(attribute, value), ramp_ns, load_pf)
    return limit_faults(run, "", table, *constraint_window(library, cell, "D0"))


def test_relaxed_clock_keeps_the_clock_arc(tmp_path):
    faults = bit_limit_faults(tmp_path, BIT, "min_period", "slow", 2 * RELAXED_NS, 0.3, 0.15)
    assert not faults, faults


def test_missing_clear_and_data_in_hold_are_faults():
    run = PatternRun([1.0, 3.0], [1.2, 4.0], {"": []}, {"": {1: None}})
    faults = limit_faults(run, "", 0.3, 0.25, 0.0)
    assert faults == ["data change 0 inside setup or hold", "clear 1 missing"]


@pytest.mark.parametrize("delay, kept", [(0.3149, True), (0.2851, True), (0.3151, False), (0.2849, False),
                                         (0.0419, True), (0.0381, True), (0.0421, False), (0.0379, False)])
def test_clear_just_inside_and_past_the_arc_tolerance(delay, kept):
    table = 0.3 if delay > 0.1 else 0.04
    run = PatternRun([1.0, 3.0], [2.0, 4.0], {"": []}, {"": {1: delay}})
    assert (limit_faults(run, "", table, 0.5, 0.0) == []) == kept


def constraint_library(hold_rows, setup_rows):
    def table(kind, rows):
        values = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
        return (f'timing () {{ related_pin : "CLK"; timing_type : {kind}; fall_constraint (c) {{ '
                f'index_1 ("0.02, 0.3"); index_2 ("0.02, 0.3"); values ({values}); }} }}')
    return (f"library (x) {{ cell (b) {{ pin (D0) {{ direction : input; {table('hold_rising', hold_rows)} "
            f"{table('setup_rising', setup_rows)} }} }} }}")


@pytest.mark.parametrize("hold_rows, setup_rows", [([[0.38, 0.41], [0.47, 0.45]], [[-0.14, -0.2], [-0.22, -0.1]]),
                                                   ([[0.47, 0.45], [0.38, 0.41]], [[-0.1, -0.22], [-0.2, -0.14]])])
def test_constraint_window_takes_the_latest_entries_in_either_place(hold_rows, setup_rows):
    assert constraint_window(constraint_library(hold_rows, setup_rows), "b", "D0") == (0.47, -0.1)


def test_constraint_window_of_a_pin_without_setup_or_a_garbled_table_fails():
    with pytest.raises(LibertyError):
        constraint_window(SLOW.read_text(), "kodyn_out_x2", "A")
    with pytest.raises(LibertyError):
        constraint_window(constraint_library([[0.38, "x"]], [[-0.1, -0.2]]), "b", "D0")


CLOCK_LIMITS = [(cell, attribute) for cell in (BIT, "kodyn_cpgmux8_x4")
                for attribute in ("min_pulse_width_high", "min_pulse_width_low", "min_period")]


@pytest.mark.parametrize("load_pf", LIMIT_LOADS_PF)
@pytest.mark.parametrize("ramp_ns", LIMIT_RAMPS_NS)
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell, attribute", CLOCK_LIMITS)
def test_clock_limit_keeps_every_clear_on_the_clock_arc(tmp_path, cell, attribute, corner, ramp_ns, load_pf):
    value = liberty_attribute(CORNERS[corner][3].read_text(), cell, "CLK", attribute)
    faults = bit_limit_faults(tmp_path, cell, attribute, corner, value, ramp_ns, load_pf)
    assert not faults, f"{attribute} {value * 1000:.1f} ps: " + ", ".join(faults)


# The runs stop at the first fault, the slowest ramp and the largest load first.
@pytest.mark.parametrize("cell, attribute", CLOCK_LIMITS)
def test_clock_limit_is_tight(tmp_path, cell, attribute):
    value = 0.7 * liberty_attribute(SLOW.read_text(), cell, "CLK", attribute)
    points = [(ramp_ns, load_pf) for ramp_ns in reversed(LIMIT_RAMPS_NS) for load_pf in reversed(LIMIT_LOADS_PF)]
    disturbed = any(bit_limit_faults(tmp_path / f"{ramp_ns}_{load_pf}", cell, attribute, "slow", value, ramp_ns, load_pf)
                    for ramp_ns, load_pf in points)
    assert disturbed, f"{attribute} 30% short, {value * 1000:.1f} ps, still keeps every clear on the clock arc"


def test_bit_output_energies_against_a_second_deck(tmp_path):
    measured = run_deck(tmp_path, CASES / "bit_energy.sp", {"NETLIST": netlist(BIT)})
    text = TYP.read_text()
    from conftest import liberty_power
    clear = liberty_power(text, BIT, "Y", "CLK", "fall_power", 0.02, 0.1)
    rise = liberty_power(text, BIT, "Y", "D0", "rise_power", 0.02, 0.1)
    load_energy = 0.1e-12 * 1.2 ** 2
    assert -measured["clear_charge"] * 1.2 / 1e-12 == pytest.approx(clear, rel=0.05)
    assert (-measured["rise_charge"] * 1.2 - load_energy) / 1e-12 == pytest.approx(rise, rel=0.05)


# MEASUREMENT
# One study at typ and 500 MHz, cpg and kit at two loads, shared by the cross-checks below.
MEASURE_FREQ = 500e6
MEASURE_LOADS = (100e-15, 200e-15)
# D0 runs two cycles high and two low, so Y rises twice in the eight measured cycles.
OUTPUT_ACTIVITY = 2 / 8
# The cpg bit's pulse ends only when Y falls, so part of its internal power grows with the load
# and its slope runs about 3% above C V^2 f. The kit's mux meets it within 0.1%.
POWER_TOLERANCE = 0.05
DELAY_TOLERANCE = 0.01
NOISE_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    from kodyn import measure, ngspice
    for cell in ("kodyn_cpgmux8_x2", "sg13g2_buf_2", "sg13g2_mux4_1", "sg13g2_mux2_1"):
        netlist(cell)
    runs = tmp_path_factory.mktemp("measure") / "runs"
    rows = measure.study([measure.VARIANTS["cpg"], measure.VARIANTS["kit"]], [ngspice.corners()["typ"]], [],
                         [MEASURE_FREQ], list(MEASURE_LOADS), EXTRACTED, runs, 2, lambda text: None)
    for row in rows:
        assert row.error is None, f"{row.variant.name} at {row.load * 1e15:g} fF: {row.error}"
    return {(row.variant.name, row.load): row.figures for row in rows}, runs


@pytest.mark.parametrize("name", ["cpg", "kit"])
def test_measured_power_against_c_v2_f(study, name):
    figures, _ = study
    low, high = (figures[(name, load)]["power"] for load in MEASURE_LOADS)
    slope = (high - low) / (MEASURE_LOADS[1] - MEASURE_LOADS[0])
    assert slope == pytest.approx(1.2 ** 2 * MEASURE_FREQ * OUTPUT_ACTIVITY, rel=POWER_TOLERANCE)


# The clock driver's own short-circuit current grows a little with its load, so
# the share runs a few percent above C V^2 f of the CLK pin.
CLOCK_SHARE_TOLERANCE = 0.2


def test_clock_share_against_c_v2_f_of_the_clock_pin(study):
    figures, _ = study
    text = (ROOT / "lib" / "kodyn_typ_1p20V_25C.lib").read_text()
    capacitance = liberty_attribute(text, BIT, "CLK", "capacitance") * 1e-12
    expected = capacitance * 1.2 ** 2 * MEASURE_FREQ
    for load in MEASURE_LOADS:
        share = figures[("cpg", load)]["clock_share"]
        assert share == pytest.approx(expected, rel=CLOCK_SHARE_TOLERANCE), load
        assert figures[("cpg", load)]["power"] == pytest.approx(figures[("cpg", load)]["supply_power"] + share)
        assert figures[("kit", load)]["power"] == figures[("kit", load)]["supply_power"]


def test_measured_delays_against_a_meas_deck(study, tmp_path):
    figures, _ = study
    measured = run_deck(tmp_path, CASES / "cpg_delay.sp",
                        {"NETLIST": netlist(BIT), "DRIVER": netlist("sg13g2_buf_2")})
    rise, fall = figures[("cpg", MEASURE_LOADS[0])]["rise"], figures[("cpg", MEASURE_LOADS[0])]["fall"]
    assert abs(rise - fall) > 3 * DELAY_TOLERANCE * max(rise, fall), "rise and fall too close to tell a swapped edge"
    assert rise == pytest.approx(measured["rise_delay"], rel=DELAY_TOLERANCE)
    assert fall == pytest.approx(measured["fall_delay"], rel=DELAY_TOLERANCE)


NOISE_REFERENCES = {"data": ("HIGH", "SWEEP", "0", "0"), "select": ("SWEEP", "HIGH", "SWEEP", "HIGH")}


def test_measured_noise_immunity_against_a_dc_sweep(study, tmp_path):
    figures, _ = study
    levels = {}
    for case, references in NOISE_REFERENCES.items():
        keys = ("RS0_REF", "D0_REF", "RS_REST_REF", "D_REST_REF")
        measured = run_deck(tmp_path / case, CASES / "cpg_noise.sp", {"NETLIST": netlist(BIT), **dict(zip(keys, references))})
        levels[case] = measured["unity_level"]
    assert abs(levels["data"] - levels["select"]) > 3 * NOISE_TOLERANCE, "cases too close to tell a swapped case"
    for case, level in levels.items():
        assert figures[("cpg", MEASURE_LOADS[0])][f"noise_{case}"] == pytest.approx(level, abs=NOISE_TOLERANCE), case
    assert figures[("cpg", MEASURE_LOADS[0])]["noise"] == pytest.approx(min(levels.values()), abs=NOISE_TOLERANCE)


def test_planted_wrong_sample_makes_the_row_an_error(study, tmp_path, monkeypatch, capsys):
    """The study's own waves are replayed with Y turned over around one sample of the measured cycles."""
    import numpy

    from kodyn import cli, measure, ngspice
    from kodyn.waveform import Trace

    _, runs = study
    out = tmp_path / "out"
    plan = measure.Plan(measure.VARIANTS["cpg"], 1 / MEASURE_FREQ)
    planted = plan.samples()[2][0]

    def replay(simulator, job):
        folder = runs / simulator.folder.relative_to(out / "runs") / job.name
        waves = ngspice.read_wrdata(folder / "wave.txt", job.probes)
        if job.name.endswith("MHz_100fF"):
            output = waves["v(y)"]
            near = numpy.abs(output.time - planted) < 100e-12
            waves["v(y)"] = Trace(output.time, numpy.where(near, 1.2 - output.value, output.value), "v(y)")
        return waves

    monkeypatch.setattr(ngspice.Simulator, "run", replay)
    code = cli.main(["measure", "--variant", "cpg", "--freq", "500e6", "--cload", "100f", "--corner", "typ",
                     "--netlists", str(EXTRACTED), "--out", str(out), "--jobs", "1"])
    printed = capsys.readouterr()
    assert code == 1
    row = printed.out.splitlines()[1]
    assert "error: 1 wrong samples of 8" in row
    assert "kodyn: 1 of 1 rows failed" in printed.err
    lines = (out / "measure.csv").read_text().splitlines()
    assert lines[0].startswith("# command: python -m kodyn measure --variant cpg")
    assert lines[1].startswith("# commit: ")
    values = next(csv.DictReader(lines[2:]))
    assert values["power_uW"] == "" and values["error"].startswith("1 wrong samples")


# BENCHES THAT SIGNOFF RUNS
# A bench deck with the header that signoff would give it: models, temperature,
# supply and the extracted netlist.

def bench_at_typ(tmp_path, name):
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    header = f"bench {name} at typ\n.lib MODELS mos_tt\n.temp 25\n.param vdd=1.2\n.include NETLIST\n"
    (tmp_path / f"{name}.sp").write_text(header + body)
    return run_deck(tmp_path / "run", tmp_path / f"{name}.sp", {"NETLIST": netlist(BIT)})


# The study drives every input through a kit buffer and the bench from ideal
# sources. At typ, on the build of commit 2b311f5, both gave 16.97 uW.
BIT_POWER_TOLERANCE = 0.03


def test_bit_power_bench_against_the_study(tmp_path):
    from kodyn import measure, ngspice
    measured = bench_at_typ(tmp_path, "power")
    assert measured["y_high"] > 0.9 * 1.2 and measured["y_low"] < 0.1 * 1.2
    variant, period = measure.VARIANTS["cpg"], 1 / 200e6
    simulator = ngspice.Simulator(ngspice.corners()["typ"], [netlist(BIT), netlist("sg13g2_buf_2")], tmp_path / "study", 1)
    plan = measure.Plan(variant, period)
    waves = simulator.run(measure.study_job("study", variant, period, 100e-15, 1.2))
    figures = measure.study_row(waves, plan, 1.2)
    assert figures["clock_share"] > 0.05 * figures["supply_power"], "share too small to tell it from the supply"
    assert measured["bit_uw"] * 1e-6 == pytest.approx(figures["power"] - figures["clock_share"], rel=BIT_POWER_TOLERANCE)


# PEER BITS
# signoff's arcs leave the peers' precharge arc and every Y energy unsimulated,
# since no input sequence that their rules allow shows them alone. At 10 fF the
# precharge arc is 25% slower than the rise, so a swapped edge shows.
PEERS = ("kodyn_sfldmux8_x2", "kodyn_ifbmux8_x2")
PEER_TOLERANCE = 0.05


@pytest.mark.parametrize("cell", PEERS)
def test_peer_precharge_arc_and_energies_against_a_second_deck(tmp_path, cell):
    from conftest import liberty_power
    measured = run_deck(tmp_path, CASES / "peer_precharge.sp", {"NETLIST": netlist(cell), "CELL": cell})
    text = TYP.read_text()
    fall = liberty_value(text, cell, "Y", "CLK", "cell_fall", 0.02, 0.01)
    rise = liberty_value(text, cell, "Y", "D0", "cell_rise", 0.02, 0.01)
    assert abs(rise - fall) > 3 * PEER_TOLERANCE * max(rise, fall), "rise and fall too close to tell a swapped edge"
    assert measured["fall_delay"] * 1e9 == pytest.approx(fall, rel=PEER_TOLERANCE)
    assert measured["rise_delay"] * 1e9 == pytest.approx(rise, rel=PEER_TOLERANCE)
    precharge = liberty_power(text, cell, "Y", "CLK", "fall_power", 0.02, 0.01)
    evaluate = liberty_power(text, cell, "Y", "D0", "rise_power", 0.02, 0.01)
    load_energy = 0.01e-12 * 1.2 ** 2
    assert -measured["fall_charge"] * 1.2 / 1e-12 == pytest.approx(precharge, rel=PEER_TOLERANCE)
    assert (-measured["rise_charge"] * 1.2 - load_energy) / 1e-12 == pytest.approx(evaluate, rel=PEER_TOLERANCE)
