import pytest

from kodyn.stimulus import END, Source, constant, ramp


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
