"""LU.b tie distance and wide-line spacing on a drawn SG13G2 layout, as the kit's KLayout deck defines them."""
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# LAYERS (layer, datatype), as the kit's deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0
CIRCLE_POINTS = 256  # tie growth polygon; inscribed, so distances read high by < 0.01 %


class WideRule(NamedTuple):
    rule: str  # the kit's rule name
    layer: str
    space_um: float  # least space beside the wide part
    width_um: float  # wide means wider than this
    run_um: float  # parallel run more than this
    window_um: float  # search distance of the least-spacing figure


# M1.e, M1.f (5.16), Mn.e, Mn.f (5.17), TM2.bR (5.25)
WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.22, 0.30, 1.0, 0.88),
    WideRule("M1.f", "Metal1", 0.60, 10.0, 10.0, 2.4),
    *(r for n in range(2, 6) for r in (
        WideRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0, 0.96),
        WideRule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0, 2.4))),
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 20.0),
)


class LayoutError(Exception):
    """The layout cannot be judged."""


class LuB(NamedTuple):
    worst_um: float  # largest distance from a point of N+ to its nearest tie; inf with no tie
    violations: int  # N+ shapes with some part beyond LU_B_UM
    nplus: int
    ties: int
    worst_xy_um: tuple  # near the farthest point; None without N+ or ties


class Wide(NamedTuple):
    rule: WideRule
    violations: int  # facing edge pairs closer than the rule
    least_um: float  # least space within the window; inf when none


# READING

def load(path, top):
    """Read a GDS (or any KLayout stream) and return (layout, top cell)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise LayoutError(f"{path}: unreadable: {e}") from None
    cell = layout.cell(top) if layout.has_cell(top) else None
    if cell is None:
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: no cell {top!r} (top cells: {tops})")
    return layout, cell


def region(layout, cell, ld):
    """Flat merged region of one layer below cell; empty when the layer is absent."""
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(index))
    r.merge()
    return r


# LU.b

def lu_b_layers(layout, cell):
    """(N+ in p-well, substrate ties, any active) as the kit's deck derives them."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    # pwell = extent - PWell:block - NWell - a 1 nm ring inside DigiSub's edge
    not_pwell = (region(layout, cell, PWELL_BLOCK) + region(layout, cell, NWELL)
                 + (digisub - digisub.sized(-max(1, round(0.001 / layout.dbu))))).merged()
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv - not_pwell, pactiv - not_pwell, activ


def grown(ties, r):
    """Ties grown by r dbu (Euclidean; polygon inscribed in the circle)."""
    if r <= 0:
        return ties.dup()
    pts = [db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                    round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
           for k in range(CIRCLE_POINTS)]
    return ties.minkowski_sum(db.Polygon(pts))


def lu_b(layout, cell, limit_um=LU_B_UM):
    """LU.b on every point of N+: the kit's deck flags only an N+ shape wholly beyond the limit."""
    nplus, ties, activ = lu_b_layers(layout, cell)
    if activ.is_empty():
        raise LayoutError("no Activ (1/0): LU.b has nothing to judge")
    n_shapes, n_ties = nplus.count(), ties.count()
    if nplus.is_empty():
        return LuB(0.0, 0, 0, n_ties, None)
    if ties.is_empty():
        return LuB(math.inf, n_shapes, n_shapes, 0, None)
    dbu = layout.dbu
    limit = round(limit_um / dbu)
    violations = nplus.interacting(nplus - grown(ties, limit)).count()
    # bisection on the growth that covers all N+: hi covered, lo not
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    rest = nplus - ties
    while hi - lo > 1:
        mid = (lo + hi) // 2
        left = nplus - grown(ties, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
    c = rest.bbox().center()
    return LuB(hi * dbu, violations, n_shapes, n_ties, (c.x * dbu, c.y * dbu))


# WIDE-LINE SPACING

def edge_key(e):
    a, b = (e.p1.x, e.p1.y), (e.p2.x, e.p2.y)
    return min(a, b), max(a, b)


def wide_pairs(metal, wide, d, run):
    """The kit's metal.sep(wide, d, projection_limits(run + 1 dbu, nil)), but transparent.

    Shielded, as the kit's deck runs it, a wide line's own metal edge shields its wide edge,
    and a gap between two wide lines is never measured.
    """
    return metal.separation_check(wide, d, False, db.Region.Euclidian, None, run + 1, None, False)


def wide_check(layout, cell, rule):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[rule.layer])
    body = metal - region(layout, cell, IND) if rule.rule == "TM2.bR" else metal
    # opening by half the width keeps the parts wider than it
    half = round(rule.width_um / 2 / dbu)
    wide = body.sized(-half).sized(half)
    run = round(rule.run_um / dbu)
    hits = wide_pairs(metal, wide, round(rule.space_um / dbu), run)
    # a gap between two wide lines is found from both sides: count it once
    gaps = {tuple(sorted((edge_key(p.first), edge_key(p.second)))) for p in hits.each()}
    near = [p.distance() for p in wide_pairs(metal, wide, round(rule.window_um / dbu), run).each()]
    return Wide(rule, len(gaps), min(near) * dbu if near else math.inf)


def wide_spacing(layout, cell):
    present = [n for n, ld in METALS.items() if not region(layout, cell, ld).is_empty()]
    if not present:
        raise LayoutError("no Metal1 to TopMetal2: wide-line spacing has nothing to judge")
    return [wide_check(layout, cell, r) for r in WIDE_RULES]


# REPORT

def figure_name(rule):
    return rule.lower().replace(".", "_")


def measure(path, top):
    """All figures as an ordered dict; raises LayoutError when the layout cannot be judged."""
    layout, cell = load(path, top)
    lub = lu_b(layout, cell)
    wides = wide_spacing(layout, cell)
    out = {"lu_b_nplus_shapes": lub.nplus, "lu_b_ties": lub.ties,
           "lu_b_worst_um": lub.worst_um, "lu_b_violations": lub.violations}
    if lub.worst_xy_um:
        out["lu_b_worst_x_um"], out["lu_b_worst_y_um"] = lub.worst_xy_um
    for w in wides:
        out[figure_name(w.rule.rule) + "_violations"] = w.violations
        out[figure_name(w.rule.rule) + "_least_um"] = w.least_um
    out["wide_space_violations"] = sum(w.violations for w in wides)
    return out


def fmt(v):
    return str(v) if isinstance(v, int) else ("inf" if math.isinf(v) else f"{v:.3f}")


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m droop.layout_rules",
        description="LU.b tie distance and wide-line spacing on an SG13G2 GDS, as name = number lines",
        epilog="exit 0: every rule holds; 1: a violation; 2: the layout cannot be judged")
    ap.add_argument("gds")
    ap.add_argument("--top", required=True, help="top cell name")
    args = ap.parse_args(argv)
    try:
        figures = measure(args.gds, args.top)
    except LayoutError as e:
        print(f"layout_rules: error: {e}", file=sys.stderr)
        return 2
    for name, v in figures.items():
        print(f"{name} = {fmt(v)}")
    failed = figures["lu_b_violations"] + figures["wide_space_violations"]
    if failed:
        print(f"layout_rules: {failed} violation(s)", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
