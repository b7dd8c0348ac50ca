import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "kit_rules.py"


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit_rules = load_module("kit_rules", SCRIPT)
kit_rule_layouts = load_module("kit_rule_layouts", ROOT / "tests" / "cases" / "kit_rule_layouts.py")

PLACE = r"at \((?P<x>-?[\d.]+), (?P<y>-?[\d.]+)\) um"
LU_LINE = re.compile(rf"^LU\.b N\+ Activ {PLACE}: (?P<value>[\d.]+|no substrate tie)")
WIDE_LINE = re.compile(rf"^(?P<rule>\S+) (?P<layer>\S+) {PLACE}: space (?P<space>[\d.]+) um "
                       r"over a run of (?P<run>[\d.]+) um")
COUNT = re.compile(r"(\w+) = ([^,\s]+)")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return kit_rule_layouts.write_all(tmp_path_factory.mktemp("kit_rules"))


def run(capsys, *paths):
    status = kit_rules.main([str(path) for path in paths])
    results, violations = {}, []
    for line in capsys.readouterr().out.splitlines():
        lu = LU_LINE.match(line)
        wide = WIDE_LINE.match(line)
        if lu or wide:
            violations.append(line)
            continue
        path, _, counts = line.rpartition(": ")
        results[path] = {"violations": violations,
                         "counts": {name: float(value) for name, value in COUNT.findall(counts)},
                         "error": counts == "error"}
        violations = []
    assert not violations, "violation lines after the last closing line"
    return status, results


def one(capsys, layouts, name):
    status, results = run(capsys, layouts[name])
    assert list(results) == [str(layouts[name])]
    return status, results[str(layouts[name])]


# LU.B
# case, violations, farthest N+ point from a tie (um), place of the violation (um)
LU_CASES = [
    ("lu_strip_19p9", 0, 19.9, None),
    ("lu_strip_20p1", 1, 20.1, (21.1, 0.5)),
    ("lu_strip_21", 1, 21.0, (22.0, 0.5)),
    ("lu_diagonal_19p94", 0, 14.1 * math.sqrt(2), None),
    ("lu_diagonal_20p08", 1, 14.2 * math.sqrt(2), (15.2, 15.2)),
    ("lu_between_19p9", 0, 19.9, None),
    ("lu_between_20p1", 1, 20.1, (21.1, 0.5)),
    ("lu_guard_ring_19p9", 0, 19.9, None),
    ("lu_guard_ring_20p1", 1, 20.1, (0.0, 0.0)),
    ("lu_tie_in_nwell", 1, 26.0, (1.0, 0.5)),
    ("lu_tie_without_contact", 1, 23.0, (1.0, 0.5)),
]


@pytest.mark.parametrize("name, count, farthest, place", LU_CASES)
def test_lu_b_distance_and_verdict(capsys, layouts, name, count, farthest, place):
    status, result = one(capsys, layouts, name)
    assert status == (1 if count else 0)
    assert result["counts"]["lu_b_violations"] == count
    assert result["counts"]["wide_space_violations"] == 0
    assert result["counts"]["lu_b_farthest_um"] == pytest.approx(farthest, abs=0.002)
    assert len(result["violations"]) == count
    if place:
        match = LU_LINE.match(result["violations"][0])
        assert float(match["value"]) == pytest.approx(farthest, abs=0.002)
        assert float(match["x"]) == pytest.approx(place[0], abs=0.01)
        assert float(match["y"]) == pytest.approx(place[1], abs=0.01)


def test_each_failing_area_is_reported_on_itself(capsys, layouts):
    status, result = one(capsys, layouts, "lu_two_strips")
    assert status == 1
    assert result["counts"]["lu_b_violations"] == 2
    found = sorted((float(match["value"]), float(match["x"]), float(match["y"]))
                   for match in map(LU_LINE.match, result["violations"]))
    assert found[0] == pytest.approx((20.1, 21.1, 0.5), abs=0.01)
    assert found[1] == pytest.approx((math.hypot(21.0, 5.0), 22.0, 6.0), abs=0.01)
    assert result["counts"]["lu_b_farthest_um"] == pytest.approx(math.hypot(21.0, 5.0), abs=0.002)


@pytest.mark.parametrize("name", ["lu_in_nwell", "lu_not_nplus"])
def test_activ_that_is_not_nplus_outside_a_well_is_exempt(capsys, layouts, name):
    status, result = one(capsys, layouts, name)
    assert status == 0
    assert result["counts"]["nplus_areas"] == 0
    assert result["counts"]["substrate_ties"] == 1
    assert result["counts"]["lu_b_violations"] == 0


def test_nplus_without_any_tie_fails(capsys, layouts):
    status, result = one(capsys, layouts, "lu_no_tie")
    assert status == 1
    assert result["counts"]["lu_b_violations"] == 1
    assert result["counts"]["lu_b_farthest_um"] == math.inf
    assert "no substrate tie" in result["violations"][0]


def test_ties_need_a_contact_and_no_well(capsys, layouts):
    _, result = one(capsys, layouts, "lu_tie_without_contact")
    assert result["counts"]["substrate_ties"] == 1
    _, result = one(capsys, layouts, "lu_tie_in_nwell")
    assert result["counts"]["substrate_ties"] == 1


# WIDE-METAL SPACING
# case, expected violations as (rule, layer, space um, run um)
WIDE_CASES = [
    ("m1_space_0p21", [("M1.e", "Metal1", 0.21, 1.1)]),
    ("m1_space_0p22", []),
    ("m1_width_0p30", []),
    ("m1_run_1p0", []),
    ("m1_wide10_0p59", [("M1.f", "Metal1", 0.59, 10.1)]),
    ("m1_wide10_0p60", []),
    ("m1_wide10_run10", []),
    ("m1_width10_0p59", []),
    ("m1_notch", [("M1.e", "Metal1", 0.21, 1.5)]),
    ("m1_merged", [("M1.e", "Metal1", 0.21, 2.0)]),
    ("m1_hierarchy", [("M1.e", "Metal1", 0.21, 1.1)]),
    ("m1_wrong_layers", []),
    ("m1_m2_thresholds", []),
    ("mn_space_0p23", [(f"M{n}.e", f"Metal{n}", 0.23, 1.1) for n in (2, 3, 4, 5)]),
    ("mn_space_0p24", []),
    ("mn_width_0p39", []),
    ("mn_wide10_0p59", [(f"M{n}.f", f"Metal{n}", 0.59, 10.1) for n in (2, 3, 4, 5)]),
    ("tm2_space_4p9", [("TM2.bR", "TopMetal2", 4.9, 50.1)]),
    ("tm2_space_5p0", []),
    ("tm2_run_50", []),
    ("tm2_width_5p0", []),
]


@pytest.mark.parametrize("name, expected", WIDE_CASES)
def test_wide_space_figures_and_verdict(capsys, layouts, name, expected):
    status, result = one(capsys, layouts, name)
    assert status == (1 if expected else 0)
    assert result["counts"]["wide_space_violations"] == len(expected)
    assert result["counts"]["lu_b_violations"] == 0

    found = sorted((match["rule"], match["layer"], float(match["space"]), float(match["run"]))
                   for match in map(WIDE_LINE.match, result["violations"]))
    assert [item[:2] for item in found] == [item[:2] for item in sorted(expected)]
    for (_, _, space, run_length), (_, _, want_space, want_run) in zip(found, sorted(expected)):
        assert space == pytest.approx(want_space, abs=1e-4)
        assert run_length == pytest.approx(want_run, abs=1e-4)


def test_wide_space_place(capsys, layouts):
    _, result = one(capsys, layouts, "m1_space_0p21")
    match = WIDE_LINE.match(result["violations"][0])
    assert float(match["x"]) == pytest.approx(0.415, abs=0.005)
    assert float(match["y"]) == pytest.approx(0.55, abs=0.005)


# DAMAGED INPUT
@pytest.mark.parametrize("name", ["garbled", "truncated", "no_cell", "two_tops", "empty_top", "empty"])
def test_damaged_file_fails(capsys, layouts, name):
    status, result = one(capsys, layouts, name)
    assert status == 2
    assert result["error"]


def test_missing_file_fails(capsys, tmp_path):
    status, result = run(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert result[str(tmp_path / "absent.gds")]["error"]


def test_no_file_fails(capsys):
    assert kit_rules.main([]) == 2


# SEVERAL FILES
def test_worst_status_wins_in_either_order(capsys, layouts):
    clean, dirty, broken = layouts["m1_space_0p22"], layouts["m1_space_0p21"], layouts["garbled"]
    for order, status in (((clean, dirty), 1), ((dirty, clean), 1),
                          ((broken, clean), 2), ((dirty, broken), 2)):
        got, results = run(capsys, *order)
        assert got == status
        assert list(results) == [str(path) for path in order]
    _, results = run(capsys, dirty, clean)
    assert results[str(dirty)]["counts"]["wide_space_violations"] == 1
    assert results[str(clean)]["counts"]["wide_space_violations"] == 0


# COMMAND LINE
@pytest.mark.parametrize("name, status", [("lu_strip_19p9", 0), ("lu_strip_20p1", 1), ("garbled", 2)])
def test_exit_status_of_the_command(layouts, name, status):
    done = subprocess.run([sys.executable, str(SCRIPT), str(layouts[name])],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == status
    assert done.stdout.strip().splitlines()[-1].startswith(str(layouts[name]))
