"""The datasheet's plots (docs/plots/*.png), from the runs that `make datasheet` leaves in build/datasheet.

    model/   signoff sim signoff/droop.toml model, every corner: the model's parameters (model_params.json)
    points/  signoff sim sweeps/points.toml points at tt: transistor delays at three taps, overdrives and modes
    offset/  signoff sim signoff/droop.toml offset at tt 1.08 V: the 50 mismatch samples in both modes
    loop/    signoff sim sweeps/loop.toml hyst_loop at tt: FLAG against a slow rail ramp, HYST 0 to 3
and build/taps, which `make taps` leaves: the taps bench at every tap, corner and mode.

The model's curves are computed here from those parameters by droop.model; nothing is simulated.
Every plot names the run it comes from. A run or figure that is missing stops the script.
"""
import json
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from droop import model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "datasheet"
OUT = ROOT / "docs" / "plots"
CORNERS = ("tt", "ff_cold", "ss_cold", "ss_hot", "ff_hot_lo", "fs_hot_hi")
OVERDRIVES = [10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100, 125, 150, 175, 200]
SOURCE = "make datasheet"


def params(corner):
    path = RUNS / "model" / "spec" / "model" / corner / "model_params.json"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing: run make datasheet")
    return json.loads(path.read_text())


def logged(folder, name):
    text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    m = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        sys.exit(f"plots: no {name} in {folder / 'run.log'}")
    return float(m[1])


def points():
    """Transistor delays {(fast, tap): [(od_mv, tpd_ns)]} from the points run's folders."""
    base = RUNS / "points" / "spec" / "points"
    got = {}
    for folder in sorted(base.glob("tt_*")) if base.is_dir() else []:
        kv = dict(re.findall(r"(fast|tap|od)_([0-9.]+)", folder.name))
        if set(kv) != {"fast", "tap", "od"}:
            sys.exit(f"plots: cannot read the point {folder.name}")
        tpd = logged(folder, "tpd_ns")
        if tpd < 1000:
            got.setdefault((int(float(kv["fast"])), int(float(kv["tap"]))), []).append((1e3 * float(kv["od"]), tpd))
    if not got:
        sys.exit(f"plots: no transistor points under {base}: run make model-points")
    return got


def curve(p, fast, tap):
    xs, ys = [], []
    for od in OVERDRIVES:
        try:
            ys.append(1e9 * model.delay(p, fast, tap, od))
            xs.append(od)
        except model.ModelError:
            pass  # below the tap's own trip error the step does not cross: no delay
    return xs, ys


def plot_delay(ps, pts):
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    cmap = plt.get_cmap("viridis")
    for ax, fast in zip(axes, (1, 0)):
        for tap in model.TAPS:
            xs, ys = curve(ps["tt"], fast, tap)
            ax.plot(xs, ys, color=cmap(tap / 15), lw=0.8, label=f"TAP {tap}" if tap in (0, 15) else None)
        xs, ys = curve(ps["ss_hot"], fast, 15)
        ax.plot(xs, ys, "k--", lw=1, label="TAP 15, ss_hot (model)")
        for (f, tap), values in sorted(pts.items()):
            if f == fast:
                od, t = zip(*sorted(values))
                ax.plot(od, t, "o", ms=4, color=cmap(tap / 15), mec="k", label=f"transistors TAP {tap}, tt")
        ax.axhline(4 if fast else 40, color="r", lw=0.8, ls=":")
        ax.set_xscale("log")
        ax.set_yscale("log")
        for axis in (ax.xaxis, ax.yaxis):
            axis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
            axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        ax.set_yticks([1, 2, 3, 4, 6, 10] if fast else [5, 7, 10, 15, 20, 30, 40])
        ax.set_xticks([10, 20, 50, 100, 200])
        ax.set_xlabel("rail overdrive (mV)")
        ax.set_ylabel("delay to FLAG (ns)")
        ax.set_title(f"{'fast' if fast else 'low-power'} mode, tt; limit dotted", fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6)
    fig.suptitle(f"Delay against overdrive: model curves (all 16 taps) and transistor points ({SOURCE})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "delay_overdrive.png", dpi=90)


def plot_trip(ps):
    """Trip point less its nominal 0.80 V + 20 mV * TAP: the model's mean and 3 sigma band."""
    fig, ax = plt.subplots(figsize=(6, 3.4))
    taps = list(model.TAPS)
    for n, corner in enumerate(("tt", "ss_hot", "ff_cold")):
        offs = [model.offset(ps[corner], t) for t in taps]
        mean = [o["mean_mv"] for o in offs]
        ax.plot(taps, mean, "o-", ms=3, color=f"C{n}", label=f"mean, {corner}")
        ax.fill_between(taps, [m - 3 * o["sigma_mv"] for m, o in zip(mean, offs)],
                        [m + 3 * o["sigma_mv"] for m, o in zip(mean, offs)], color=f"C{n}", alpha=0.15,
                        label=f"3 sigma, {corner}")
    for y in (-24, 24):
        ax.axhline(y, color="r", lw=0.8, ls=":")
    ax.set_xlabel("TAP (trip point 0.80 V + 20 mV * TAP)")
    ax.set_ylabel("trip point less nominal (mV)")
    ax.set_title(f"Trip point against tap, fast mode (model, {SOURCE}); offset limit dotted", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(OUT / "trip_tap.png", dpi=90)


def plot_offset():
    base = RUNS / "offset" / "spec" / "offset"
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for fast, colour in ((1, "C0"), (0, "C1")):
        folders = sorted(base.glob(f"tt_fast_{fast}_vdd_1.08_sample_*"))
        if len(folders) != 50:
            sys.exit(f"plots: {len(folders)} offset samples in fast={fast} under {base}, 50 expected")
        values = [logged(f, "offset_mv") for f in folders]
        ax.hist(values, bins=15, alpha=0.5, color=colour, label=f"{'fast' if fast else 'low power'}, 50 samples")
    for x in (-24, 24):
        ax.axvline(x, color="r", lw=0.8, ls=":")
    ax.set_xlabel("rail trip point less the nominal (mV), TAP 15")
    ax.set_ylabel("samples")
    ax.set_title(f"Offset at tt, 1.08 V, with the string (offset bench, {SOURCE}); limit dotted", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "offset_histogram.png", dpi=90)


def plot_noise(ps):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for corner in ("tt", "ss_hot"):
        p = ps[corner]
        ratio = p["string"]["ratio"][15]
        for fast, ls in ((1, "-"), (0, "--")):
            st = p["stage"][str(fast)]
            ax.loglog(st["noise_f"], [1e9 * v / ratio for v in st["noise_density"]], ls,
                      label=f"{corner}, {'fast' if fast else 'low power'}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rail-referred noise (nV/rtHz)")
    ax.set_title(f"Preamp input noise density at TAP 15, .noise of the extracted core ({SOURCE})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "noise_density.png", dpi=90)


def plot_loop():
    """FLAG against the rail, down and up, from the loop runs' loop.txt (time, VSENSE, time, FLAG)."""
    base = RUNS / "loop" / "spec" / "hyst_loop"
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for ax, fast in zip(axes, (1, 0)):
        for hyst in range(4):
            folder = base / f"tt_fast_{fast}.0_hyst_{hyst}.0"
            path = folder / "loop.txt"
            if not path.is_file():
                sys.exit(f"plots: {path} is missing: run make datasheet")
            rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
            try:
                rail = [float(r[1]) for r in rows]
                flag = [float(r[3]) for r in rows]
            except (IndexError, ValueError):
                sys.exit(f"plots: cannot read {path}")
            ax.plot(rail, flag, lw=1, color=f"C{hyst}", label=f"HYST {hyst}")
        ax.set_xlim(1.07, 1.18)
        ax.set_xlabel("VSENSE (V)")
        ax.set_title(f"{'fast' if fast else 'low-power'} mode, TAP 15, tt, 20 mV/us down and up", fontsize=9)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("FLAG (V)")
    fig.suptitle(f"Hysteresis loop: the trip point stays at 1.10 V, release 20 mV * HYST above it ({SOURCE})",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "hysteresis_loop.png", dpi=90)


def plot_taps():
    """Delay at 50 mV against TAP from the make taps run's folders, both modes, every corner."""
    base = ROOT / "build" / "taps" / "spec" / "taps"
    got = {}
    for folder in sorted(base.glob("*_fast_*_tap_*")) if base.is_dir() else []:
        m = re.fullmatch(r"(\w+?)_fast_([0-9.]+)_tap_([0-9.]+)", folder.name)
        if not m:
            sys.exit(f"plots: cannot read the run {folder.name}")
        got.setdefault((m[1], int(float(m[2]))), {})[int(float(m[3]))] = logged(folder, "tpd_ns")
    if not got:
        sys.exit(f"plots: no taps runs under {base}: run make taps")
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for ax, fast, limit in zip(axes, (1, 0), (4, 40)):
        for i, corner in enumerate(CORNERS):
            delays = got.get((corner, fast))
            if not delays or sorted(delays) != list(range(16)):
                sys.exit(f"plots: make taps has not every tap at {corner}, fast {fast}")
            bold = corner in ("tt", "ss_hot")
            ax.plot(range(16), [delays[k] for k in range(16)], marker="o" if bold else None, ms=3,
                    lw=1.4 if bold else 0.7, color=f"C{i}", label=corner)
        ax.axhline(limit, color="k", lw=0.8, ls="--")
        ax.set_xlabel("TAP (trip point 0.80 + 0.02 TAP V)")
        ax.set_ylim(0, 1.1 * limit)
        ax.set_title(f"{'fast' if fast else 'low-power'} mode, 50 mV overdrive, slower edge", fontsize=9)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, ncol=2)
    axes[0].set_ylabel("delay (ns)")
    fig.suptitle("Delay against TAP, transistors with the extracted core (make taps)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "delay_tap.png", dpi=90)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    ps = {c: params(c) for c in CORNERS}
    plot_delay(ps, points())
    plot_trip(ps)
    plot_offset()
    plot_noise(ps)
    plot_loop()
    plot_taps()
    print(f"plots: written to {OUT}")


if __name__ == "__main__":
    main()
