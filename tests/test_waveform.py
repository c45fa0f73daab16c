import numpy
import pytest

from kodyn.waveform import MeasureError, Trace


def ramp_trace(start, stop, low=0.0, high=1.2, end=1e-9):
    return Trace([0.0, start, stop, end], [low, low, high, high], "ramp")


def test_crossing_is_interpolated_on_the_ramp():
    trace = ramp_trace(100e-12, 200e-12)
    assert trace.cross(0.6, "rise") == pytest.approx(150e-12)
    assert trace.cross(0.3, "rise") == pytest.approx(125e-12)


def test_level_just_out_of_reach_is_not_crossed():
    trace = Trace([0, 1e-10, 2e-10, 3e-10], [0, 0.5999, 0.5999, 0], "bump")
    with pytest.raises(MeasureError):
        trace.cross(0.6, "rise")
    assert trace.cross(0.5998, "rise") < 1e-10


def test_edge_sense_is_kept():
    trace = Trace([0, 1e-10, 2e-10, 3e-10], [0, 1.2, 1.2, 0], "pulse")
    assert trace.cross(0.6, "rise") == pytest.approx(0.5e-10)
    assert trace.cross(0.6, "fall") == pytest.approx(2.5e-10)
    with pytest.raises(MeasureError):
        trace.cross(0.6, "fall", before=2e-10)
    with pytest.raises(MeasureError):
        trace.cross(0.6, "sideways")


def test_crossing_after_a_time():
    trace = Trace([0, 1e-10, 2e-10, 3e-10, 4e-10], [0, 1.2, 0, 1.2, 0], "twice")
    assert trace.cross(0.6, "rise", after=1e-10) == pytest.approx(2.5e-10)


def test_transition_is_twenty_to_eighty_percent():
    trace = ramp_trace(100e-12, 200e-12)
    assert trace.transition(0.24, 0.96, "rise") == pytest.approx(60e-12)
    falling = Trace([0, 1e-10, 3e-10, 1e-9], [1.2, 1.2, 0, 0], "fall")
    assert falling.transition(0.24, 0.96, "fall") == pytest.approx(120e-12)
    with pytest.raises(MeasureError):
        trace.transition(0.96, 0.24, "rise")


def test_extremes_in_both_orders():
    deeper_first = Trace([0, 1, 2, 3, 4], [1.0, 0.2, 1.0, 0.5, 1.0], "first")
    deeper_last = Trace([0, 1, 2, 3, 4], [1.0, 0.5, 1.0, 0.2, 1.0], "last")
    assert deeper_first.minimum() == deeper_last.minimum() == pytest.approx(0.2)
    taller_first = Trace([0, 1, 2, 3, 4], [0, 0.9, 0, 0.4, 0], "first")
    taller_last = Trace([0, 1, 2, 3, 4], [0, 0.4, 0, 0.9, 0], "last")
    assert taller_first.maximum() == taller_last.maximum() == pytest.approx(0.9)


def test_window_ends_are_interpolated():
    trace = Trace([0, 1, 2], [0, 1, 0], "tent")
    assert trace.maximum(0, 0.5) == pytest.approx(0.5)
    assert trace.minimum(0.5, 1.5) == pytest.approx(0.5)
    assert trace.integral() == pytest.approx(1.0)
    assert trace.integral(0, 1) == pytest.approx(0.5)


def test_window_outside_the_run_fails():
    trace = Trace([0, 1, 2], [0, 1, 0], "tent")
    with pytest.raises(MeasureError):
        trace.minimum(1, 3)
    with pytest.raises(MeasureError):
        trace.at(2.5)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 1], [0, 1, 2]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, numpy.nan, 2]),
    ([0, 1], [0, 1, 2]),
    ([0], [0]),
])
def test_garbled_trace_fails(time, value):
    with pytest.raises(MeasureError):
        Trace(time, value)
