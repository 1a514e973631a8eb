"""Tests of droop.size on the built ss_cold gm/ID tables and the cells' netlists."""
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from droop import gmid, size

REPO = Path(__file__).resolve().parents[1]
TABLES = REPO / gmid.DEFAULT_ROOT
MOS_IN_CELLS = 84  # bias 24, preamp 24, buffer 4, tap_mux 32, core 0


@pytest.fixture(scope="module")
def tables():
    missing = [f"{size.CORNER}_{d}.csv" for d in gmid.DEVICES if not (TABLES / f"{size.CORNER}_{d}.csv").is_file()]
    if missing:
        pytest.fail(f"{TABLES}: {', '.join(missing)} missing; build them with "
                    f"`python3 -m droop.gmid --out {gmid.DEFAULT_ROOT}`")
    return size.tables_at(TABLES)


@pytest.fixture
def cells(tmp_path):
    """A copy of the repository's cells under tmp_path, to edit."""
    shutil.copytree(REPO / "cells", tmp_path / "cells")
    return tmp_path


def edit(root, cell, old, new):
    path = root / "cells" / f"{cell}.sp"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {path}"
    path.write_text(text.replace(old, new))


def test_netlists_match_table(tables):
    sized = size.check_netlists(REPO, tables)
    held = {(s.row.block, d) for s in sized for d in s.row.devices}
    found = {}
    for c in size.ANALOG_CELLS:
        found.update(size.netlist_widths(REPO / "cells" / f"{c}.sp"))
    assert len(found) == MOS_IN_CELLS and held == set(found)
    for s in sized:
        if s.row.biased:
            assert abs(s.w_table - s.row.w_um) <= size.tolerance_um(s.row.w_um), s.row.devices


def test_cell_comment_gm_id_refused(tables):
    # the pair's comment says gm/ID 14; the table gives 51.2 um for it, the cell draws 48 um
    rows = tuple(r._replace(gm_id=14.0) if "XMPA1" in r.devices else r for r in size.ROWS)
    with pytest.raises(size.SizingError) as e:
        size.check_netlists(REPO, tables, rows)
    assert "preamp XMPA1: netlist W 48 um, 51.206 um from the ss_cold table at gm/ID 14 L 0.5 um 80 uA" in str(e.value)


def test_point_at_inverts_table(tables):
    pm = tables["pmos"]
    for l, g in ((0.5, 13.6), (1.0, 18.5), (0.75, 9.0)):
        p = size.point_at(pm, l, pm.at(l, g).id_w)
        assert p.gm_id == pytest.approx(g, abs=1e-6)
    with pytest.raises(size.SizingError, match="outside the table's gm/ID"):
        size.point_at(pm, 1.0, 1e-13)


def test_design_headroom(tables):
    cases = size.headroom(tables=tables)
    by = {(c.mode, c.case): c for c in cases}
    assert len(by) == 6
    # op point of bias and core, ss -40 C, 1.08 V, fast: VCS 0.926, 0.908, 0.889 V; tail
    # |VDS| - vdss 41 mV at idle; the model's VCS comes within 10 mV of it
    for case, vcs in (("idle", 0.926), ("trip", 0.908), ("below", 0.889)):
        assert by["fast", case].vcs == pytest.approx(vcs, abs=0.010)
    assert by["fast", "idle"].margins[0].margin == pytest.approx(0.041, abs=0.010)
    assert by["fast", "trip"].i_int == pytest.approx(80e-6, rel=1e-3)
    short = [(c.mode, c.case, m.device) for c, m in size.short_of(cases)]
    assert short == []
    size.check_headroom(tables=tables)
    # the first cut's clamp (4 um, n-well on VDDA) let OUT1 rise 0.19 V: refused
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(tables=tables, clamp_rise={"fast": 0.19, "low power": 0.24})
    assert re.search(r"pair XMPB \(INR, OUT1\), fast idle \(INT 0.382 V\): margin -?\d+\.\d mV", str(e.value))
    assert "tail" not in str(e.value) and "trip" not in str(e.value)


def test_refuses_tail_gm_id_8(tables):
    s = size.design_sizing()
    s = replace(s, tail=replace(s.tail, gm_id=8.0))
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(s, tables, clamp_rise={"fast": 0.05, "low power": 0.05})
    assert re.search(r"tail XMT, fast trip \(INT 0.35 V\): margin -\d+\.\d mV", str(e.value))


def test_refuses_short_pair(tables):
    assert tables["pmos"].at(0.13, 10.0).vgs == pytest.approx(0.68, abs=0.015)
    s = size.design_sizing()
    s = replace(s, pair=replace(s.pair, l_um=0.13, gm_id=10.0))
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(s, tables, clamp_rise={"fast": 0.05, "low power": 0.05})
    for case in ("idle", "trip", "below"):
        assert f"tail XMT, fast {case}" in str(e.value)


@pytest.mark.parametrize("cell, old, new, text", [
    ("preamp", "XMT3 VCS VBP VDDA VDDA sg13_lv_pmos w=98u", "XMT3 VCS VBP VDDA VDDA sg13_lv_pmos w=90u",
     "preamp XMT3: netlist W 90 um, table states 98 um\n  preamp XMT3: netlist W 90 um, 97.601 um from the ss_cold table"),
    ("preamp", "XMLB2 OUT1 D VSS VSS sg13_lv_nmos w=4.05u l=1u", "XMLB2 OUT1 D VSS VSS sg13_lv_nmos w=4.05u l=2u",
     "preamp XMLB2: netlist L 2 um, table 1 um"),
    ("tap_mux", "XMP7  T7  SELB7  VTAP VDDA sg13_lv_pmos", "XMP7  T7  SELB7  VTAP VDDA sg13_lv_nmos",
     "tap_mux XMP7: netlist nmos, table pmos"),
    ("bias", "XMPD VBP VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8", "XMPD VBP VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=4",
     "bias XMPD: netlist ng 4, table 8"),
    ("buffer", "XMN2 OUT MID VSS  VSS  sg13_lv_nmos w=1.5u", "XMN2 OUT MID VSS  VSS  sg13_lv_nmos w=1.6u",
     "buffer XMN2: netlist W 1.6 um, table states 1.5 um"),
    ("bias", "XMNU8 S8    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1\n", "",
     "bias XMNU8: in the sizing table, not in cells/bias.sp"),
    ("buffer", ".ends buffer", "XMN3 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ends buffer",
     "buffer XMN3: kit MOS in cells/buffer.sp with no row in the sizing table"),
    ("core", ".ends core", "XMX FLAG VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends core",
     "core XMX: kit MOS in cells/core.sp with no row in the sizing table"),
])
def test_changed_netlist_caught(cells, tables, cell, old, new, text):
    edit(cells, cell, old, new)
    with pytest.raises(size.SizingError) as e:
        size.check_netlists(cells, tables)
    assert text in str(e.value)


def test_missing_cell_caught(cells, tables):
    (cells / "cells" / "tap_mux.sp").unlink()
    with pytest.raises(size.SizingError, match=re.escape(f"{cells}/cells/tap_mux.sp: no netlist")):
        size.check_netlists(cells, tables)


SMALL = """* small cell
.subckt small A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=4.05u l=1u ng=1 ; inline comment
XM2 A B VDD VDD sg13_lv_pmos
+ w=12e-6 l=0.5u ng=4
XC1 A VSS cap_cmim w=5u l=5u
XS1 A B VDD VSS other
CW A VSS 5f
.ends small
"""


def test_netlist_widths(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text(SMALL)
    (tmp_path / "other.sp").write_text(".subckt other A B VDD VSS\n.ends other\n")
    got = size.netlist_widths(path)
    assert got.keys() == {("small", "XM1"), ("small", "XM2")}
    assert got["small", "XM1"] == ("nmos", pytest.approx(4.05), pytest.approx(1.0), 1)
    assert got["small", "XM2"] == ("pmos", pytest.approx(12.0), pytest.approx(0.5), 4)


@pytest.mark.parametrize("line, text", [
    ("XM9 A B VSS VSS sg13_lv_nmos w=4.05uu l=1u ng=1", "XM9: w='4.05uu' is not a number"),
    ("XM9 A B VSS sg13_lv_nmos w=1u l=1u ng=1", "XM9: sg13_lv_nmos takes 4 nodes (d g s b), found 3"),
    ("XM9 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=2", "XM9: parameter 'm' is not one of w, l, ng"),
    ("XM9 A B VSS VSS sg13_lv_nmos w=1u l=1u", "XM9: ng not given"),
    ("XM9 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1.5", "XM9: w and l must be positive and ng a whole number"),
    ("XM9 A B VSS VSS sg13_lv_nmos w=1u l = 1u ng=1", "XM9: garbled parameters"),
    ("XM9 A B VSS VSS sg13_lv_nmso w=1u l=1u ng=1", "XM9: unknown device model 'sg13_lv_nmso'"),
    ("XM9 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1", "XM9: sg13_hv_nmos is not a device the sizing covers"),
    ("M9 A B VSS VSS nmos w=1u l=1u", "M9: unknown device line"),
    ("CW2 A VSS 5ff", "CW2: value '5ff' is not a number"),
    ("XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1", "XM1 appears twice in small"),
    (".subckt inner A", ".subckt inside .subckt small"),
])
def test_garbled_line(tmp_path, line, text):
    path = tmp_path / "small.sp"
    lines = SMALL.replace("XS1 A B VDD VSS other\n", "").splitlines()
    lines.insert(3, line)  # line 4 of the file
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(size.SizingError) as e:
        size.netlist_widths(path)
    assert str(e.value).startswith(f"{path}:4: {text}")


@pytest.mark.parametrize("text, msg", [
    (SMALL.replace(".ends small\n", ""), ": .subckt small has no .ends"),
    ("XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n" + SMALL, ":1: 'XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1' outside"),
    (SMALL.replace(".ends small", ".ends big"), ":9: .ends big closes .subckt small"),
    ("+ w=1u\n" + SMALL, ":1: continuation line with nothing to continue"),
])
def test_garbled_structure(tmp_path, text, msg):
    path = tmp_path / "small.sp"
    (tmp_path / "other.sp").write_text(".subckt other A B VDD VSS\n.ends other\n")
    path.write_text(text)
    with pytest.raises(size.SizingError) as e:
        size.netlist_widths(path)
    assert str(e.value).startswith(f"{path}{msg}")


def test_missing_tables(tmp_path, capsys):
    with pytest.raises(size.SizingError, match="ss_cold_nmos.csv: no gm/ID table"):
        size.check_netlists(REPO, tmp_path)
    assert size.main(["--tables", str(tmp_path), "--root", str(REPO)]) == 1
    assert "ss_cold_nmos.csv: no gm/ID table" in capsys.readouterr().err


def test_cli(tables, capsys):
    rc = size.main(["--tables", str(TABLES), "--root", str(REPO)])
    out, err = capsys.readouterr()
    assert f"netlists: {MOS_IN_CELLS} kit MOS" in out
    assert re.search(r"preamp\s+XMT1\.\.8\s+tail units\s+pmos\s+18\.5\s+1\s+40\s+97\.601\s+98\s+8", out)
    assert "fast       idle   0.382" in out
    assert rc == 0 and err == ""


def test_short_names():
    assert size.short_names(size.names("XMT", 1, 8)) == "XMT1..8"
    assert size.short_names(("XMPA1", "XMPA2", "XMPB1", "XMPB2")) == "XMPA1 XMPA2 XMPB1 XMPB2"
    assert size.short_names(("XMND",)) == "XMND"
