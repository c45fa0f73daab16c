import itertools
import math

import pytest

from kodyn.characterise import common, flipflop
from kodyn.waveform import MeasureError, Trace

VDD = 1.2
NS = 1e-9


def waves(**columns):
    time = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
    return {name: Trace(time, values, name) for name, values in columns.items()}


def test_slowest_stack_in_both_orders():
    assert flipflop.slowest_stack([1.0, 3.0, 2.0]) == 1
    assert flipflop.slowest_stack([2.0, 3.0, 1.0]) == 1
    assert flipflop.slowest_stack([3.0, 1.0, 3.0]) == 0


def test_sharing_tolerance_is_symmetric_and_tight():
    assert common.close(100.0, 100.99) and common.close(100.99, 100.0)
    assert not common.close(100.0, 101.02) and not common.close(101.02, 100.0)


@pytest.mark.parametrize("field", ["delay", "transition", "energy"])
def test_same_edge_just_past_the_tolerance(field):
    base = common.Edge(100e-12, 50e-12, 1e-14)
    moved = common.Edge(**{**vars(base), field: getattr(base, field) * 1.0102})
    assert common.same_edge(base, common.Edge(**{**vars(base), field: getattr(base, field) * 1.0099}), energy=True)
    assert not common.same_edge(base, moved, energy=True) and not common.same_edge(moved, base, energy=True)
    assert common.same_edge(base, moved) == (field == "energy")


def test_partner_gate_of_each_stack():
    assert common.partner("D3") == "RS3" and common.partner("RS3") == "D3"


def test_one_hot_selects_expression():
    expression = common.one_hot_selects(4)
    for levels in itertools.product((0, 1), repeat=4):
        names = {f"RS{k}": bool(level) for k, level in enumerate(levels)}
        python = expression.replace("!", " not ").replace("&", " and ")
        assert eval(python, {}, names) == (sum(levels) <= 1), levels


def test_clear_delay_and_a_missing_clear():
    cleared = waves(**{"v(clk)": [0, 0, VDD, VDD, VDD, VDD], "v(y)": [VDD, VDD, VDD, 0, 0, 0]})
    assert flipflop.clear_delay(cleared, VDD) == pytest.approx(1 * NS)
    held = waves(**{"v(clk)": [0, 0, VDD, VDD, VDD, VDD], "v(y)": [VDD] * 6})
    assert math.isinf(flipflop.clear_delay(held, VDD))
    with pytest.raises(MeasureError):
        flipflop.clear_delay(waves(**{"v(clk)": [0] * 6, "v(y)": [VDD] * 6}), VDD)


def test_hold_dip_just_inside_and_just_past_the_limit():
    inside = waves(**{"v(clk)": [0, 0, VDD, VDD, VDD, VDD], "v(y)": [VDD, VDD, VDD, 0.9001 * VDD, VDD, VDD]})
    past = waves(**{"v(clk)": [0, 0, VDD, VDD, VDD, VDD], "v(y)": [VDD, VDD, VDD, 0.8999 * VDD, VDD, VDD]})
    assert flipflop.holds_high(inside, VDD)
    assert not flipflop.holds_high(past, VDD)


def steps(levels, changes):
    """Y as flat levels that change 10 ps after each time in changes."""
    time, value = [0.0], [levels[0] * VDD]
    for level, change in zip(levels[1:], changes):
        time += [change, change + 0.01 * NS]
        value += [value[-1], level * VDD]
    time.append(8 * NS)
    value.append(value[-1])
    return {"v(y)": Trace(time, value)}


# Pattern 1 0 0 1: a fight, a clear at the second edge, a cycle held low and a set before the last edge.
CYCLES = flipflop.Cycles([1.0 * NS, 3.0 * NS, 5.0 * NS, 7.0 * NS], [2.7 * NS, 4.7 * NS, 6.7 * NS, 7.9 * NS])


def test_pattern_result_of_a_right_run(monkeypatch):
    monkeypatch.setattr(flipflop, "PATTERN", (1, 0, 0, 1))
    errors, clears = flipflop.pattern_result(steps([1, 0, 1], [3.3 * NS, 6.75 * NS]), VDD, CYCLES)
    assert errors == 0
    assert clears == [pytest.approx(0.305 * NS)]


def test_pattern_result_of_a_missing_clear_and_a_late_set(monkeypatch):
    monkeypatch.setattr(flipflop, "PATTERN", (1, 0, 0, 1))
    errors, clears = flipflop.pattern_result(steps([1, 0, 1], [4.9 * NS, 7.95 * NS]), VDD, CYCLES)
    assert math.isinf(clears[0])
    assert errors == 1


def test_pattern_result_reads_no_level_in_a_clearing_cycle(monkeypatch):
    """Y at a fifth of VDD is no wrong sample just after a clear, but is one in the cycle held low after it."""
    monkeypatch.setattr(flipflop, "PATTERN", (1, 0, 0, 1))
    still_falling = Trace([0.0, 3.2 * NS, 4.4 * NS, 5.2 * NS, 6.75 * NS, 6.76 * NS, 8 * NS],
                          [VDD, VDD, 0.2 * VDD, 0.0, 0.0, VDD, VDD])
    stuck = Trace([0.0, 3.2 * NS, 4.4 * NS, 6.75 * NS, 6.76 * NS, 8 * NS], [VDD, VDD, 0.2 * VDD, 0.2 * VDD, VDD, VDD])
    for output, errors in ((still_falling, 0), (stuck, 1)):
        found, clears = flipflop.pattern_result({"v(y)": output}, VDD, CYCLES)
        assert found == errors and clears == [pytest.approx(0.95 * NS)]


class LimitCorner:
    vdd = 1.08


class LimitSimulator:
    jobs = 2
    corner = LimitCorner()

    def run(self, job):
        return job


def canned_trials(monkeypatch, results):
    """_limit_trials on canned pattern results, by the phases of each run."""
    monkeypatch.setattr(flipflop, "_pattern_job", lambda simulator, cell, high, low, slew, load, name: ((high, low), None))
    monkeypatch.setattr(flipflop, "pattern_result", lambda waves, vdd, cycles: results(*waves))
    return flipflop._limit_trials({"slow": LimitSimulator()}, "kodyn_cpgmux8_x2")


@pytest.mark.parametrize("scale, works", [(1.0099, True), (0.9901, True), (1.0102, False), (0.9898, False)])
def test_limit_trial_just_inside_and_past_the_sharing_tolerance(monkeypatch, scale, works):
    relaxed = flipflop.RELAXED
    trials = canned_trials(monkeypatch, lambda high, low: (0, [300e-12] * 3 if high == low == relaxed else
                                                           [300e-12, 300e-12 * scale, 300e-12]))
    task = ("min_pulse_width_high", "slow", flipflop.LIMIT_RAMPS[0], flipflop.LIMIT_LOADS[0])
    assert trials[task](0.4 * NS) == works


def test_limit_trial_fails_on_a_missing_clear_or_a_wrong_sample(monkeypatch):
    relaxed = flipflop.RELAXED
    task = ("min_period", "slow", flipflop.LIMIT_RAMPS[1], flipflop.LIMIT_LOADS[1])
    missing = canned_trials(monkeypatch, lambda high, low: (0, [300e-12] * 3 if high == relaxed else
                                                            [300e-12, math.inf, 300e-12]))
    assert not missing[task](1.0 * NS)
    wrong = canned_trials(monkeypatch, lambda high, low: (0 if high == relaxed else 1, [300e-12] * 3))
    assert not wrong[task](1.0 * NS)


def test_limit_trial_refuses_a_relaxed_clock_that_misses_a_clear(monkeypatch):
    trials = canned_trials(monkeypatch, lambda high, low: (0, [300e-12, math.inf, 300e-12]))
    task = ("min_pulse_width_low", "slow", flipflop.LIMIT_RAMPS[0], flipflop.LIMIT_LOADS[0])
    with pytest.raises(common.CharacteriseError):
        trials[task](0.7 * NS)


def boundary_trials(boundaries, calls):
    """Trials that hold at or above a boundary for each limit, corner, ramp and load, counting their runs."""
    def trial(task):
        def works(value):
            calls[task] = calls.get(task, 0) + 1
            return value >= boundaries.get(task, boundaries[task[0]])
        return works
    keys = flipflop.LIMIT_BRACKETS
    return {(key, corner, slew, load): trial((key, corner, slew, load)) for key in keys for corner in ("slow", "typ")
            for slew in flipflop.LIMIT_RAMPS for load in flipflop.LIMIT_LOADS}


@pytest.mark.parametrize("later", ["first", "other"])
def test_clock_limits_take_the_longest_of_every_corner_ramp_and_load(monkeypatch, later):
    """A boundary 40 ps past the first search's, at typ with the fast ramp, wins; where it is 40 ps short, it does not."""
    first = ("min_pulse_width_low", "slow", flipflop.LIMIT_RAMPS[0], flipflop.LIMIT_LOADS[0])
    other = ("min_pulse_width_low", "typ", flipflop.LIMIT_RAMPS[1], flipflop.LIMIT_LOADS[1])
    boundaries = {"min_pulse_width_high": 0.3 * NS, "min_pulse_width_low": 0.6 * NS, "min_period": 1.3 * NS}
    boundaries[other] = 0.6 * NS + (0.04 * NS if later == "other" else -0.04 * NS)
    calls = {}
    monkeypatch.setattr(flipflop, "_limit_trials", lambda simulators, cell: boundary_trials(boundaries, calls))
    simulators = {"slow": LimitSimulator(), "typ": LimitSimulator()}
    limits = flipflop.clock_limits(simulators, log=lambda text: None)
    for key, (passing, failing) in flipflop.LIMIT_BRACKETS.items():
        step = (passing - failing) / 2 ** flipflop.LIMIT_STEPS
        boundary = boundaries[other] if key == "min_pulse_width_low" and later == "other" else boundaries[key]
        assert 0 <= limits[key] - boundary < step, key
    searches = [task for task, count in calls.items() if count > 1]
    assert sorted(searches) == sorted([task for task in calls if task[1:] == first[1:]] + ([other] if later == "other" else []))


def test_edge_delay_transition_and_energy():
    time = [0, 1 * NS, 1.1 * NS, 2 * NS, 2.1 * NS, 3 * NS]
    data = {
        "v(a)": Trace(time, [0, 0, VDD, VDD, VDD, VDD]),
        "v(y)": Trace(time, [0, 0, 0, 0, VDD, VDD]),
        "i(vvdd)": Trace(time, [-1e-6] * 6),
    }
    edge = common.output_edge(data, VDD, "A", "rise", "rise", 0.0, (0.0, 3 * NS), 1e-15, 0.5e-6)
    assert edge.delay == pytest.approx(1.0 * NS)
    assert edge.transition == pytest.approx(0.06 * NS)
    assert edge.energy == pytest.approx(VDD * 0.5e-6 * 3 * NS - 1e-15 * VDD ** 2)


def test_final_bracket_of_a_stated_value():
    # Ten steps over the 0.9 ns hold bracket leave a bracket of 0.9 ns / 1024.
    passing, failing = flipflop.final_bracket(0.305e-9, "hold")
    assert passing == pytest.approx(0.300e-9)
    assert failing == pytest.approx(0.300e-9 - 0.9e-9 / 1024)
    passing, failing = flipflop.final_bracket(-0.080e-9, "setup")
    assert passing == pytest.approx(-0.085e-9)
    assert failing == pytest.approx(-0.085e-9 - 0.9e-9 / 1024)
