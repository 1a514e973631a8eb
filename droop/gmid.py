"""gm/ID tables of the SG13G2 low-voltage MOS: ngspice sweeps written as CSV, and lookups on them."""
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

KIT = "ihp-sg13g2"
L_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)
W_UM = 10.0  # swept width, ng = 1; id_w = id / W_UM
VDS = 0.6  # |VDS| of the sweep
VSUP = 1.32  # PMOS source and bulk; top of the |VGS| sweep
VSTEP = 0.005
CORNERS = {"tt": ("mos_tt", 25), "ss_cold": ("mos_ss", -40), "ss_hot": ("mos_ss", 105),
           "ff_cold": ("mos_ff", -40), "ff_hot": ("mos_ff", 105)}
DEVICES = ("nmos", "pmos")
COLUMNS = ("l_um", "vgs", "id", "gm", "gds", "cgg", "vdss", "vth")
# PSP's cgg is intrinsic only; the overlaps cgsol and cgdol are added to it
OP = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth")
DEFAULT_ROOT = "build/gmid"


def kit_dir(kit=KIT, pdk_root=None):
    """The kit folder under PDK_ROOT; only ihp-sg13g2 is swept."""
    if kit != KIT:
        raise ValueError(f"kit {kit!r}: gm/ID tables are built for {KIT} only")
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    ngs = root / kit / "libs.tech" / "ngspice"
    for need in (ngs / "models" / "cornerMOSlv.lib", ngs / "osdi" / "psp103.osdi"):
        if not need.is_file():
            raise FileNotFoundError(f"kit {kit}: {need} not found (PDK_ROOT={root})")
    return ngs


def deck(corner, device, models, l_values=L_UM):
    lib, temp = CORNERS[corner]
    lines = [f"* gm/ID sweep sg13_lv_{device} {corner}",
             f".lib {models}/cornerMOSlv.lib {lib}", f".temp {temp}"]
    if device == "nmos":
        src = "vgs"
        lines += [f"vds d 0 {VDS}", "vgs g 0 0"]
        conn = "d g 0 0"
    else:
        src = "vsg"
        lines += [f"vsup s 0 {VSUP}", "vsg s g 0", f"vsd s d {VDS}"]
        conn = "d g s s"
    vecs = [f"@n.xm{i}.nsg13_lv_{device}[{p}]" for i in range(len(l_values)) for p in OP]
    lines += [f"xm{i} {conn} sg13_lv_{device} w={W_UM}u l={l}u ng=1" for i, l in enumerate(l_values)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vecs), f"dc {src} 0 {VSUP} {VSTEP}",
              "wrdata sweep.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def _fail(what, log):
    tail = "\n".join(log.splitlines()[-25:])
    raise RuntimeError(f"{what}\n--- ngspice log tail ---\n{tail}")


def sweep(corner, device, out, kit=KIT, pdk_root=None, l_values=L_UM):
    """Run one corner and device in ngspice; write <out>/<corner>_<device>.csv."""
    if corner not in CORNERS or device not in DEVICES:
        raise ValueError(f"corner {corner!r} / device {device!r}: know {list(CORNERS)} / {list(DEVICES)}")
    ngs = kit_dir(kit, pdk_root)
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice not found on PATH")
    text, vecs = deck(corner, device, ngs / "models", l_values)
    npts = round(VSUP / VSTEP) + 1
    with tempfile.TemporaryDirectory(prefix="gmid-") as tmp:
        tmp = Path(tmp)
        # ngspice reads .spiceinit from its working folder: PSP is an OSDI model
        (tmp / ".spiceinit").write_text(
            f"osdi {ngs}/osdi/psp103.osdi\nosdi {ngs}/osdi/psp103_nqs.osdi\nset num_threads=1\n")
        (tmp / "sweep.sp").write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        run = subprocess.run([exe, "-b", "sweep.sp"], cwd=tmp, env=env,
                             capture_output=True, text=True, timeout=300)
        log = run.stdout + run.stderr
        what = f"ngspice {corner} {device}"
        if run.returncode != 0:
            _fail(f"{what}: exit code {run.returncode}", log)
        bad = [ln for ln in log.splitlines() if "error" in ln.lower() or "fatal" in ln.lower()]
        if bad:
            _fail(f"{what}: {bad[0].strip()}", log)
        res = tmp / "sweep.txt"
        if not res.is_file():
            _fail(f"{what}: no output written", log)
        rows = res.read_text().splitlines()
        head = rows[0].split()
        if [h.lower() for h in head[1:]] != [v.lower() for v in vecs]:
            _fail(f"{what}: output columns {head[:3]}... differ from the saved vectors", log)
        try:
            data = np.array([[float(x) for x in r.split()] for r in rows[1:]])
        except ValueError as e:
            _fail(f"{what}: unreadable output: {e}", log)
        if data.shape != (npts, 1 + len(vecs)) or not np.all(np.isfinite(data)):
            _fail(f"{what}: output {data.shape}, expected ({npts}, {1 + len(vecs)}) finite values", log)
    vgs = data[:, 0]
    lines = [",".join(COLUMNS)]
    for i, l in enumerate(l_values):
        op = dict(zip(OP, np.abs(data[:, 1 + i * len(OP):1 + (i + 1) * len(OP)]).T))
        cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
        cols = (vgs, op["ids"], op["gm"], op["gds"], cgg, op["vdss"], op["vth"])
        lines += [f"{l:g}," + ",".join(f"{c[k]:.9g}" for c in cols) for k in range(npts)]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{corner}_{device}.csv"
    part = path.with_suffix(".part")
    part.write_text("\n".join(lines) + "\n")
    part.replace(path)
    return path


def build(out=DEFAULT_ROOT, jobs=3, kit=KIT, pdk_root=None):
    """All corners and devices, at most `jobs` ngspice runs at once."""
    kit_dir(kit, pdk_root)
    if not 1 <= jobs <= 3:
        raise ValueError(f"jobs {jobs}: 1 to 3 ngspice runs at once")
    runs = [(c, d) for c in CORNERS for d in DEVICES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(sweep, c, d, out, kit, pdk_root) for c, d in runs]
        return [f.result() for f in futs]


class Point(NamedTuple):
    gm_id: float  # 1/V
    id_w: float  # A per um of W
    vgs: float  # |VGS|, V
    gm_gds: float  # intrinsic gain
    ft: float  # gm / (2 pi cgg), Hz
    vdsat: float  # model vdss, V


class Curve:
    """One L of a table, VGS ascending."""

    def __init__(self, l_um, rows):
        self.l_um = l_um
        vgs, i, gm, gds, cgg, vdss, _vth = np.array(rows).T
        self.vgs, self.id_w, self.vdsat = vgs, i / W_UM, vdss
        self.gm_id, self.gm_gds, self.ft = gm / i, gm / gds, gm / (2 * math.pi * cgg)
        # Hazard: at fA currents (long PMOS, -40 C) PSP's gm is noise and gm/ID reaches
        # 160 /V at VGS 0, so the peak is the local maximum next to strong inversion,
        # found walking down from the top VGS while gm/ID keeps rising.
        k = len(vgs) - 1
        while k > 0 and self.gm_id[k - 1] >= self.gm_id[k]:
            k -= 1
        self.peak = k

    def at(self, gm_id):
        g = self.gm_id[self.peak:][::-1]  # ascending on this branch
        if gm_id > g[-1]:
            raise ValueError(f"gm/ID {gm_id:g} /V above the peak {g[-1]:.3f} /V at L {self.l_um:g} um")
        if gm_id < g[0]:
            raise ValueError(f"gm/ID {gm_id:g} /V below the least {g[0]:.3f} /V at L {self.l_um:g} um "
                             f"(|VGS| up to {self.vgs[-1]:g} V)")
        cols = (self.id_w, self.vgs, self.gm_gds, self.ft, self.vdsat)
        return Point(float(gm_id), *(float(np.interp(gm_id, g, a[self.peak:][::-1])) for a in cols))

    def ids_at(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"|VGS| {vgs:g} V outside {self.vgs[0]:g} to {self.vgs[-1]:g} V at L {self.l_um:g} um")
        return float(np.exp(np.interp(vgs, self.vgs, np.log(self.id_w))))  # log: ID is exponential below VT


class Table:
    def __init__(self, path, curves):
        self.path = Path(path)
        self.curves = sorted(curves, key=lambda c: c.l_um)
        self.l_values = [c.l_um for c in self.curves]

    def _pair(self, l_um):
        """The two curves around l_um and the weight of the upper one."""
        ls = self.l_values
        if not ls[0] * (1 - 1e-9) <= l_um <= ls[-1] * (1 + 1e-9):
            raise ValueError(f"L {l_um:g} um outside the table's {ls[0]:g} to {ls[-1]:g} um ({self.path})")
        for c in self.curves:
            if math.isclose(c.l_um, l_um, rel_tol=1e-9):
                return c, c, 0.0
        j = int(np.searchsorted(ls, l_um))
        lo, hi = self.curves[j - 1], self.curves[j]
        return lo, hi, (l_um - lo.l_um) / (hi.l_um - lo.l_um)

    def at(self, l_um, gm_id):
        lo, hi, t = self._pair(l_um)
        try:
            a, b = lo.at(gm_id), hi.at(gm_id)
        except ValueError as e:
            raise ValueError(f"{e} ({self.path})") from None
        return Point(*((1 - t) * x + t * y for x, y in zip(a, b)))

    def ids_at(self, l_um, vgs):
        """ID per um of W at |VGS|, A/um."""
        lo, hi, t = self._pair(l_um)
        return (1 - t) * lo.ids_at(vgs) + t * hi.ids_at(vgs)

    def width_um(self, id_a, l_um, gm_id):
        return id_a / self.at(l_um, gm_id).id_w


def read(path):
    """Parse one table CSV; any malformed line raises ValueError naming file and line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no gm/ID table; run `make tables`")
    lines = path.read_text().splitlines()
    if not lines or [h.strip() for h in lines[0].split(",")] != list(COLUMNS):
        raise ValueError(f"{path}:1: header is not {','.join(COLUMNS)}")
    groups = {}
    last = None
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{n}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}:{n}: non-numeric field in {line!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{n}: non-finite field in {line!r}")
        l, vgs, i, gm, gds, cgg = row[:6]
        if min(l, i, gds, cgg) <= 0:
            raise ValueError(f"{path}:{n}: l_um, id, gds and cgg must be positive")
        if l != last:
            if l in groups:
                raise ValueError(f"{path}:{n}: L {l:g} um appears again after other L")
            groups[l], last = [], l
        elif vgs <= groups[l][-1][0]:
            raise ValueError(f"{path}:{n}: vgs {vgs:g} not above the previous {groups[l][-1][0]:g}")
        groups[l].append(row[1:])
    if len(groups) < 2:
        raise ValueError(f"{path}:{len(lines)}: {len(groups)} L value(s) by the end of the file, need at least 2")
    for l, rows in groups.items():
        if len(rows) < 2:
            raise ValueError(f"{path}: L {l:g} um has {len(rows)} row, need at least 2")
    return Table(path, [Curve(l, rows) for l, rows in groups.items()])


def load(corner, device, root=DEFAULT_ROOT):
    if corner not in CORNERS or device not in DEVICES:
        raise ValueError(f"corner {corner!r} / device {device!r}: know {list(CORNERS)} / {list(DEVICES)}")
    return read(Path(root) / f"{corner}_{device}.csv")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m droop.gmid", description="Build the gm/ID tables.")
    ap.add_argument("--out", default=DEFAULT_ROOT)
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, 1 to 3")
    ap.add_argument("--kit", default=KIT)
    ap.add_argument("--pdk-root", default=None, help="default $PDK_ROOT, else /opt/pdk")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        paths = build(a.out, a.jobs, a.kit, a.pdk_root)
    except (ValueError, OSError, RuntimeError) as e:
        raise SystemExit(f"gmid: {e}")
    for p in paths:
        print(p)
    print(f"gmid: {len(paths)} tables in {time.monotonic() - t0:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
