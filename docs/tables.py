"""The datasheet's electrical table, typed from one sign-off run: python3 docs/tables.py RUN > table.md

RUN is a `signoff run signoff/droop.toml` folder (build/signoff/droop after `make signoff` or CI).
For every row of spec/values.csv it gives the least, the tt (a range where tt has several points)
and the greatest value over the corners and points the run judged, and where the figure comes from
(by its bench); the model's own figures are read from the model bench's logs. Figures are printed
to three significant digits. A row or log it cannot read stops the script.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_FIGURES = (("model_tpd_ns", "Model delay, fast, TAP 15, 50 mV", "ns", "model", 1.0),
                 ("transistor_tpd_ns", "Transistor delay that the model bench runs, same point", "ns", "extracted core", 1.0),
                 ("offset_mv", "Model offset, mean and 3 sigma, fast, TAP 15", "mV", "model", 1.0),
                 ("noise_uv", "Model input noise, fast, 1 kHz to 1 GHz, from .noise", "mV", "model", 1e-3))


# where each bench's figures come from (signoff/droop.toml: the detector's benches run on the
# extracted core with string, mux, decode and bias as schematics)
SOURCES = {"headroom": "schematic", "stability": "schematic", "balance": "schematic", "vref_noise": "schematic",
           "logic": "RTL and mapped netlist", "flow": "routed logic", "model": "model against extracted core"}
EXTRACTED = "extracted core"


def rows_of_config():
    rows = {}
    for name in ("droop.limits.toml", "droop.toml"):
        data = tomllib.loads((ROOT / "signoff" / name).read_text())
        for spec in data.get("spec", []):
            bench = spec["figure"].split(".")[0]
            where = SOURCES.get(bench, EXTRACTED)
            if bench == "model" and spec["name"] != "model_delay":
                where = "model"
            rows[spec["name"]] = (spec.get("about", spec["name"]).replace("|", "\\|"), where)
    return rows


def number(value, unit=""):
    """A figure as the datasheet prints it: three significant digits, whole numbers without a
    decimal point, and a level under 0.01 % as "< 0.01"."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"not a figure: {value!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"not a figure: {value!r}")
    if unit == "%" and 0 < abs(x) < 0.01:
        return "< 0.01"
    if x == 0:
        return "0"
    digits = 2 - math.floor(math.log10(abs(x)))
    rounded = round(x, digits)
    digits = 2 - math.floor(math.log10(abs(rounded)))  # 999.7 rounds up to 1000
    rounded = round(x, digits)
    if x.is_integer() or digits <= 0:
        return str(int(rounded))
    return f"{rounded:.{digits}f}"


def figure(value, unit=""):
    """number() followed by its unit."""
    return f"{number(value, unit)} {unit}".strip()


def span(values, unit):
    """One figure, or "low to high" where the values print differently."""
    low, high = number(min(values), unit), number(max(values), unit)
    return low if low == high else f"{low} to {high}"


def main(run):
    values = run / "spec" / "values.csv"
    if not values.is_file():
        sys.exit(f"tables: {values} is missing")
    config = rows_of_config()
    rows = {}
    with values.open() as f:
        for rec in csv.DictReader(f):
            try:
                value = float(rec["value"])
            except (KeyError, ValueError):
                sys.exit(f"tables: unreadable line in {values}: {rec}")
            rows.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"]))
    print("| figure | min | typ (tt) | max | unit | source |")
    print("|---|---|---|---|---|---|")
    for name, recs in rows.items():
        vals = [v for _, v, _ in recs]
        typ = [v for w, v, _ in recs if w.startswith("tt")]
        if name not in config:
            sys.exit(f"tables: row {name} is not in signoff/")
        about, where = config[name]
        unit = recs[0][2]
        typical = span(typ, unit) if typ else "-"
        print(f"| {about} ({name}) | {number(min(vals), unit)} | {typical} | "
              f"{number(max(vals), unit)} | {unit} | {where} |")
    logs = sorted((run / "spec" / "model").glob("*/command.log"))
    if not logs:
        sys.exit(f"tables: no model bench logs under {run / 'spec' / 'model'}")
    for key, text, unit, kind, scale in MODEL_FIGURES:
        got = {}
        for log in logs:
            m = re.search(rf"(?m)^{key} = ([-+0-9.eE]+)$", log.read_text())
            if not m:
                sys.exit(f"tables: no {key} in {log}")
            got[log.parent.name] = scale * float(m[1])
        vals = list(got.values())
        typ = number(got["tt"], unit) if "tt" in got else "-"
        print(f"| {text} | {number(min(vals), unit)} | {typ} | {number(max(vals), unit)} | {unit} | {kind} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 docs/tables.py RUN")
    main(Path(sys.argv[1]))
