"""Tests of droop.size on the built gm/ID tables (ss_cold, ss_hot) and the cells' netlists."""
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from droop import gmid, size

REPO = Path(__file__).resolve().parents[1]
TABLES = REPO / gmid.DEFAULT_ROOT
MOS_IN_CELLS = 283  # bias 57, bias2 60, preamp 23, buffer 4, flag_gate 6, tap_mux 133, core 0


@pytest.fixture(scope="module")
def all_tables():
    """{corner: {device: Table}} for the sizing corner and the headroom corners."""
    need = dict.fromkeys((size.CORNER,) + size.HEADROOM_CORNERS)
    missing = [f"{c}_{d}.csv" for c in need for d in gmid.DEVICES if not (TABLES / f"{c}_{d}.csv").is_file()]
    if missing:
        pytest.fail(f"{TABLES}: {', '.join(missing)} missing; build them with "
                    f"`python3 -m droop.gmid --out {gmid.DEFAULT_ROOT}`")
    return size.corner_tables(TABLES, size.HEADROOM_CORNERS)


@pytest.fixture(scope="module")
def tables(all_tables):
    return all_tables[size.CORNER]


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


def test_design_headroom_cold(all_tables):
    cases = size.headroom(tables=all_tables, corners=("ss_cold",))
    by = {(c.mode, c.case): c for c in cases}
    assert len(by) == 6 and {c.corner for c in cases} == {"ss_cold"}
    # op point of bias and preamp, ss -40 C, 1.08 V, fast: VCS 0.922, 0.906, 0.888 V; tail
    # |VDS| - vdss 45 mV at idle; the model's VCS comes within 10 mV of it
    for case, vcs in (("idle", 0.922), ("trip", 0.906), ("below", 0.888)):
        assert by["fast", case].vcs == pytest.approx(vcs, abs=0.010)
    assert by["fast", "idle"].margins[0].margin == pytest.approx(0.045, abs=0.010)
    assert by["fast", "trip"].i_int == pytest.approx(80e-6, rel=1e-3)
    short = [(c.mode, c.case, m.device) for c, m in size.short_of(cases)]
    assert short == []
    size.check_headroom(tables=all_tables, corners=("ss_cold",))
    # a clamp that let OUT1 rise 0.32 V above D at idle (twice today's) is refused
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(tables=all_tables, corners=("ss_cold",),
                            clamp_rise={"ss_cold": {"fast": 0.32, "low power": 0.24}})
    assert re.search(r"pair XMPB \(INR, OUT1\), ss_cold fast idle \(INT 0.382 V\): margin -?\d+\.\d mV", str(e.value))
    assert "tail" not in str(e.value) and "trip" not in str(e.value)


def test_hot_model_tracks_bench(all_tables):
    # op point of bias and preamp driven as in the headroom bench, ss 105 C, 1.08 V, fast:
    # VCS 0.872, 0.856, 0.838 V (idle, trip, below); at the trip D 0.501 V (0.504 V at
    # -40 C), pair vdss 0.195 V, tail |VDS| - vdss 58 mV. The model's D is the wide-device
    # table's; the drawn 4.6 um fingers of the load need about 15 mV more.
    hot = {(c.mode, c.case): c for c in size.headroom(tables=all_tables, corners=("ss_hot",))}
    cold = {(c.mode, c.case): c for c in size.headroom(tables=all_tables, corners=("ss_cold",))}
    assert {c.corner for c in hot.values()} == {"ss_hot"}
    for case, vcs in (("idle", 0.872), ("trip", 0.856), ("below", 0.838)):
        assert hot["fast", case].vcs == pytest.approx(vcs, abs=0.010)
    trip = hot["fast", "trip"]
    assert trip.v_d == pytest.approx(0.501, abs=0.020)
    assert trip.margins[1].vdsat == pytest.approx(0.195, abs=0.005)
    assert trip.margins[0].margin == pytest.approx(0.058, abs=0.010)
    # hot against cold at the same W and currents: VCS falls, D about the same
    assert cold["fast", "trip"].vcs - trip.vcs == pytest.approx(0.906 - 0.856, abs=0.010)
    assert trip.v_d - cold["fast", "trip"].v_d == pytest.approx(0.501 - 0.504, abs=0.010)


def test_design_headroom(all_tables):
    # the mirror load at gm/ID 10 passes at both corners; the tail at idle is the least
    least = size.least(size.check_headroom(tables=all_tables))
    for corner, margin in (("ss_cold", 0.0413), ("ss_hot", 0.0423)):
        case, m = least[corner]
        assert (m.device, case.mode, case.case) == ("tail XMT", "fast", "idle")
        assert m.margin == pytest.approx(margin, abs=0.002)


SHORT = re.compile(r"^  (tail XMT|pair XMPA \(INT, D\)|pair XMPB \(INR, OUT1\)), (ss_cold|ss_hot) "
                   r"(fast|low power) (idle|trip|below) \(INT [\d.]+ V\): margin (-?\d+\.\d) mV "
                   r"\(\|VDS\| (-?\d\.\d{3}) V, vdsat (\d\.\d{3}) V\)$")


def refusal(text):
    """{(device, corner, mode, case): (margin mV, |VDS|, vdsat)}; every line must parse."""
    head, *lines = text.split("\n")
    assert head == "headroom under 30 mV:" and lines
    out = {}
    for ln in lines:
        m = SHORT.match(ln)
        assert m, ln
        out[m.groups()[:4]] = tuple(float(x) for x in m.groups()[4:])
    return out


def test_refuses_pair_gm_id_10(all_tables):
    # the rule of thumb's pair at the design's L: VSG 0.62 V against 0.56 V at gm/ID 13.6
    # (ss_cold table, L 0.5 um), so 1.08 - 0.35 - 0.62 leaves the tail 0.11 V, under its
    # vdsat of 0.113 V: in triode at the trip point
    pm = all_tables["ss_cold"]["pmos"]
    s = size.design_sizing()
    assert s.pair.l_um == 0.5
    assert pm.at(0.5, 10.0).vgs == pytest.approx(0.62, abs=0.01)
    assert pm.at(0.5, 10.0).vgs - pm.at(0.5, s.pair.gm_id).vgs == pytest.approx(0.06, abs=0.01)
    s = replace(s, pair=replace(s.pair, gm_id=10.0))
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(s, all_tables)
    got = refusal(str(e.value))
    assert all(margin < 30 for margin, _, _ in got.values())
    cold = {k[3] for k in got if k[:3] == ("tail XMT", "ss_cold", "fast")}
    assert cold == {"idle", "trip", "below"}
    assert {k for k in got if k[1] == "ss_cold"} == {("tail XMT", "ss_cold", "fast", c) for c in cold}
    margin, vds, vdsat = got["tail XMT", "ss_cold", "fast", "trip"]
    assert margin < 0 and vds < vdsat
    assert vds == pytest.approx(1.08 - 0.35 - 0.62, abs=0.01)
    assert ("tail XMT", "ss_hot", "fast", "trip") in got


def test_refuses_tail_gm_id_8(all_tables):
    s = size.design_sizing()
    s = replace(s, tail=replace(s.tail, gm_id=8.0))
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(s, all_tables, corners=("ss_cold",),
                            clamp_rise={"ss_cold": {"fast": 0.05, "low power": 0.05}})
    assert re.search(r"tail XMT, ss_cold fast trip \(INT 0.35 V\): margin -\d+\.\d mV", str(e.value))


def test_refuses_short_pair(all_tables):
    assert all_tables["ss_cold"]["pmos"].at(0.13, 10.0).vgs == pytest.approx(0.68, abs=0.015)
    s = size.design_sizing()
    s = replace(s, pair=replace(s.pair, l_um=0.13, gm_id=10.0))
    with pytest.raises(size.SizingError) as e:
        size.check_headroom(s, all_tables, corners=("ss_cold",),
                            clamp_rise={"ss_cold": {"fast": 0.05, "low power": 0.05}})
    for case in ("idle", "trip", "below"):
        assert f"tail XMT, ss_cold fast {case}" in str(e.value)


def test_clamp_rise_per_corner(all_tables):
    rise = {"ss_cold": {"fast": 0.101, "low power": 0.102}, "ss_hot": {"fast": 0.103, "low power": 0.104}}
    cases = size.headroom(tables=all_tables, clamp_rise=rise)
    assert [(c.corner, c.mode, c.case) for c in cases] == [
        (k, m, c) for k in ("ss_cold", "ss_hot") for m in ("fast", "low power") for c in ("idle", "trip", "below")]
    for c in cases:
        want = rise[c.corner][c.mode] if c.case == "idle" else 0.0
        assert c.v_out1 - c.v_d == pytest.approx(want, abs=1e-9), c[:3]
    assert size.CLAMP_RISE.keys() == {"ss_cold", "ss_hot"}
    assert set(size.HEADROOM_CORNERS) == {"ss_cold", "ss_hot"}


@pytest.mark.parametrize("rise, text", [
    ({"ss_cold": {"fast": 0.1, "low power": 0.1}}, "no clamp rise for ss_hot fast"),
    ({"ss_cold": {"fast": 0.1}, "ss_hot": {"fast": 0.1, "low power": 0.1}}, "no clamp rise for ss_cold low power"),
])
def test_clamp_rise_missing(all_tables, rise, text):
    with pytest.raises(size.SizingError, match=text):
        size.headroom(tables=all_tables, clamp_rise=rise)


def test_hot_tables_missing(all_tables, tmp_path, capsys):
    for d in gmid.DEVICES:
        shutil.copy(TABLES / f"ss_cold_{d}.csv", tmp_path)
    with pytest.raises(size.SizingError, match="ss_hot_nmos.csv: no gm/ID table"):
        size.headroom(tables=tmp_path)
    with pytest.raises(size.SizingError, match="no gm/ID tables for ss_hot"):
        size.headroom(tables={"ss_cold": all_tables["ss_cold"]})
    with pytest.raises(size.SizingError, match="corner 'hot'"):
        size.headroom(tables=TABLES, corners=("hot",))
    with pytest.raises(size.SizingError, match="no corner"):
        size.headroom(tables=all_tables, corners=())
    assert size.main(["--tables", str(tmp_path), "--root", str(REPO)]) == 1
    out, err = capsys.readouterr()
    assert "sizing at ss_cold" in out and "ss_hot_nmos.csv: no gm/ID table" in err


def fake_case(corner, case, margins_mv):
    m = tuple(size.Margin(d, 0.2, 0.1, x / 1e3) for d, x in zip(("tail XMT", "pair XMPA (INT, D)",
                                                                 "pair XMPB (INR, OUT1)"), margins_mv))
    return size.Case(corner, "fast", case, 0.35, 0.9, 80e-6, 80e-6, 0.6, 0.6, m)


def test_least_both_orders():
    cases = [fake_case("ss_cold", "idle", (41, 206, 55)), fake_case("ss_cold", "trip", (56, 12, 181)),
             fake_case("ss_hot", "idle", (42, 48, -58)), fake_case("ss_hot", "below", (74, -34, -19))]
    for order in (cases, cases[::-1]):
        got = {k: (c.case, m.device, round(m.margin * 1e3)) for k, (c, m) in size.least(order).items()}
        assert got == {"ss_cold": ("trip", "pair XMPA (INT, D)", 12), "ss_hot": ("idle", "pair XMPB (INR, OUT1)", -58)}
    text = size.report_headroom(cases)
    assert "least margin: ss_cold 12.0 mV (pair XMPA (INT, D), fast trip); ss_hot -58.0 mV" in text
    with pytest.raises(size.SizingError, match="no case"):
        size.report_headroom([])


@pytest.mark.parametrize("cell, old, new, text", [
    ("preamp", "XMT3 VCS VBP VDDA VDDA sg13_lv_pmos w=98u", "XMT3 VCS VBP VDDA VDDA sg13_lv_pmos w=90u",
     "preamp XMT3: netlist W 90 um, table states 98 um\n  preamp XMT3: netlist W 90 um, 97.601 um from the ss_cold table"),
    ("preamp", "XMLB2 OUT1 D VSS VSS sg13_lv_nmos w=9.2u l=1u", "XMLB2 OUT1 D VSS VSS sg13_lv_nmos w=9.2u l=2u",
     "preamp XMLB2: netlist L 2 um, table 1 um"),
    ("tap_mux", "XMP7  T7  SN7    VTAP VDDA sg13_lv_pmos", "XMP7  T7  SN7    VTAP VDDA sg13_lv_nmos",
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


def test_cli(all_tables, capsys):
    rc = size.main(["--tables", str(TABLES), "--root", str(REPO)])
    out, err = capsys.readouterr()
    assert f"netlists: {MOS_IN_CELLS} kit MOS" in out
    assert re.search(r"preamp\s+XMT1\.\.8\s+tail units\s+pmos\s+18\.5\s+1\s+40\s+97\.601\s+98\s+8", out)
    for corner, head in (("ss_cold", "ss_cold (mos_ss, -40 C)"), ("ss_hot", "ss_hot (mos_ss, 105 C)")):
        assert f"headroom at {head}, VDDA 1.08 V" in out
        assert f"tables {TABLES}/{corner}_nmos.csv, {TABLES}/{corner}_pmos.csv" in out
    assert out.count("fast       idle   0.382") == 2 and "least margin: ss_cold" in out
    bad = size.short_of(size.headroom(tables=all_tables))
    assert rc == (1 if bad else 0)
    assert all(f"{size.where(c, m)}: margin {m.margin * 1e3:.1f} mV" in err for c, m in bad)
    assert (err == "") == (not bad)


def test_cli_fails_at_either_corner(monkeypatch, capsys):
    args = ["--tables", str(TABLES), "--root", str(REPO)]
    monkeypatch.setattr(size, "HEADROOM_CORNERS", ("ss_cold",))
    assert size.main(args) == 0
    out, err = capsys.readouterr()
    assert err == "" and "headroom at ss_hot" not in out
    rise = {"ss_cold": {"fast": 0.3, "low power": 0.163}, "ss_hot": {"fast": 0.091, "low power": 0.124}}
    monkeypatch.setattr(size, "CLAMP_RISE", rise)
    assert size.main(args) == 1
    err = capsys.readouterr().err
    assert "pair XMPB (INR, OUT1), ss_cold fast idle" in err and "ss_hot" not in err
    monkeypatch.setattr(size, "HEADROOM_CORNERS", ("ss_cold", "ss_hot"))
    monkeypatch.setattr(size, "CLAMP_RISE", {"ss_cold": {"fast": 0.133, "low power": 0.163},
                                             "ss_hot": {"fast": 0.3, "low power": 0.124}})
    assert size.main(args) == 1
    err = capsys.readouterr().err
    assert "pair XMPB (INR, OUT1), ss_hot fast idle" in err and "ss_cold" not in err


def test_short_names():
    assert size.short_names(size.names("XMT", 1, 8)) == "XMT1..8"
    assert size.short_names(("XMPA1", "XMPA2", "XMPB1", "XMPB2")) == "XMPA1 XMPA2 XMPB1 XMPB2"
    assert size.short_names(("XMND",)) == "XMND"
