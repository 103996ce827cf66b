"""layout/rules.py on small drawn cases with known answers (tests/cases/make_layout_cases.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = _load("rules", ROOT / "layout" / "rules.py")
cases = _load("make_layout_cases", ROOT / "tests" / "cases" / "make_layout_cases.py")


def _figure(lines, name):
    for line in lines:
        if line.startswith(name + " = "):
            return line.split(" = ", 1)[1].split()[0]
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("left, right, worst, fails", [
    (19.0, 5.0, 19.0, False), (5.0, 19.0, 19.0, False),
    (21.0, 5.0, 21.0, True), (5.0, 21.0, 21.0, True),
    (19.0, 21.0, 21.0, True), (21.0, 19.0, 21.0, True),
])
def test_latch_up_distance(tmp_path, left, right, worst, fails):
    gds = cases.latch_up(tmp_path / "lu.gds", left, right)
    lines, violations = rules.measure(gds)
    assert float(_figure(lines, "lu_b_worst_um")) == pytest.approx(worst, abs=0.01)
    assert any(v.startswith("LU.b") for v in violations) == fails
    assert rules.main(["rules", str(gds)]) == (1 if fails else 0)


def test_no_substrate_tie_is_a_violation(tmp_path):
    lines, violations = rules.measure(cases.no_tie(tmp_path / "none.gds"))
    assert _figure(lines, "lu_b_worst_um") == "inf"
    assert violations


SPACES = [("Metal1", 0.4, 5.0, 0.22)]
SPACES += [(f"Metal{n}", 0.5, 5.0, 0.24) for n in range(2, 6)]
SPACES += [(f"Metal{n}", 12.0, 15.0, 0.6) for n in range(2, 6)]
SPACES += [("TopMetal2", 6.0, 55.0, 5.0)]


@pytest.mark.parametrize("layer, width, run, limit", SPACES)
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("step, fails", [(-0.01, True), (0.01, False)])
def test_wide_line_space(tmp_path, layer, width, run, limit, wide_left, step, fails):
    space = round(limit + step, 3)
    gds = cases.wide_space(tmp_path / "w.gds", layer, width, run, space, wide_left)
    lines, violations = rules.measure(gds)
    rule = next(r for r in rules.WIDE if r[0] == layer and r[1] < width and r[3] == limit)
    name = f"space_{layer.lower()}_w{rule[1]:g}_um"
    assert float(_figure(lines, name)) == pytest.approx(space, abs=1e-6)
    assert bool(violations) == fails
    assert rules.main(["rules", str(gds)]) == (1 if fails else 0)


@pytest.mark.parametrize("layer, width, run, limit", [("Metal2", 0.5, 0.8, 0.24), ("Metal3", 12.0, 8.0, 0.6),
                                                      ("TopMetal2", 6.0, 45.0, 5.0)])
def test_a_short_run_takes_no_wide_space(tmp_path, layer, width, run, limit):
    gds = cases.wide_space(tmp_path / "short.gds", layer, width, run, limit - 0.02, True, length=run)
    lines, violations = rules.measure(gds)
    assert not any(layer in v and f"at least {limit:g}" in v for v in violations)


def test_a_narrow_line_takes_no_wide_space(tmp_path):
    gds = cases.wide_space(tmp_path / "narrow.gds", "Metal2", 0.38, 5.0, 0.22)
    lines, violations = rules.measure(gds)
    assert _figure(lines, "space_metal2_w0.39_um") == "none"
    assert not violations


def test_a_missing_layer_fails(tmp_path):
    gds = cases.latch_up(tmp_path / "nopsd.gds", 5.0, 5.0, leave_out=("pSD",))
    with pytest.raises(rules.RuleError, match="pSD"):
        rules.measure(gds)
    assert rules.main(["rules", str(gds)]) == 2


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no GDS"):
        rules.measure(tmp_path / "absent.gds")
    assert rules.main(["rules", str(tmp_path / "absent.gds")]) == 2


def test_a_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage, not a GDS stream")
    with pytest.raises(rules.RuleError, match="not a layout"):
        rules.measure(gds)
    assert rules.main(["rules", str(gds)]) == 2
