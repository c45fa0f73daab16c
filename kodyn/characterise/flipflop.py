import concurrent.futures
import dataclasses
import math
import threading

from kodyn.characterise.common import (BIT_PORTS, CLOCK_MAX_TRANSITION, DATA, LOADS, NS, PF, SELECTS, SHARE_POINT,
                                       SHARE_TOLERANCE, SLEWS, STACKS, CharacteriseError, area, bit_levels, close, deck,
                                       edge_tables, in_ns, number, output_edge, partner, pin_charge, preset, probes,
                                       same_edge, supply_energy, table_grid)
from kodyn.liberty import Arc, Cell, Pin, Table
from kodyn.ngspice import Job
from kodyn.search import bisect, confirm
from kodyn.stimulus import Clock, Source, ramp
from kodyn.waveform import MeasureError

# CONSTRAINT SEARCHES
CONSTRAINT_SLEWS = (0.02 * NS, 0.3 * NS)
CONSTRAINT_LOAD = 0.005 * PF
SEARCH_STEPS = 10
SEARCH_TIMESTEP = 10e-12
SETUP_BRACKET = (0.2 * NS, -0.7 * NS)
HOLD_BRACKET = (0.9 * NS, 0.0)
PUSHOUT = 0.05
HOLD_DIP = 0.10
# The boundary moves by about 2 ps between a 10 ps and a 2 ps time step, where Y's
# dip changes by 3% of VDD a picosecond, so each constraint is stated this much later.
GUARD = 5e-12

# CLOCK LIMITS
# Each limit is searched with the slowest and the fastest clock ramp, at the
# smallest and the largest load, with the other phase relaxed.
LIMIT_STEPS = 8
RELAXED = 1.5 * NS
LIMIT_BRACKETS = {"min_pulse_width_high": (RELAXED, 0.05 * NS), "min_pulse_width_low": (RELAXED, 0.05 * NS),
                  "min_period": (2 * RELAXED, 0.4 * NS)}
LIMIT_RAMPS = (CLOCK_MAX_TRANSITION, SLEWS[0])
LIMIT_LOADS = (LOADS[-1], LOADS[0])

BIT = "kodyn_cpgmux8_x2"
BIT_X4 = "kodyn_cpgmux8_x4"
# The lead cycle of a steady clock arc: high 1 ns, then low 1 ns before the measured edge.
STEADY_LEAD = 2.0 * NS


# BIT ARCS
# A steady job runs one clock cycle with Y held high ahead of the first-edge
# job, so that the measured edge follows a falling clock as in a running clock.
# The tail that measures the pins' own energies runs only at the share point.

def _lead_clock(vdd, slew, steady):
    clock = Source("CLK", vdd)
    if steady:
        clock.edge(0.5 * NS, slew).edge(1.5 * NS, slew)
    return clock, STEADY_LEAD if steady else 0.0


def _check_lead(cell, waves, vdd, steady):
    if steady and waves["v(y)"].minimum(0.0, STEADY_LEAD) < (1 - HOLD_DIP) * vdd:
        raise CharacteriseError(f"{cell}: Y dipped in the lead cycle of a steady job")


def _clock_job(simulator, cell, stack, slew, load, steady=False, tail=True):
    """Y set by stack k, cleared by a rising clock, then, with the tail, the clock toggles with Y low."""
    vdd = simulator.corner.vdd
    clock, lead = _lead_clock(vdd, slew, steady)
    data = Source(f"D{stack}", vdd, 1).edge(lead + 0.2 * NS, SLEWS[0])
    clock.edge(lead + 0.5 * NS, slew)
    if tail:
        clock.edge(lead + 3.0 * NS, slew).edge(lead + 4.5 * NS, slew)
    levels = bit_levels(**{f"RS{stack}": 1})
    body = deck(cell, BIT_PORTS, vdd, [data, clock], load, levels)
    name = f"{cell}/{'steady' if steady else 'clock'}/k{stack}_s{slew / NS * 1000:g}_c{load / PF * 1000:g}"
    return Job(name, body, lead + (6.0 if tail else 3.0) * NS, probes("CLK", f"D{stack}", "Y"))


def _clock_point(simulator, cell, waves, slew, load, quiet, steady=False, tail=True):
    vdd = simulator.corner.vdd
    lead = STEADY_LEAD if steady else 0.0
    half = ramp(slew) / 2
    high, low = quiet["CLK&!RS0&!D0&!Y"], quiet["!CLK&!RS0&!D0&!Y"]
    _check_lead(cell, waves, vdd, steady)
    clear = output_edge(waves, vdd, "CLK", "rise", "fall", lead + 0.3 * NS,
                  (lead + 0.5 * NS - half, lead + 3.0 * NS - half), load, high)
    if not tail:
        return {"edge": clear}
    clock_fall = supply_energy(waves, vdd, lead + 3.0 * NS - half, lead + 4.5 * NS - half, low)
    clock_rise = supply_energy(waves, vdd, lead + 4.5 * NS - half, lead + 6.0 * NS, high)
    charge_fall = -pin_charge(waves, "CLK", lead + 3.0 * NS - half, lead + 4.5 * NS - half)
    charge_rise = pin_charge(waves, "CLK", lead + 4.5 * NS - half, lead + 6.0 * NS)
    if waves["v(y)"].maximum(lead + 3.0 * NS, lead + 6.0 * NS) > 0.1 * vdd:
        raise CharacteriseError(f"{cell}: Y rose while the clock toggled with every stack off")
    return {"edge": clear, "clock_fall": clock_fall, "clock_rise": clock_rise,
            "cap_rise": charge_rise / vdd, "cap_fall": charge_fall / vdd}


def _data_job(simulator, cell, pin, slew, load, steady=False, tail=True):
    """Y cleared, then pin rises with its partner high and, with the tail, falls with Y held and rises again."""
    vdd = simulator.corner.vdd
    clock, lead = _lead_clock(vdd, SLEWS[0], steady)
    clock.edge(lead + 0.5 * NS, SLEWS[0]).edge(lead + 3.0 * NS, SLEWS[0])
    source = Source(pin, vdd, 1).edge(lead + 0.2 * NS, SLEWS[0]).edge(lead + 3.5 * NS, slew)
    if tail:
        source.edge(lead + 5.5 * NS, slew).edge(lead + 6.5 * NS, slew)
    levels = bit_levels(**{partner(pin): 1})
    body = deck(cell, BIT_PORTS, vdd, [source, clock], load, levels)
    name = f"{cell}/{'steady_data' if steady else 'data'}/{pin}_s{slew / NS * 1000:g}_c{load / PF * 1000:g}"
    return Job(name, body, lead + (7.5 if tail else 5.5) * NS, probes("CLK", pin, "Y"))


def _data_point(simulator, cell, waves, pin, slew, load, quiet, steady=False, tail=True):
    vdd = simulator.corner.vdd
    lead = STEADY_LEAD if steady else 0.0
    half = ramp(slew) / 2
    _check_lead(cell, waves, vdd, steady)
    if waves["v(y)"].at(lead + 3.5 * NS - half) > 0.1 * vdd:
        raise CharacteriseError(f"{cell}: Y was not cleared before {pin} rose")
    held = quiet["!CLK&RS0&D0"]
    rise = output_edge(waves, vdd, pin, "rise", "rise", lead + 3.0 * NS,
                 (lead + 3.5 * NS - half, lead + 5.5 * NS - half), load, held)
    if not tail:
        return {"edge": rise}
    pin_fall = supply_energy(waves, vdd, lead + 5.5 * NS - half, lead + 6.5 * NS - half, held)
    pin_rise = supply_energy(waves, vdd, lead + 6.5 * NS - half, lead + 7.5 * NS, held)
    if waves["v(y)"].minimum(lead + 5.5 * NS, lead + 7.5 * NS) < 0.9 * vdd:
        raise CharacteriseError(f"{cell}: Y fell while {pin} toggled under a low clock")
    charge_rise = pin_charge(waves, pin, lead + 3.5 * NS - half, lead + 5.5 * NS - half)
    charge_fall = -pin_charge(waves, pin, lead + 5.5 * NS - half, lead + 6.5 * NS - half)
    return {"edge": rise, "pin_fall": pin_fall, "pin_rise": pin_rise,
            "cap_rise": charge_rise / vdd, "cap_fall": charge_fall / vdd}


def slowest_stack(delays):
    """Index of the longest delay, the lower index on a tie."""
    return max(range(len(delays)), key=lambda k: (delays[k], -k))


@dataclasses.dataclass
class BitArcs:
    """Grids of the clock arc and of the data pins with their own tables, and the pins that share them.

    steady names the pins, CLK among them, whose arcs are taken in steady running.
    """
    slowest: int
    steady: set
    clock: dict
    full: dict
    shared: dict


def _clock_grid(simulator, cell, stack, steady, quiet):
    return table_grid(simulator, lambda s, c, tail: _clock_job(simulator, cell, stack, s, c, steady, tail),
                 lambda waves, s, c, tail: _clock_point(simulator, cell, waves, s, c, quiet, steady, tail))


def _data_grid(simulator, cell, pin, steady, quiet):
    return table_grid(simulator, lambda s, c, tail: _data_job(simulator, cell, pin, s, c, steady, tail),
                 lambda waves, s, c, tail: _data_point(simulator, cell, waves, pin, s, c, quiet, steady, tail))


def _steady_pins(simulator, cell, slowest, clock_first, quiet, log):
    """CLK and the data pins with their own tables, where the first edge differs from steady running.

    clock_first is the slowest stack's clear from the first edge, already run.
    """
    point = SHARE_POINT
    jobs = [_clock_job(simulator, cell, slowest, *point, True)]
    jobs += [_data_job(simulator, cell, pin, *point, steady) for pin in ("D0", "RS0") for steady in (False, True)]
    clock_running, *data = simulator.run_all(jobs)
    edges = {"CLK": (clock_first, _clock_point(simulator, cell, clock_running, *point, quiet, True)["edge"])}
    for index, pin in enumerate(("D0", "RS0")):
        edges[pin] = tuple(_data_point(simulator, cell, data[2 * index + k], pin, *point, quiet, bool(k))["edge"] for k in (0, 1))
    steady = set()
    for pin, (first, running) in edges.items():
        if not same_edge(first, running):
            steady.add(pin)
            log(f"{pin}: first edge {first.delay / NS * 1000:.2f} ps, steady {running.delay / NS * 1000:.2f} ps, steady tables")
    return steady


def bit_arcs(simulator, quiet, log=print, cell=BIT):
    """Delay, slew and energy tables of the bit, with identical stacks shared where they match.

    quiet gives the leakage current of each held state, which the energies leave out.
    """
    # CLOCK ARC ON THE SLOWEST STACK
    point = SHARE_POINT
    runs = simulator.run_all([_clock_job(simulator, cell, k, *point) for k in range(STACKS)])
    edges = [_clock_point(simulator, cell, waves, *point, quiet)["edge"] for waves in runs]
    slowest = slowest_stack([edge.delay for edge in edges])
    log(f"clock arc: slowest stack {slowest}, {edges[slowest].delay / NS * 1000:.1f} ps at {point[1] / PF * 1000:g} fF")
    steady = _steady_pins(simulator, cell, slowest, edges[slowest], quiet, log)
    clock = _clock_grid(simulator, cell, slowest, "CLK" in steady, quiet)

    # DATA ARCS
    full = {pin: _data_grid(simulator, cell, pin, pin in steady, quiet) for pin in ("D0", "RS0")}
    others = [pin for pin in SELECTS + DATA if pin not in full]
    reference = {pin: "D0" if pin.startswith("D") else "RS0" for pin in others}
    runs = simulator.run_all([_data_job(simulator, cell, pin, *point, reference[pin] in steady) for pin in others])
    data = {}
    for pin, waves in zip(others, runs):
        single = _data_point(simulator, cell, waves, pin, *point, quiet, reference[pin] in steady)
        if same_edge(single["edge"], full[reference[pin]][point]["edge"]):
            data[pin] = (reference[pin], single)
        else:
            log(f"{pin}: {single['edge'].delay / NS * 1000:.2f} ps against "
                f"{full[reference[pin]][point]['edge'].delay / NS * 1000:.2f} ps, own tables")
            if reference[pin] in steady:
                steady.add(pin)
            full[pin] = _data_grid(simulator, cell, pin, pin in steady, quiet)
    return BitArcs(slowest, steady, clock, full, data)


def slice_arcs(simulator, quiet, bare, log=print, cell=BIT):
    """The bit's arcs with the wiring of a slice on its own nets, characterised again only where it moves a table.

    bare holds the arcs of the bit alone; each table is compared at the share
    point in delay, transition and energy, in the same running as the bare bit's.
    """
    point = SHARE_POINT
    pins = ["CLK"] + list(bare.full)
    jobs = [_clock_job(simulator, cell, bare.slowest, *point, "CLK" in bare.steady)]
    jobs += [_data_job(simulator, cell, pin, *point, pin in bare.steady) for pin in pins[1:]]
    runs = simulator.run_all(jobs)
    clock, full = bare.clock, dict(bare.full)
    for pin, waves in zip(pins, runs):
        steady = pin in bare.steady
        if pin == "CLK":
            single, reference = _clock_point(simulator, cell, waves, *point, quiet, steady), bare.clock[point]
        else:
            single, reference = _data_point(simulator, cell, waves, pin, *point, quiet, steady), bare.full[pin][point]
        if same_edge(single["edge"], reference["edge"], energy=True):
            continue
        log(f"{pin} in the slice: {single['edge'].delay / NS * 1000:.2f} ps against "
            f"{reference['edge'].delay / NS * 1000:.2f} ps alone, own tables")
        if pin == "CLK":
            clock = _clock_grid(simulator, cell, bare.slowest, steady, quiet)
        else:
            full[pin] = _data_grid(simulator, cell, pin, steady, quiet)
    return BitArcs(bare.slowest, set(bare.steady), clock, full, dict(bare.shared))


# CONSTRAINTS

def _constraint_job(simulator, cell, pin, clock_slew, data_slew, offset, name):
    """The pin falls offset before the rising clock edge, with Y set by its stack."""
    vdd = simulator.corner.vdd
    edge = 1.6 * NS
    source = Source(pin, vdd, 1).edge(edge - offset, data_slew)
    clock = Source("CLK", vdd).edge(edge, clock_slew)
    levels = bit_levels(**{partner(pin): 1})
    body = deck(cell, BIT_PORTS, vdd, [source, clock], CONSTRAINT_LOAD, levels)
    return Job(name, body, edge + 1.5 * NS, probes("CLK", pin, "Y"), step=SEARCH_TIMESTEP)


def clear_delay(waves, vdd):
    edge = waves["v(clk)"].cross(vdd / 2, "rise")
    try:
        return waves["v(y)"].cross(vdd / 2, "fall", edge) - edge
    except MeasureError:
        return math.inf


def holds_high(waves, vdd):
    edge = waves["v(clk)"].cross(vdd / 2, "rise")
    output = waves["v(y)"]
    return output.minimum(edge, output.time[-1]) >= (1 - HOLD_DIP) * vdd


def _trial(simulator, cell, pin, clock_slew, data_slew, kind):
    """The trial of a setup or hold search: whether the bit works with the pin falling offset before the edge."""
    vdd = simulator.corner.vdd
    tag = f"{cell}/{kind}/{pin}_c{clock_slew / NS * 1000:g}_d{data_slew / NS * 1000:g}"
    trials = iter(range(10 ** 6))
    if kind == "setup":
        nominal_waves = simulator.run(_constraint_job(simulator, cell, pin, clock_slew, data_slew, 1.0 * NS, f"{tag}/nominal"))
        nominal = clear_delay(nominal_waves, vdd)
        if not math.isfinite(nominal):
            raise CharacteriseError(f"{tag}: Y was not cleared with the data long before the edge")

        def works(offset):
            job = _constraint_job(simulator, cell, pin, clock_slew, data_slew, offset, f"{tag}/{next(trials)}")
            return clear_delay(simulator.run(job), vdd) <= nominal * (1 + PUSHOUT)
        return works

    def works(offset):
        job = _constraint_job(simulator, cell, pin, clock_slew, data_slew, -offset, f"{tag}/{next(trials)}")
        return holds_high(simulator.run(job), vdd)
    return works


BRACKETS = {"setup": SETUP_BRACKET, "hold": HOLD_BRACKET}


def search(simulator, pin, clock_slew, data_slew, kind, cell=BIT):
    works = _trial(simulator, cell, pin, clock_slew, data_slew, kind)
    return bisect(works, *BRACKETS[kind], SEARCH_STEPS) + GUARD


def final_bracket(value, kind):
    """The passing and failing ends of the last bracket of the search that stated value."""
    passing, failing = BRACKETS[kind]
    passing_end = value - GUARD
    return passing_end, passing_end + (failing - passing) / 2 ** SEARCH_STEPS


def _shares(simulator, cell, pin, clock_slew, data_slew, kind, value):
    """Whether the pin's boundary lies within the sharing tolerance of the bracket that stated value."""
    works = _trial(simulator, cell, pin, clock_slew, data_slew, kind)
    return confirm(works, *final_bracket(value, kind), SHARE_TOLERANCE * abs(value))


def bit_constraints(simulator, log=print, bare=None, cell=BIT):
    """Setup and hold of a falling F on every pin; recovery and removal are the same events.

    With bare, the constraint tables of the bit alone, each pin with tables of
    its own only confirms at the first point that its boundary lies within the
    tolerance of the bare bit's, and is searched again where it does not.
    """
    points = [(c, d) for c in CONSTRAINT_SLEWS for d in CONSTRAINT_SLEWS]
    first = points[0]
    kinds = ("setup", "hold")
    if bare is None:
        values = _parallel(simulator, cell, [(pin, point, kind) for pin in ("D0", "RS0") for point in points for kind in kinds])
        tables = {pin: _tables_of(values, pin, points) for pin in ("D0", "RS0")}
    else:
        reference = {pin: "D0" if pin.startswith("D") else "RS0" for pin in SELECTS + DATA}
        own = [pin for pin in SELECTS + DATA if pin in ("D0", "RS0") or bare[pin] is not bare[reference[pin]]]
        shares = _confirm_all(simulator, cell, [(pin, kind, bare[pin][kind].values[0][0] * NS) for pin in own for kind in kinds])
        tables = {}
        for pin in own:
            if all(shares[(pin, kind)] for kind in kinds):
                tables[pin] = bare[pin]
            else:
                log(f"{cell} {pin}: constraints leave the compared bit's bracket, own tables")
                values = _parallel(simulator, cell, [(pin, point, kind) for point in points for kind in kinds])
                tables[pin] = _tables_of(values, pin, points)
        return {pin: tables[pin] if pin in tables else tables[reference[pin]] for pin in SELECTS + DATA}

    # The other pins only confirm, at the first point, that their boundary
    # lies within the tolerance of D0's or RS0's last search bracket.
    others = [pin for pin in SELECTS + DATA if pin not in ("D0", "RS0")]
    shares = _confirm_all(simulator, cell, [(pin, kind, values[("D0" if pin.startswith("D") else "RS0", first, kind)])
                                      for pin in others for kind in kinds])
    extra = []
    for pin in others:
        reference = "D0" if pin.startswith("D") else "RS0"
        if all(shares[(pin, kind)] for kind in kinds):
            tables[pin] = tables[reference]
        else:
            log(f"{pin}: constraints differ from {reference} at the first point, own tables")
            extra.append(pin)
    if extra:
        values.update(_parallel(simulator, cell, [(pin, point, kind) for pin in extra for point in points for kind in kinds]))
        for pin in extra:
            tables[pin] = _tables_of(values, pin, points)
    return tables


def _confirm_all(simulator, cell, checks):
    first = (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0])
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulator.jobs) as pool:
        futures = {(pin, kind): pool.submit(_shares, simulator, cell, pin, *first, kind, value) for pin, kind, value in checks}
        return {check: future.result() for check, future in futures.items()}


def _tables_of(values, pin, points):
    return {kind: _constraint_table([[values[(pin, (c, d), kind)] for d in CONSTRAINT_SLEWS] for c in CONSTRAINT_SLEWS])
            for kind in ("setup", "hold")}


def _parallel(simulator, cell, tasks):
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulator.jobs) as pool:
        futures = {task: pool.submit(search, simulator, task[0], *task[1], task[2], cell) for task in tasks}
        return {task: future.result() for task, future in futures.items()}


def _constraint_table(rows):
    return Table(in_ns(CONSTRAINT_SLEWS), in_ns(CONSTRAINT_SLEWS), [[value / NS for value in row] for row in rows])


# CLOCK LIMITS
# D0 runs the pattern with RS0 high. Each value is set 300 ps before its
# rising edge, as in the clock arc's own runs, or at the falling edge in a
# shorter low phase. Y starts high from the operating point, so the pattern
# clears Y three times, each after a pulse that fought the stack.
PATTERN = (1, 0, 0, 1, 1, 0, 1, 0)
DATA_LEAD = 0.3 * NS


@dataclasses.dataclass
class Cycles:
    """50% points of the rising clock edges and of the data changes that follow them."""
    rises: list
    changes: list


def _pattern_job(simulator, cell, high, low, slew, load, name):
    vdd = simulator.corner.vdd
    clock = Clock("CLK", vdd)
    data = Source("D0", vdd, PATTERN[0])
    time = ramp(slew) + low
    cycles = Cycles([], [])
    for index, level in enumerate(PATTERN):
        clock.edge(time, slew)
        cycles.rises.append(time)
        time += high
        clock.edge(time, slew)
        change = time + max(low - DATA_LEAD, 0.0)
        cycles.changes.append(change)
        if index + 1 < len(PATTERN) and PATTERN[index + 1] != level:
            data.edge(change, SLEWS[0])
        time += low
    body = deck(cell, BIT_PORTS, vdd, [clock, data], load, bit_levels(RS0=1))
    job = Job(name, body, cycles.changes[-1], probes("CLK", "D0", "Y"), step=SEARCH_TIMESTEP)
    return job, cycles


def pattern_result(waves, vdd, cycles):
    """Wrong samples of Y, each read just before a data change, and the delay of each clear.

    A clear is timed from the 50% point of its rising clock edge to Y's, and
    is missing (infinite) where Y does not fall before the next change. Its
    cycle has no sample, since a heavy load may still be falling then.
    """
    output = waves["v(y)"]
    errors, clears = 0, []
    for index, level in enumerate(PATTERN):
        sample = cycles.changes[index] - ramp(SLEWS[0])
        if index and PATTERN[index - 1] and not level:
            rise = cycles.rises[index]
            try:
                clears.append(output.cross(vdd / 2, "fall", rise, sample) - rise)
            except MeasureError:
                clears.append(math.inf)
        elif abs(output.at(sample) - level * vdd) > 0.1 * vdd:
            errors += 1
    return errors, clears


def _limit_phases(key, value):
    return {"min_pulse_width_high": (value, RELAXED), "min_pulse_width_low": (RELAXED, value),
            "min_period": (value / 2, value / 2)}[key]


def _limit_trials(simulators, cell):
    """A trial for each limit, corner, clock ramp and load: whether every clear is right and on time.

    On time is within the sharing tolerance of the same clear under a relaxed
    clock. Each run is made once, and the searches share it.
    """
    runs, lock = {}, threading.Lock()

    def result(corner, high, low, slew, load):
        key = (corner, high, low, slew, load)
        with lock:
            owner = key not in runs
            if owner:
                runs[key] = concurrent.futures.Future()
        if owner:
            simulator = simulators[corner]
            name = f"{cell}/limits/{corner}_h{high * 1e12:.2f}_l{low * 1e12:.2f}_s{slew * 1e12:g}_c{load * 1e15:g}"
            job, cycles = _pattern_job(simulator, cell, high, low, slew, load, name)
            try:
                runs[key].set_result(pattern_result(simulator.run(job), simulator.corner.vdd, cycles))
            except Exception as error:
                runs[key].set_exception(error)
        return runs[key].result()

    def trial(key, corner, slew, load):
        def works(value):
            errors, relaxed = result(corner, RELAXED, RELAXED, slew, load)
            if errors or not all(math.isfinite(clear) for clear in relaxed):
                raise CharacteriseError(f"{cell}: the relaxed clock at {corner}, {slew * 1e12:g} ps and "
                                        f"{load * 1e15:g} fF does not clear Y right on every edge")
            errors, clears = result(corner, *_limit_phases(key, value), slew, load)
            return not errors and all(math.isfinite(clear) and close(clear, reference)
                                      for clear, reference in zip(clears, relaxed))
        return works

    return {(key, corner, slew, load): trial(key, corner, slew, load)
            for key in LIMIT_BRACKETS for corner in simulators for slew in LIMIT_RAMPS for load in LIMIT_LOADS}


def clock_limits(simulators, cell=BIT, log=print):
    """Shortest high and low phases and period at which every clear of the pattern is right and on time.

    simulators maps corners to simulators of the cell. Each limit is searched
    by a fixed bisection at the first corner, the slowest ramp and the largest
    load, and tried once at every other corner, ramp and load. Where that trial
    fails, the limit is searched there too, and the longest result stands.
    """
    trials = _limit_trials(simulators, cell)
    first = next(iter(simulators))
    starts = [(key, first, LIMIT_RAMPS[0], LIMIT_LOADS[0]) for key in LIMIT_BRACKETS]

    def search(task):
        return bisect(trials[task], *LIMIT_BRACKETS[task[0]], LIMIT_STEPS)

    def found(task, value):
        key, corner, slew, load = task
        log(f"{key} is {value * 1e12:.1f} ps at {corner} with a {slew * 1e12:g} ps ramp and {load * 1e15:g} fF")

    with concurrent.futures.ThreadPoolExecutor(max_workers=simulators[first].jobs) as pool:
        limits = {}
        for task, value in zip(starts, pool.map(search, starts)):
            found(task, value)
            limits[task[0]] = value
        others = [task for task in trials if task not in starts]
        failing = [task for task, works in zip(others, pool.map(lambda task: trials[task](limits[task[0]]), others))
                   if not works]
        for task, value in zip(failing, pool.map(search, failing)):
            found(task, value)
            limits[task[0]] = max(limits[task[0]], value)
    return limits


# LEAKAGE

# DYN and Y form a latch while every stack is off, so such a state starts from
# an operating point with both held by .ic and settles in a short transient.
# Leakage is the power of every source, inputs held high included.
LEAKAGE_STATES = (
    ("!CLK&RS0&D0", {"CLK": 0, "RS0": 1, "D0": 1}, None),
    ("CLK&RS0&D0", {"CLK": 1, "RS0": 1, "D0": 1}, None),
    ("CLK&!RS0&!D0&!Y", {"CLK": 1}, 0),
    ("!CLK&!RS0&!D0&!Y", {"CLK": 0}, 0),
)
LEAKAGE_SETTLE = 2 * NS


def _leakage_job(simulator, cell, index, levels, output):
    vdd = simulator.corner.vdd
    levels = bit_levels(**levels)
    body = deck(cell, BIT_PORTS, vdd, [], CONSTRAINT_LOAD, levels)
    if output is not None:
        body += f"\n.ic v(y)={output * vdd:g} v(xdut.dyn)={(1 - output) * vdd:g}"
    high = tuple(f"i(v{pin.lower()})" for pin, level in levels.items() if level)
    return Job(f"{cell}/leakage/{index}", body, LEAKAGE_SETTLE, ("v(y)", "i(vvdd)") + high, step=20e-12)


def _fight_job(simulator, cell):
    """The clock toggles while stack 0 holds Y high, so each pulse fights the stack."""
    vdd = simulator.corner.vdd
    clock = Source("CLK", vdd).edge(0.5 * NS, SLEWS[0]).edge(3.0 * NS, SLEWS[0])
    body = deck(cell, BIT_PORTS, vdd, [clock], SHARE_POINT[1], bit_levels(RS0=1, D0=1))
    return Job(f"{cell}/fight", body, 5.0 * NS, probes("CLK", "Y"))


def bit_leakage(simulator, cell=BIT):
    """Leakage of four states, their currents by state, and the clock's energy while the pulse fights an on stack."""
    vdd = simulator.corner.vdd
    jobs = [_leakage_job(simulator, cell, index, levels, output) for index, (_, levels, output) in enumerate(LEAKAGE_STATES)]
    results = simulator.run_all(jobs + [_fight_job(simulator, cell)])
    leakage, quiet = [], {}
    for (when, levels, output), waves in zip(LEAKAGE_STATES, results):
        expected = output if output is not None else levels.get("RS0", 0) & levels.get("D0", 0)
        end = waves["v(y)"].time[-1]
        if abs(waves["v(y)"].at(end) - expected * vdd) > 0.1 * vdd:
            raise CharacteriseError(f"{cell}: Y left its state in the leakage run of {when}")
        power = sum(-trace.at(end) * vdd for name, trace in waves.items() if name.startswith("i("))
        leakage.append((when, power / 1e-12))
        quiet[when] = power / vdd
    waves = results[-1]
    if waves["v(y)"].minimum() < (1 - HOLD_DIP) * vdd:
        raise CharacteriseError(f"{cell}: Y dipped while the pulse fought an on stack")
    half = ramp(SLEWS[0]) / 2
    rise = supply_energy(waves, vdd, 0.5 * NS - half, 3.0 * NS - half, quiet["CLK&RS0&D0"])
    fall = supply_energy(waves, vdd, 3.0 * NS - half, 5.0 * NS, quiet["!CLK&RS0&D0"])
    return leakage, quiet, {"rise_power": rise / PF, "fall_power": fall / PF}


# BIT CELL

@dataclasses.dataclass
class BitMeasures:
    leakage: list
    fight: dict
    arcs: BitArcs
    constraints: dict


def bit(simulator, limits, log=print, bare=None, cell=BIT, other=None):
    """The bit as a flip-flop whose preset and next state are F, with timed rising arcs from every input.

    With bare, the measures of the bit alone, the netlist is the bit as it
    sits in a slice, and only what its added wiring moves is characterised again.
    With other, the measures of the same bit at another drive, every arc is
    characterised and the constraints are only confirmed against other's.
    Returns the cell and its measures.
    """
    leakage, quiet, fight = bit_leakage(simulator, cell=cell)
    if bare is not None:
        arcs = slice_arcs(simulator, quiet, bare.arcs, log, cell=cell)
        constraints = bit_constraints(simulator, log, bare.constraints, cell=cell)
    else:
        arcs = bit_arcs(simulator, quiet, log, cell=cell)
        constraints = bit_constraints(simulator, log, other.constraints if other else None, cell=cell)
    measures = BitMeasures(leakage, fight, arcs, constraints)
    return _bit_cell(cell, measures, limits), measures


def _bit_cell(cell, measures, limits):
    leakage, fight, constraints = measures.leakage, measures.fight, measures.constraints
    clock, full, shared = measures.arcs.clock, measures.arcs.full, measures.arcs.shared
    first = SHARE_POINT

    # OUTPUT
    delay, transition, energy = edge_tables(clock)
    arcs = [Arc("CLK", "rising_edge", "non_unate", {"cell_fall": delay, "fall_transition": transition})]
    power = [{"related": "CLK", "tables": {"fall_power": energy}}]
    inputs = {}
    for pin in SELECTS + DATA:
        source = full[pin] if pin in full else full[shared[pin][0]]
        delay, transition, energy = edge_tables(source)
        arcs.append(Arc(pin, "combinational_rise", "positive_unate", {"cell_rise": delay, "rise_transition": transition}))
        power.append({"related": pin, "tables": {"rise_power": energy}})
        inputs[pin] = full[pin][first] if pin in full else shared[pin][1]
    output = Pin("Y", "output", function="IQ", attributes={"max_capacitance": number(LOADS[-1] / PF)},
                 arcs=arcs, power=power)

    # CLOCK
    measured = clock[first]
    clock_pin = Pin("CLK", "input", (measured["cap_rise"] + measured["cap_fall"]) / 2 / PF,
                    measured["cap_rise"] / PF, measured["cap_fall"] / PF,
                    attributes={"clock": "true", "max_transition": number(CLOCK_MAX_TRANSITION / NS)},
                    own_power=[("!Y", {"rise_power": measured["clock_rise"] / PF, "fall_power": measured["clock_fall"] / PF}),
                               ("Y", fight)])
    for key, value in limits.items():
        clock_pin.attributes[key] = number(value / NS)

    # DATA AND SELECTS
    pins = [clock_pin]
    for pin in SELECTS + DATA:
        point = inputs[pin]
        checks = []
        for kinds, source in ((("setup_rising", "recovery_rising"), "setup"), (("hold_rising", "removal_rising"), "hold")):
            for kind in kinds:
                checks.append(Arc("CLK", kind, "", {"fall_constraint": constraints[pin][source]}))
        pins.append(Pin(pin, "input", (point["cap_rise"] + point["cap_fall"]) / 2 / PF,
                        point["cap_rise"] / PF, point["cap_fall"] / PF, arcs=checks,
                        own_power=[("", {"rise_power": point["pin_rise"] / PF, "fall_power": point["pin_fall"] / PF})]))
    pins.append(output)
    flop = ["ff (IQ, IQN)", 'clocked_on : "CLK";', f'next_state : "{preset()}";', f'preset : "{preset()}";']
    return Cell(cell, area(cell), pins, leakage, groups=[flop])
