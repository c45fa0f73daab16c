import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, um
from kodyn import macro, template

BITS = 4
NAME = f"kodyn_mux8x{BITS}"
CASE = ROOT / "tests" / "cases" / f"{NAME}.toml"
OUT = ROOT / "build" / "tests" / NAME


def run_macro(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "kodyn", "macro", *args], cwd=cwd, capture_output=True, text=True)


def layer_rects(body):
    """Rectangles of a PORT or OBS group by layer, in nm."""
    layers, layer = {}, None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = layers.setdefault(words[1], [])
        elif words[:1] == ["RECT"]:
            layer.append(tuple(int(round(float(v) * 1000)) for v in words[1:5]))
    return layers


def read_lef(path):
    """SIZE and the rectangles of each pin by layer, in nm."""
    text = path.read_text()
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", text)
    pins = {name: layer_rects(body) for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M)}
    return (um(f"{size[1]} um"), um(f"{size[2]} um")), pins


@pytest.fixture(scope="module")
def built():
    shutil.rmtree(OUT, ignore_errors=True)
    result = run_macro("--inputs", "8", "--bits", str(BITS), "--out", str(OUT.relative_to(ROOT)))
    assert result.returncode == 0, result.stderr
    return read_lef(OUT / f"{NAME}.lef")


@pytest.fixture(scope="module")
def frame(template_doc):
    rows = {row["Item"]: um(row["Value"]) for row in template_doc["Macro"]}
    bit_places = {row["Cell"]: um(row["x"]) for row in template_doc["Bit cell"]}
    straps = {row["Strap"]: (row["Cell"], um(row["x"]), um(row["Landing y"])) for row in template_doc["Metal2 straps"]}
    pins = {(row["Cell"], row["Pin"]): um(row["x"]) for row in template_doc["Pins"]}
    tracks = {row["Signal"]: um(row["y"]) for row in template_doc["Metal3 tracks"]}
    height = {row["Item"]: um(row["Value"]) for row in template_doc["Rows and wells"]}["slice height"]
    return rows, bit_places, straps, pins, tracks, height


def centre(rect):
    return (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2


def slice_y(frame, i, local):
    rows, _, _, _, _, height = frame
    bottom = rows["margin below and above"] + i * height
    return bottom + (height - local if i % 2 else local)


# FRAME
def test_size_holds_slices_and_margins(built, frame):
    (width, height), _ = built
    rows, _, _, _, _, slice_height = frame
    assert width == rows["slice width"] + 2 * rows["margin left and right"]
    assert height == BITS * slice_height + 2 * rows["margin below and above"]


# STRAP PINS
def test_clock_and_select_pins_at_the_bottom(built, frame):
    _, pins = built
    rows, places, straps, _, _, _ = frame
    for strap, (cell, x, _) in straps.items():
        name = "CLK" if strap == "CLK" else f"RS[{strap[2:]}]"
        (rect,) = pins[name]["Metal2"]
        expected = rows["margin left and right"] + rows["kodyn_cpgmux8_x2, slice x"] + places[cell] + x
        assert centre(rect)[0] == expected, name
        assert rect[1] == 0 and rect[3] == rows["edge pin length"], name
        assert expected % template.M2_PITCH == 0


# TRACK PINS
def test_data_pins_on_their_tracks_at_the_left(built, frame):
    (width, _), pins = built
    rows, _, _, _, tracks, height = frame
    for k in range(8):
        for i in range(BITS):
            local = height if (i % 2 and k == 0) else tracks[f"D{k}"]
            (rect,) = pins[f"D{k}[{i}]"]["Metal3"]
            assert centre(rect)[1] == slice_y(frame, i, local), f"D{k}[{i}]"
            assert rect[0] == 0 and rect[2] == rows["edge pin length"]
            assert centre(rect)[1] % template.M3_PITCH == 0


def test_outputs_on_the_y_track_at_the_right(built, frame):
    (width, _), pins = built
    rows, _, _, _, tracks, _ = frame
    for i in range(BITS):
        (rect,) = pins[f"Y[{i}]"]["Metal3"]
        assert centre(rect)[1] == slice_y(frame, i, tracks["Y"])
        assert rect[2] == width and rect[0] == width - rows["edge pin length"]


def test_no_two_metal3_pins_share_a_track(built):
    _, pins = built
    left = [centre(layers["Metal3"][0])[1] for name, layers in pins.items() if name.startswith("D")]
    right = [centre(layers["Metal3"][0])[1] for name, layers in pins.items() if name.startswith("Y")]
    assert len(set(left)) == len(left) == 8 * BITS
    assert len(set(right)) == len(right) == BITS


# SUPPLIES
def test_supply_stripes_and_straps(built, frame):
    (width, height), pins = built
    rows, _, _, _, _, slice_height = frame
    for net, item in (("VSS", "VSS stripe centre, slice x"), ("VDD", "VDD stripe centre, slice x")):
        stripes = pins[net]["Metal4"]
        x = rows["margin left and right"] + rows[item]
        half = rows["stripe width"] // 2
        assert (x - half, 0, x + half, height) in stripes, net
        rails = [rows["margin below and above"] + i * slice_height for i in range(BITS + 1)
                 if (i % 2 == 1) == (net == "VDD")]
        straps = sorted(centre(rect)[1] for rect in pins[net]["Metal5"])
        assert straps == rails, net
        assert all(rect[2] - rect[0] == width for rect in pins[net]["Metal5"])


# COMMAND LINE
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def views(name):
    return {f"{name}{suffix}" for suffix in (".gds", ".lef", ".cdl", ".v", "_tracks.tcl", "_pdn.tcl",
                                                          "_tapcell.tcl")} | \
        {f"{name}_{corner}.lib" for corner in CORNERS}


def assert_every_view(out, bits):
    name = f"kodyn_mux8x{bits}"
    assert {path.name for path in out.iterdir()} == views(name)
    size, pins = read_lef(out / f"{name}.lef")
    assert len([pin for pin in pins if pin.startswith("Y[")]) == bits
    for corner in CORNERS:
        text = (out / f"{name}_{corner}.lib").read_text()
        assert f"cell ({name})" in text and f"bit_width : {bits};" in text
    assert f"output [{bits - 1}:0] Y;" in (out / f"{name}.v").read_text()


@pytest.mark.parametrize("bits", [1, 16, 64])
def test_every_view_is_written(tmp_path, bits):
    result = run_macro("--bits", str(bits), "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["out"]
    assert_every_view(tmp_path / "out", bits)


def test_every_view_of_the_four_bit_macro(built):
    assert_every_view(OUT, BITS)


def test_liberty_can_go_to_its_own_folder(tmp_path):
    result = run_macro("--bits", "2", "--out", str(tmp_path / "out"), "--lib-out", str(tmp_path / "lib"))
    assert result.returncode == 0, result.stderr
    assert {path.name for path in (tmp_path / "lib").iterdir()} == {f"kodyn_mux8x2_{corner}.lib" for corner in CORNERS}
    assert not list((tmp_path / "out").glob("*.lib"))


def refused(tmp_path, result):
    """A one-line error, and nothing written next to the output folder."""
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert not any(tmp_path.glob("out*")) and not any(tmp_path.glob(".kodyn-*"))
    return result.stderr


def test_missing_signoff_is_refused(tmp_path):
    (tmp_path / "bin").mkdir()
    environment = dict(os.environ, PATH=str(tmp_path / "bin"))
    result = subprocess.run([sys.executable, "-m", "kodyn", "macro", "--bits", "2", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert "signoff is not on PATH" in refused(tmp_path, result)


def test_missing_kit_is_refused(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "kodyn", "macro", "--bits", "2", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert "ihp-sg13g2" in refused(tmp_path, result)


def test_missing_package_is_refused(tmp_path):
    # A None entry in sys.modules makes every import of the package fail, as in
    # a Python without the project's environment.
    code = ("import sys; sys.modules['c4m'] = None; from kodyn.cli import main; "
            f"sys.exit(main(['macro', '--bits', '2', '--out', {str(tmp_path / 'out')!r}]))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert "make setup" in refused(tmp_path, result)


def test_failed_extraction_is_refused(tmp_path):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "signoff"
    fake.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: planted failure'\nexit 2\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    result = subprocess.run([sys.executable, "-m", "kodyn", "macro", "--bits", "2", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert "planted failure" in refused(tmp_path, result)


def test_bit_library_folder_without_a_corner_is_refused(tmp_path):
    (tmp_path / "empty").mkdir()
    result = run_macro("--bits", "2", "--out", str(tmp_path / "out"), "--bit-lib", str(tmp_path / "empty"))
    assert "no Liberty file" in refused(tmp_path, result)


def test_bit_library_without_the_bit_in_a_slice_is_refused(tmp_path):
    (tmp_path / "bare").mkdir()
    shutil.copy(ROOT / "lib" / "kodyn_typ_1p20V_25C.lib", tmp_path / "bare")
    result = run_macro("--bits", "2", "--out", str(tmp_path / "out"), "--bit-lib", str(tmp_path / "bare"))
    assert "no Liberty file of the bit in a slice" in refused(tmp_path, result)


def test_garbled_bit_library_is_refused(tmp_path):
    (tmp_path / "garbled" / "slice").mkdir(parents=True)
    text = (ROOT / "lib" / "slice" / "kodyn_slice_typ_1p20V_25C.lib").read_text()
    (tmp_path / "garbled" / "slice" / "kodyn_slice_typ_1p20V_25C.lib").write_text(text[: len(text) // 2])
    result = run_macro("--bits", "2", "--out", str(tmp_path / "out"), "--bit-lib", str(tmp_path / "garbled"))
    refused(tmp_path, result)


def test_layout_only_needs_no_signoff_and_writes_no_models(tmp_path):
    (tmp_path / "bin").mkdir()
    environment = dict(os.environ, PATH=str(tmp_path / "bin"))
    result = subprocess.run([sys.executable, "-m", "kodyn", "macro", "--bits", "2", "--layout-only",
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    suffixes = (".gds", ".lef", ".cdl", "_tracks.tcl", "_pdn.tcl", "_tapcell.tcl")
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(f"kodyn_mux8x2{s}" for s in suffixes)


@pytest.mark.parametrize("bits", [0, 65])
def test_bit_counts_past_the_ends_are_refused(tmp_path, bits):
    result = run_macro("--bits", str(bits), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and "1 to 64" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("place", ["out", "lib"])
def test_output_place_that_is_a_file_is_refused(tmp_path, place):
    (tmp_path / "taken").write_text("")
    options = {"out": str(tmp_path / "out"), "lib": str(tmp_path / "lib")}
    options[place] = str(tmp_path / "taken")
    result = run_macro("--bits", "2", "--out", options["out"], "--lib-out", options["lib"])
    assert result.returncode != 0
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and "taken is a file, not a folder" in message[0]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["taken"]


def test_output_place_under_a_file_is_refused(tmp_path):
    (tmp_path / "taken").write_text("")
    result = run_macro("--bits", "2", "--out", str(tmp_path / "out"), "--lib-out", str(tmp_path / "taken" / "lib"))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and "is a file, not a folder" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["taken"]


@pytest.mark.parametrize("drive", ["4", "1", "3"])
def test_other_drive_is_refused(tmp_path, drive):
    result = run_macro("--drive", drive, "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and f"--drive {drive}" in message[0] and "not built yet" in message[0]
    assert not any(tmp_path.iterdir())


def test_drive_two_is_the_default(tmp_path):
    result = run_macro("--bits", "1", "--drive", "2", "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert_every_view(tmp_path / "out", 1)


def test_verilog_names_the_point_of_its_delays(built):
    head = (OUT / f"{NAME}.v").read_text().splitlines()[:2]
    assert "at 20 ps input slew and 100 fF on Y" in head[1]
    assert "20 ps on the data pin and 20 ps on CLK" in head[1]


@pytest.mark.parametrize("inputs", [16, 7])
def test_other_fan_in_is_refused(tmp_path, inputs):
    result = run_macro("--inputs", str(inputs), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and "not built yet" in message[0]
    assert not (tmp_path / "out").exists()
    assert not any(tmp_path.iterdir())


# TAPS
def test_tap_reach_of_the_slice():
    assert macro.tap_gaps(template.SLICE, template.WIDTHS) <= template.TAP_REACH


def test_tap_reach_just_past_the_limit():
    widths = {"kodyn_tap": 960, "wide": 2 * template.TAP_REACH + 10}
    cells = (("kodyn_tap", 0), ("wide", 960), ("kodyn_tap", 960 + widths["wide"]))
    assert macro.tap_gaps(cells, widths) == template.TAP_REACH + 5
    widths["wide"] = 2 * template.TAP_REACH
    cells = (("kodyn_tap", 0), ("wide", 960), ("kodyn_tap", 960 + widths["wide"]))
    assert macro.tap_gaps(cells, widths) == template.TAP_REACH


def test_tap_reach_of_an_open_slice_end():
    widths = {"kodyn_tap": 960, "wide": 5000}
    assert macro.tap_gaps((("kodyn_tap", 0), ("wide", 960)), widths) == 5000
    assert macro.tap_gaps((("wide", 0), ("kodyn_tap", 5000)), widths) == 5000
    with pytest.raises(ValueError):
        macro.tap_gaps((("wide", 0),), widths)


# EXTRACTION
def test_four_bit_macro_extracts(built):
    result = subprocess.run(["signoff", "extract", str(CASE.relative_to(ROOT)), NAME], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (ROOT / "build" / "extracted" / f"{NAME}.spice").read_text()
    ports = re.search(rf"^\.subckt {NAME} (.*)$", netlist, re.M | re.I)[1].split()
    assert ports[:2] == ["CLK", "RS[0]"] and ports[-BITS - 2:] == [f"Y[{i}]" for i in range(BITS)] + ["VDD", "VSS"]
    devices = re.findall(r"^X\S* .* (sg13_lv_[np]mos) ", netlist, re.M)
    bit = (ROOT / "build" / "extracted" / "kodyn_cpgmux8_x2.spice").read_text()
    assert len(devices) == BITS * len(re.findall(r"^X\S* .* sg13_lv_[np]mos ", bit, re.M))


def test_crossed_data_wires_are_refused(built, tmp_path):
    schematic = OUT / f"{NAME}.cdl"
    good = schematic.read_text()
    try:
        crossed = good.replace("D0[1] D1[1]", "D1[1] D0[1]", 1)
        assert crossed != good
        schematic.write_text(crossed)
        result = subprocess.run(["signoff", "extract", str(CASE.relative_to(ROOT)), NAME], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "does not match" in result.stdout + result.stderr
    finally:
        schematic.write_text(good)


# OBSTRUCTIONS
def read_obstructions(path):
    """Rectangles of the OBS group by layer, in nm."""
    return layer_rects(re.search(r"^  OBS\n(.*?)^  END$", path.read_text(), re.S | re.M)[1])


def region(rects):
    return db.Region([db.Box(*rect) for rect in rects]).merged()


@pytest.mark.parametrize("layer, space", [("Metal1", 180), ("Metal2", 210), ("Metal3", 210), ("Metal4", 210), ("Metal5", 210)])
def test_every_metal_is_covered_but_the_pins(built, layer, space):
    (width, height), pins = built
    blocked = region(read_obstructions(OUT / f"{NAME}.lef")[layer])
    pinned = region([rect for layers in pins.values() for rect in layers.get(layer, [])])
    outline = db.Region(db.Box(0, 0, width, height))
    assert (blocked & pinned).is_empty()
    assert (outline - blocked - pinned.sized(space)).is_empty()
    assert (blocked - outline).is_empty()


def test_metal5_is_open_only_over_the_supply_straps(built):
    _, pins = built
    blocked = region(read_obstructions(OUT / f"{NAME}.lef")["Metal5"])
    straps = region(pins["VDD"]["Metal5"] + pins["VSS"]["Metal5"])
    assert (blocked & straps).is_empty()
    assert not any("Metal5" in layers for name, layers in pins.items() if name not in ("VDD", "VSS"))


def test_every_signal_pin_meets_an_edge(built):
    (width, height), pins = built
    for name, layers in pins.items():
        if name in ("VDD", "VSS"):
            continue
        for rects in layers.values():
            assert all(rect[0] == 0 or rect[1] == 0 or rect[2] == width for rect in rects), name
