import pytest

from kodyn.stimulus import END, Clock, Source, constant, ramp


def test_edges_are_centred_on_their_middle():
    source = Source("D0", 1.2).edge(1e-9, 0.06e-9).edge(2e-9, 0.3e-9)
    assert ramp(0.06e-9) == pytest.approx(0.1e-9)
    flat = [value for point in source.points for value in point]
    assert flat == pytest.approx([0, 0, 0.95e-9, 0, 1.05e-9, 1.2, 1.75e-9, 1.2, 2.25e-9, 0])
    assert source.spice().startswith("vd0 D0 0 pwl(0 0 9.5e-10 0 1.05e-09 1.2")
    assert source.spice().endswith(f"{END:g} 0)")


def test_source_starting_high_falls_first():
    source = Source("CLK", 1.08, 1).edge(1e-9, 0.02e-9)
    assert source.points[-1][1] == 0


def test_overlapping_edges_fail():
    source = Source("A", 1.2).edge(1e-9, 0.3e-9)
    with pytest.raises(ValueError):
        source.edge(1.3e-9, 0.3e-9)


def test_constant_level():
    assert constant("RS0", 1.2, 1) == "vrs0 RS0 0 1.2"


def test_clock_ramps_turn_where_they_meet():
    clock = Clock("CLK", 1.0).edge(1e-9, 0.3e-9).edge(1.2e-9, 0.3e-9).edge(1.4e-9, 0.3e-9)
    flat = [value for point in clock.points for value in point]
    # Ramps of 0.5 ns with 50% points 0.2 ns apart meet 0.1 ns after the first, 0.2 V past the middle.
    assert flat == pytest.approx([0, 0, 0.75e-9, 0, 1.1e-9, 0.7, 1.3e-9, 0.3, 1.65e-9, 1.0])


def test_clock_with_phases_longer_than_a_ramp_is_a_source():
    clock = Clock("CLK", 1.2).edge(1e-9, 0.06e-9).edge(1.2e-9, 0.06e-9).edge(2e-9, 0.3e-9)
    source = Source("CLK", 1.2).edge(1e-9, 0.06e-9).edge(1.2e-9, 0.06e-9).edge(2e-9, 0.3e-9)
    assert [v for point in clock.points for v in point] == pytest.approx([v for point in source.points for v in point])


def test_clock_phase_of_exactly_a_ramp_reaches_the_rail():
    clock = Clock("CLK", 1.2).edge(1e-9, 0.06e-9).edge(1.1e-9, 0.06e-9)
    assert clock.points[-2] == pytest.approx((1.05e-9, 1.2))


def test_clock_edge_out_of_order_fails():
    clock = Clock("CLK", 1.2).edge(1e-9, 0.3e-9)
    with pytest.raises(ValueError):
        clock.edge(1e-9, 0.3e-9)
