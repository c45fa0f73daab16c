import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARIES = {
    "typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "kodyn_typ_1p20V_25C.lib"),
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "kodyn_slow_1p08V_125C.lib"),
}


class ReportError(ValueError):
    pass


def sections(text):
    found = dict(re.findall(r"^== (\w[\w ]*)\n(.*?)(?=^== )", text, re.S | re.M))
    for name in ("max", "min", "bit checks"):
        if name not in found:
            raise ReportError(f"report section {name!r} is missing")
    return found


def path_summary(section):
    """Start, end, check and slack of the one path that a report_checks section shows."""
    if "No paths found" in section:
        raise ReportError("no path")
    start = re.search(r"^Startpoint: (\S+)", section, re.M)
    end = re.search(r"^Endpoint: (\S+)", section, re.M)
    check = re.search(r"library (setup|hold|removal|recovery) time", section)
    slack = re.search(r"^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)", section, re.M)
    if not (start and end and check and slack):
        raise ReportError("a path report lacks its start, end, check or slack")
    return {"start": start[1], "end": end[1], "check": check[1], "slack": float(slack[1]), "met": slack[2] == "MET",
            "rising_y": bool(re.search(r"\^\s+bit/Y \(kodyn_cpgmux8_x2\)", section))}


def run_sta(tmp_path, corner, kodyn_lib=None):
    kit_name, kodyn_name = LIBRARIES[corner]
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / kit_name
    environment = dict(os.environ, KIT_LIB=str(kit), KODYN_LIB=str(kodyn_lib or ROOT / "lib" / kodyn_name),
                       NETLIST=str(CASES / "sta_path.v"))
    result = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "sta_path.tcl")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise ReportError(f"sta failed: {result.stderr.strip()[-300:]}")
    return result.stdout


@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_data_to_rising_y_is_timed_at_the_falling_edge_flop(tmp_path, corner):
    found = sections(run_sta(tmp_path, corner))
    setup, hold = path_summary(found["max"]), path_summary(found["min"])
    for path, check in ((setup, "setup"), (hold, "hold")):
        assert path["start"] == "launch_d" and path["end"] == "capture"
        assert path["check"] == check and path["rising_y"] and path["met"], path
    checks = path_summary(found["bit checks"])
    assert checks["end"] == "bit" and checks["check"] in ("hold", "removal") and checks["met"], checks


def test_preset_arcs_alone_leave_rising_y_untimed(tmp_path):
    text = (ROOT / "lib" / LIBRARIES["typ"][1]).read_text()
    stripped = text.replace("timing_type : combinational_rise;", "timing_type : preset;")
    assert stripped != text
    path = tmp_path / "preset_only.lib"
    path.write_text(stripped)
    found = sections(run_sta(tmp_path, "typ", path))
    with pytest.raises(ReportError):
        path_summary(found["max"])


def test_report_without_a_section_or_slack_fails():
    with pytest.raises(ReportError):
        sections("== max\nStartpoint: a\n== end\n")
    with pytest.raises(ReportError):
        path_summary("Startpoint: launch_d\nEndpoint: capture\nlibrary setup time\n")
