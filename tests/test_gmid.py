"""Tests of droop.gmid on a synthetic square-law table, plus ngspice smoke sweeps."""
import math
import re
import threading
import time
from pathlib import Path

import pytest

from droop import gmid, size

# square law per L, all values different so a swapped L or a k scaled by L shows
VT = {0.5: 0.3517, 1.0: 0.4213, 2.0: 0.2988}  # V
KP = {0.5: 410e-6, 1.0: 260e-6, 2.0: 315e-6}  # A/V^2, ID = 0.5 KP (W/L) (VGS - VT)^2
LAM = {0.5: 0.20, 1.0: 0.07, 2.0: 0.045}  # gds = LAM * ID
CGG = {0.5: 40e-15, 1.0: 85e-15, 2.0: 170e-15}  # F, constant
STEPS = 265  # 0 to 1.32 V in 5 mV


def square_rows(l, spike=False):
    rows = []
    for k in range(STEPS):
        vgs = k * 0.005
        vov = vgs - VT[l]
        if spike and k < 2:  # fA noise as in PSP at -40 C: gm/ID 600 /V at VGS 0, then 3 /V
            i, g, vov = 1e-15, (600, 3)[k], 0.05
        elif vov > 1e-9:
            i = 0.5 * KP[l] * (gmid.W_UM / l) * vov**2
            g = 2 / vov
        else:  # weak side: gm/ID rising to 30 /V, below the strong-side peak
            i = 1e-12 * (1 + vgs)
            g = 2 + 28 * vgs / VT[l]
            vov = 0.05
        rows.append((l, vgs, i, g * i, LAM[l] * i, CGG[l], vov, VT[l]))
    return rows


def write(path, ls=(0.5, 1.0, 2.0), rows=None):
    if rows is None:
        rows = [r for l in ls for r in square_rows(l)]
    text = ",".join(gmid.COLUMNS) + "\n" + "".join(",".join(f"{x:.10g}" for x in r) + "\n" for r in rows)
    path.write_text(text)
    return path


def expect(l, g):
    vov = 2 / g
    i_w = 0.5 * KP[l] / l * vov**2
    return dict(vgs=VT[l] + vov, id_w=i_w, gm_gds=g / LAM[l],
                ft=g * i_w * gmid.W_UM / (2 * math.pi * CGG[l]), vdsat=vov)


def check(p, want, rel=2e-3):
    for k, v in want.items():
        assert getattr(p, k) == pytest.approx(v, rel=rel), k


@pytest.fixture
def table(tmp_path):
    write(tmp_path / "tt_nmos.csv")
    return gmid.load("tt", "nmos", tmp_path)


def test_grid_points(table):
    assert table.l_values == [0.5, 1.0, 2.0]
    for l in (0.5, 1.0, 2.0):
        for g in (5.0, 8.0, 10.0, 14.0, 20.0):
            p = table.at(l, g)
            assert p.gm_id == g
            check(p, expect(l, g))


def test_strong_side_of_peak(table):
    # gm/ID 10 also occurs on the weak side, at VGS = VT * 8 / 28
    assert table.at(1.0, 10).vgs == pytest.approx(VT[1.0] + 0.2, abs=1e-3)


def test_noise_below_weak_side(tmp_path):
    t = gmid.read(write(tmp_path / "spike.csv", rows=[r for l in (0.5, 1.0) for r in square_rows(l, spike=True)]))
    with pytest.raises(ValueError, match="above the peak 540.5"):
        t.at(1.0, 600)
    check(t.at(1.0, 10.0), expect(1.0, 10.0))


def test_between_l_both_orders(tmp_path):
    asc = gmid.read(write(tmp_path / "asc.csv", (0.5, 1.0, 2.0)))
    desc = gmid.read(write(tmp_path / "desc.csv", (2.0, 1.0, 0.5)))
    for l, lo, hi in ((0.6, 0.5, 1.0), (1.75, 1.0, 2.0)):
        t = (l - lo) / (hi - lo)
        a, b = expect(lo, 12.0), expect(hi, 12.0)
        want = {k: (1 - t) * a[k] + t * b[k] for k in a}
        check(asc.at(l, 12.0), want)
        check(desc.at(l, 12.0), want)
        assert asc.at(l, 12.0) == pytest.approx(desc.at(l, 12.0), rel=1e-12)


def test_ids_at_and_width(table):
    for l, vgs in ((0.5, 0.7), (1.0, 0.8123), (2.0, 1.1)):
        assert table.ids_at(l, vgs) == pytest.approx(0.5 * KP[l] / l * (vgs - VT[l]) ** 2, rel=1e-3)
    w = table.width_um(20e-6, 1.0, 10.0)
    assert w == pytest.approx(20e-6 / expect(1.0, 10.0)["id_w"], rel=2e-3)


@pytest.mark.parametrize("l, g, text", [
    (1.0, 560.0, "gm/ID 560 /V above the peak 540.5"),
    (1.0, 1.5, "below the least 2.225"),
    (0.3, 10.0, "L 0.3 um outside"),
    (2.5, 10.0, "L 2.5 um outside"),
])
def test_outside_raises(table, l, g, text):
    with pytest.raises(ValueError, match=text):
        table.at(l, g)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError) as e:
        gmid.load("ss_cold", "pmos", tmp_path)
    assert "ss_cold_pmos.csv" in str(e.value) and "make tables" in str(e.value)


def test_unknown_corner(tmp_path):
    with pytest.raises(ValueError, match="corner 'hot'"):
        gmid.load("hot", "nmos", tmp_path)


GOOD = [r for l in (0.5, 1.0) for r in square_rows(l)]
LINE = ",".join(f"{x:.10g}" for x in GOOD[3])


@pytest.mark.parametrize("edit, text", [
    (lambda s: s.replace("l_um,vgs", "l,vgs", 1), ":1: header"),
    (lambda s: s.replace(LINE, LINE.replace(",", ",abc,", 1).rsplit(",", 1)[0]), ":5: non-numeric"),
    (lambda s: s.replace(LINE, LINE + ",1"), ":5: 9 fields"),
    (lambda s: s.replace(LINE, LINE.rsplit(",", 1)[0]), ":5: 7 fields"),
    (lambda s: s.replace(LINE, LINE.replace(",", ",nan,", 1).rsplit(",", 1)[0]), ":5: non-finite"),
    (lambda s: s.replace(LINE, LINE.replace(",0.015,", ",0.005,")), ":5: vgs 0.005 not above"),
    (lambda s: s.replace(LINE, LINE.replace(",0.015,", ",0.015,-", 1)), ":5: l_um, id, gds and cgg must be positive"),
    (lambda s: s + LINE + "\n", ":532: L 0.5 um appears again"),
    (lambda s: "\n".join(x for x in s.splitlines() if not x.startswith("1,")) + "\n", ":266: 1 L value"),
])
def test_garbled(tmp_path, edit, text):
    path = write(tmp_path / "tt_pmos.csv", rows=GOOD)
    bad = edit(path.read_text())
    assert bad != path.read_text()
    path.write_text(bad)
    with pytest.raises(ValueError) as e:
        gmid.load("tt", "pmos", tmp_path)
    assert f"{path}{text}" in str(e.value)


def test_wrong_kit(tmp_path):
    with pytest.raises(ValueError, match="kit 'nokit'.*ihp-sg13g2"):
        gmid.kit_dir("nokit")
    with pytest.raises(ValueError, match="nokit"):
        gmid.sweep("tt", "nmos", tmp_path, kit="nokit")
    with pytest.raises(SystemExit, match="gmid: kit 'nokit'"):
        gmid.main(["--kit", "nokit", "--out", str(tmp_path)])
    assert not list(tmp_path.iterdir())


def test_kit_folder_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match=re.escape(f"kit ihp-sg13g2: {tmp_path}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib not found")):
        gmid.kit_dir(pdk_root=tmp_path)


def fake_kit(root):
    ngs = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngs / "models").mkdir(parents=True)
    (ngs / "osdi").mkdir()
    (ngs / "models" / "cornerMOSlv.lib").write_text("* no sections\n")
    (ngs / "osdi" / "psp103.osdi").write_text("not a library\n")
    return ngs


@pytest.mark.parametrize("corner, lib, temp", [
    ("tt", "mos_tt", "25"), ("ss_cold", "mos_ss", "-40"), ("ss_hot", "mos_ss", "105"),
    ("ff_cold", "mos_ff", "-40"), ("ff_hot", "mos_ff", "105"),
])
def test_deck_corner(corner, lib, temp):
    for device in gmid.DEVICES:
        text, _ = gmid.deck(corner, device, "/kit/models")
        assert f".lib /kit/models/cornerMOSlv.lib {lib}\n.temp {temp}\n" in text


@pytest.mark.parametrize("jobs", [1, 3])
def test_build_every_corner(tmp_path, monkeypatch, jobs):
    lock, now, most, calls = threading.Lock(), [0], [0], []

    def sweep(corner, device, out, kit, pdk_root):
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
            calls.append((corner, device))
        time.sleep(0.05)
        with lock:
            now[0] -= 1
        return Path(out) / f"{corner}_{device}.csv"

    fake_kit(tmp_path)
    monkeypatch.setattr(gmid, "sweep", sweep)
    paths = gmid.build(tmp_path / "out", jobs=jobs, pdk_root=tmp_path)
    want = [(c, d) for c in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot") for d in ("nmos", "pmos")]
    assert sorted(calls) == sorted(want)
    assert [p.name for p in paths] == [f"{c}_{d}.csv" for c, d in want]
    assert most[0] == jobs


def test_jobs_limit(tmp_path):
    with pytest.raises(ValueError, match="jobs 4"):
        gmid.build(tmp_path, jobs=4)


@pytest.mark.smoke
def test_ngspice_sweep(tmp_path):
    # ss -40 C PMOS against values measured on this kit: VSG 0.58 V and 0.62 V at
    # gm/ID 12 and 10 (L 0.5 um); vdss 0.14 V and 0.11 V at gm/ID 13.7 and 18.9 (L 1 um)
    path = gmid.sweep("ss_cold", "pmos", tmp_path, l_values=(0.5, 1.0))
    t = gmid.read(path)
    assert t.at(0.5, 12).vgs == pytest.approx(0.58, abs=0.015)
    assert t.at(0.5, 10).vgs == pytest.approx(0.62, abs=0.015)
    assert t.at(1.0, 13.7).vdsat == pytest.approx(0.14, abs=0.01)
    assert t.at(1.0, 18.9).vdsat == pytest.approx(0.11, abs=0.01)
    assert 1e8 < t.at(0.5, 12).ft < 1e10 and t.at(1.0, 12).gm_gds > 20


@pytest.mark.smoke
def test_ngspice_hot_corner(tmp_path):
    # ss 105 C against ss -40 C, measured on this kit at the current densities of the
    # pair (PMOS gm/ID 13.6, L 0.5 um) and mirror load (NMOS gm/ID 6.9, L 1 um) on the
    # ss_cold table: PMOS VSG 0.560 -> 0.506 V and vdss 0.139 -> 0.196 V, NMOS VGS
    # 0.590 -> 0.636 V. At equal gm/ID both fall hot (PMOS 0.437 V, NMOS 0.463 V).
    t = {(c, d): gmid.read(gmid.sweep(c, d, tmp_path, l_values=(0.5, 1.0)))
         for c in ("ss_cold", "ss_hot") for d in gmid.DEVICES}
    pc, nc = t["ss_cold", "pmos"].at(0.5, 13.6), t["ss_cold", "nmos"].at(1.0, 6.9)
    ph = size.point_at(t["ss_hot", "pmos"], 0.5, pc.id_w)
    nh = size.point_at(t["ss_hot", "nmos"], 1.0, nc.id_w)
    assert (pc.vgs, ph.vgs) == pytest.approx((0.560, 0.506), abs=0.01)
    assert (pc.vdsat, ph.vdsat) == pytest.approx((0.139, 0.196), abs=0.01)
    assert (nc.vgs, nh.vgs) == pytest.approx((0.590, 0.636), abs=0.01)
    assert ph.vgs < pc.vgs - 0.03 and nh.vgs > nc.vgs + 0.03
    assert t["ss_hot", "pmos"].at(0.5, 13.6).vgs == pytest.approx(0.437, abs=0.01)
    assert t["ss_hot", "nmos"].at(1.0, 6.9).vgs == pytest.approx(0.463, abs=0.01)


@pytest.mark.smoke
def test_ngspice_failure_raises(tmp_path):
    fake_kit(tmp_path)
    with pytest.raises(RuntimeError, match="ngspice tt nmos(.|\n)*ngspice log tail"):
        gmid.sweep("tt", "nmos", tmp_path / "out", pdk_root=tmp_path)
    assert not (tmp_path / "out").exists()
