import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from droop import layout_rules as lr

ROOT = Path(__file__).resolve().parents[1]
M1, M3, TM2 = lr.METALS["Metal1"], lr.METALS["Metal3"], lr.METALS["TopMetal2"]


# DRAWING

def draw(path, shapes, top="top"):
    """shapes: (layer, (x1, y1, x2, y2)) in um; written as GDS."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for ld, box in shapes:
        cell.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    ly.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [(lr.ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(lr.ACTIV, (x1, y1, x2, y2)), (lr.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def run_lu_b(tmp_path, shapes):
    layout, cell = lr.load(draw(tmp_path / "t.gds", shapes), "top")
    return lr.lu_b(layout, cell)


def run_wide(tmp_path, shapes):
    layout, cell = lr.load(draw(tmp_path / "t.gds", shapes), "top")
    return {w.rule.rule: w for w in lr.wide_spacing(layout, cell)}


def mirror(shapes):
    return [(ld, (-x2, y1, -x1, y2)) for ld, (x1, y1, x2, y2) in shapes]


# LU.b

@pytest.mark.parametrize("gap, bad", [(19.9, 0), (20.1, 1)])
def test_tie_from_far_edge(tmp_path, gap, bad):
    # N+ 10 um long; the tie's near edge is gap from its far edge
    r = run_lu_b(tmp_path, nplus(0, 0, 10, 2) + tie(10 - gap - 0.5, 0, 10 - gap, 2))
    assert r.worst_um == pytest.approx(gap, abs=0.003)
    assert r.violations == bad and r.nplus == 1 and r.ties == 1


def test_long_strip_touching_tie(tmp_path):
    # butted: the tie's pSD takes the strip's first 0.1 um
    r = run_lu_b(tmp_path, tie(-1, 0, 0, 1) + nplus(0, 0, 25, 1))
    assert r.worst_um == pytest.approx(24.9, abs=0.003)
    assert (r.violations, r.nplus, r.ties) == (1, 1, 1)
    assert r.worst_xy_um[0] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("x, bad", [(13, 0), (14, 1)])
def test_tie_distance_is_euclidean(tmp_path, x, bad):
    # far corner (x+1, x+2) from the tie's corner (1, 1): 19.10 or 20.52 um
    r = run_lu_b(tmp_path, tie(0, 0, 1, 1) + nplus(x, x + 1, x + 1, x + 2))
    assert r.worst_um == pytest.approx(math.hypot(x, x + 1), abs=0.005)
    assert r.violations == bad


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    near = nplus(6, 0, 8, 2) + tie(0, 0, 1, 2)
    far = nplus(100, 0, 102, 2)
    r = run_lu_b(tmp_path, near + far + [(lr.NWELL, (99, -1, 103, 3))])
    assert r.worst_um == pytest.approx(7.0, abs=0.003)
    assert (r.violations, r.nplus) == (0, 1)
    r = run_lu_b(tmp_path, near + far)
    assert r.worst_um == pytest.approx(101.0, abs=0.003)
    assert (r.violations, r.nplus) == (1, 2)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    r = run_lu_b(tmp_path, nplus(0, 0, 2, 2) + tie(5, 0, 6, 2) + [(lr.NWELL, (4, -1, 7, 3))]
                 + tie(-31, 0, -30, 2))
    assert r.worst_um == pytest.approx(32.0, abs=0.003)
    assert (r.violations, r.ties) == (1, 1)


def test_pwell_block_takes_nplus_out(tmp_path):
    r = run_lu_b(tmp_path, nplus(0, 0, 2, 2) + tie(-51, 0, -50, 2) + nplus(-45, 0, -40, 2)
                 + [(lr.PWELL_BLOCK, (-1, -1, 3, 3))])
    assert r.worst_um == pytest.approx(10.0, abs=0.003)
    assert (r.violations, r.nplus) == (0, 1)


A = nplus(0, 0, 2, 2) + tie(-4, 0, -3, 2)  # worst 5
B = nplus(200, 0, 202, 2) + tie(214, 0, 215, 2)  # worst 14


@pytest.mark.parametrize("shapes", [A + B, B + A, mirror(A + B), mirror(B + A),
                                    A[:1] + B[:1] + A[1:] + B[1:], B[1:] + A[1:] + B[:1] + A[:1]])
def test_worst_of_two(tmp_path, shapes):
    r = run_lu_b(tmp_path, shapes)
    assert r.worst_um == pytest.approx(14.0, abs=0.003)
    assert (r.violations, r.nplus, r.ties) == (0, 2, 2)
    assert abs(r.worst_xy_um[0]) == pytest.approx(200.0, abs=0.01)


def test_no_tie_is_a_violation(tmp_path):
    r = run_lu_b(tmp_path, nplus(0, 0, 2, 2) + nplus(10, 0, 12, 2))
    assert math.isinf(r.worst_um) and r.violations == 2


def test_no_active_is_an_error(tmp_path):
    with pytest.raises(lr.LayoutError, match="Activ"):
        run_lu_b(tmp_path, [(M1, (0, 0, 1, 1))])


def test_ties_alone_pass(tmp_path):
    r = run_lu_b(tmp_path, tie(0, 0, 1, 1))
    assert (r.worst_um, r.violations, r.nplus, r.ties) == (0.0, 0, 0, 1)


# WIDE-LINE SPACING

def pair(ld, width, space, run, length, narrow):
    """A wide line on the left, a narrow one at space to its right over run."""
    return [(ld, (0, 0, width, length)), (ld, (width + space, 1, width + space + narrow, 1 + run))]


# layer, e rule, f rule, space, width, run, narrow width, wide line length
LAYERS = [(M1, "M1.e", "M1.f", 0.22, 0.30, 1.0, 0.2, 5),
          (M3, "M3.e", "M3.f", 0.24, 0.39, 1.0, 0.2, 5),
          (TM2, "TM2.bR", None, 5.0, 5.0, 50.0, 2.0, 60)]
# space, width, run offsets from the thresholds; expected violations
CASES = {"space_under": (-0.01, 0.01, 1.0, 1), "space_over": (0.01, 0.01, 1.0, 0),
         "width_over": (-0.01, 0.01, 0.05, 1), "width_under": (-0.01, -0.01, 0.05, 0),
         "run_over": (-0.01, 0.05, 0.05, 1), "run_under": (-0.01, 0.05, -0.05, 0)}


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("layer", LAYERS, ids=lambda t: t[1])
def test_wide_space(tmp_path, layer, case, side):
    ld, rule, _, space, width, run, narrow, length = layer
    ds, dw, dr, bad = CASES[case]
    if ld == TM2:
        ds, dw, dr = 10 * ds, 10 * dw, 10 * dr
    shapes = pair(ld, width + dw, space + ds, run + dr, length, narrow)
    w = run_wide(tmp_path, shapes if side == "left" else mirror(shapes))
    assert w[rule].violations == bad
    assert sum(x.violations for x in w.values()) == bad
    if case in ("width_under", "run_under"):
        assert math.isinf(w[rule].least_um)
    else:
        assert w[rule].least_um == pytest.approx(space + ds, abs=1e-6)


# space, width, run of the 10 um rule; expected violations of .f
WIDE10 = {"space_under": (0.55, 10.2, 10.5, 1), "space_over": (0.65, 10.2, 10.5, 0),
          "width_under": (0.55, 9.8, 10.5, 0), "run_under": (0.55, 10.2, 9.5, 0)}


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("case", WIDE10)
@pytest.mark.parametrize("layer", LAYERS[:2], ids=lambda t: t[1])
def test_wide_space_10um(tmp_path, layer, case, side):
    ld, e_rule, f_rule, *_ = layer
    space, width, run, bad = WIDE10[case]
    shapes = pair(ld, width, space, run, 12, 0.2)
    w = run_wide(tmp_path, shapes if side == "left" else mirror(shapes))
    assert (w[f_rule].violations, w[e_rule].violations) == (bad, 0)
    assert w[e_rule].least_um == pytest.approx(space, abs=1e-6)
    if bad or case == "space_over":
        assert w[f_rule].least_um == pytest.approx(space, abs=1e-6)
    else:
        assert math.isinf(w[f_rule].least_um)


def test_two_wide_lines_counted_once(tmp_path):
    # 0.20 passes M1.b (0.18); the kit's shielded M1.e misses it
    w = run_wide(tmp_path, [(M1, (0, 0, 0.5, 5)), (M1, (0.7, 0, 1.2, 5))])
    assert (w["M1.e"].violations, w["M1.e"].least_um) == (1, pytest.approx(0.2, abs=1e-6))


def test_unequal_gaps_least_picked(tmp_path):
    left = [(M3, (-0.2 - 0.3, 0, -0.3, 5))]
    right = [(M3, (0.5 + 0.25, 0, 0.5 + 0.45, 5))]
    for shapes in ([(M3, (0, 0, 0.5, 5))] + left + right, right + left + [(M3, (0, 0, 0.5, 5))]):
        w = run_wide(tmp_path, shapes)
        assert w["M3.e"].violations == 0
        assert w["M3.e"].least_um == pytest.approx(0.25, abs=1e-6)
        w = run_wide(tmp_path, mirror(shapes))
        assert w["M3.e"].least_um == pytest.approx(0.25, abs=1e-6)


def test_inductor_not_wide_on_topmetal2(tmp_path):
    shapes = pair(TM2, 6.0, 4.0, 55.0, 60, 2.0)
    assert run_wide(tmp_path, shapes)["TM2.bR"].violations == 1
    w = run_wide(tmp_path, shapes + [(lr.IND, (-1, -1, 7, 61))])
    assert w["TM2.bR"].violations == 0


def test_no_metal_is_an_error(tmp_path):
    with pytest.raises(lr.LayoutError, match="Metal1"):
        run_wide(tmp_path, nplus(0, 0, 1, 1))


# THE KIT'S OWN DEFINITIONS

def kit_drc():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    d = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    assert d.is_dir(), f"kit DRC deck not found under {root}"
    return d


def test_layers_match_kit_deck():
    text = (kit_drc() / "rule_decks" / "layers_def.drc").read_text()
    kit = {m[1]: (int(m[2]), int(m[3]))
           for m in re.finditer(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    ours = {"activ_drw": lr.ACTIV, "nsd_block": lr.NSD_BLOCK, "psd_drw": lr.PSD, "ind_drw": lr.IND,
            "nwell_drw": lr.NWELL, "pwell_block": lr.PWELL_BLOCK, "digisub_drw": lr.DIGISUB,
            "metal1_drw": M1, "metal2_drw": lr.METALS["Metal2"], "metal3_drw": M3,
            "metal4_drw": lr.METALS["Metal4"], "metal5_drw": lr.METALS["Metal5"],
            "topmetal2_drw": TM2}
    assert {k: kit.get(k) for k in ours} == ours


def test_derivations_match_kit_deck():
    deck = re.sub(r"\s+", " ", (kit_drc() / "ihp-sg13g2.drc").read_text())
    for form in ("pwell_allowed = CHIP.not(pwell_block)",
                 "digisub_gap = digisub_drw.not(digisub_drw.sized(-1.nm))",
                 "pwell = pwell_allowed.not(nwell_drw).not(digisub_gap)",
                 "nactiv = activ_drw.not(psd_drw.join(nsd_block))", "pactiv = activ_drw.and(psd_drw)",
                 "ptap = pactiv.and(pwell)", "nact_fet = nactiv.and(pwell)"):
        assert form in deck, form


def test_values_match_kit_rules():
    rules = json.loads((kit_drc() / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules["LU_b"] == lr.LU_B_UM
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for r in lr.WIDE_RULES:
        k = keys.get(r.rule, "Mn_" + r.rule[-1])
        assert (rules[k], rules[k + "_w"], rules[k + "_cr"]) == (r.space_um, r.width_um, r.run_um), r.rule
    assert len(lr.WIDE_RULES) == 11


# COMMAND LINE

def clean_layout(path):
    return draw(path, nplus(0, 0, 2, 2) + tie(-4, 0, -3, 2) + pair(M1, 0.5, 0.3, 2.0, 5, 0.2))


def figures(out):
    lines = out.strip().splitlines()
    assert lines and all(re.fullmatch(r"\w+ = \S+", x) for x in lines), out
    return {k: float(v) for k, v in (x.split(" = ") for x in lines)}


def test_cli_clean(tmp_path, capsys):
    assert lr.main([str(clean_layout(tmp_path / "c.gds")), "--top", "top"]) == 0
    f = figures(capsys.readouterr().out)
    assert f["lu_b_worst_um"] == pytest.approx(5.0, abs=0.003)
    assert f["m1_e_least_um"] == pytest.approx(0.3, abs=1e-6)
    assert (f["lu_b_violations"], f["wide_space_violations"]) == (0, 0)


def test_cli_violation(tmp_path, capsys):
    gds = draw(tmp_path / "v.gds", nplus(0, 0, 2, 2) + tie(-4, 0, -3, 2) + pair(M3, 0.5, 0.22, 2.0, 5, 0.2))
    assert lr.main([str(gds), "--top", "top"]) == 1
    f = figures(capsys.readouterr().out)
    assert (f["m3_e_violations"], f["wide_space_violations"], f["lu_b_violations"]) == (1, 1, 0)


def test_cli_no_tie_fails(tmp_path, capsys):
    gds = draw(tmp_path / "n.gds", nplus(0, 0, 2, 2) + pair(M1, 0.5, 0.3, 2.0, 5, 0.2))
    assert lr.main([str(gds), "--top", "top"]) == 1
    f = figures(capsys.readouterr().out)
    assert math.isinf(f["lu_b_worst_um"]) and f["lu_b_violations"] == 1


def bad_inputs(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a GDS stream\n" * 20)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(clean_layout(tmp_path / "whole.gds").read_bytes()[:100])
    return {"missing": (tmp_path / "none.gds", "top"), "garbled": (garbled, "top"),
            "empty": (empty, "top"), "truncated": (truncated, "top"),
            "no_top": (tmp_path / "whole.gds", "core"),
            "no_active": (draw(tmp_path / "m.gds", pair(M1, 0.5, 0.3, 2.0, 5, 0.2)), "top"),
            "no_metal": (draw(tmp_path / "a.gds", nplus(0, 0, 2, 2) + tie(-4, 0, -3, 2)), "top")}


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "truncated", "no_top", "no_active",
                                  "no_metal"])
def test_cli_bad_input_fails(tmp_path, capsys, case):
    gds, top = bad_inputs(tmp_path)[case]
    with pytest.raises(lr.LayoutError):
        lr.measure(gds, top)
    assert lr.main([str(gds), "--top", top]) == 2
    out = capsys.readouterr()
    assert out.out == "" and "error" in out.err


def test_module_entry(tmp_path):
    gds = clean_layout(tmp_path / "c.gds")
    cmd = [sys.executable, "-m", "droop.layout_rules"]
    ok = subprocess.run(cmd + [str(gds), "--top", "top"], cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert figures(ok.stdout)["lu_b_violations"] == 0
    bad = subprocess.run(cmd + [str(tmp_path / "none.gds"), "--top", "top"], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode == 2 and bad.stdout == ""
