"""The datasheet's electrical table, typed from one sign-off run: python3 docs/tables.py RUN > table.md

RUN is a `signoff run signoff/droop.toml` folder (build/signoff/droop after `make signoff` or CI).
For every row of spec/values.csv it gives the least, the tt (a range where tt has several points)
and the greatest value over the corners and points the run judged, and where the figure comes from
(by its bench); the model's own figures are read from the model bench's logs. A row or log it
cannot read stops the script.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_FIGURES = (("model_tpd_ns", "Model delay, fast, TAP 15, 50 mV", "ns", "model"),
                 ("transistor_tpd_ns", "Transistor delay that the model bench runs, same point", "ns", "extracted core"),
                 ("offset_mv", "Model offset, mean and 3 sigma, fast, TAP 15", "mV", "model"),
                 ("noise_uv", "Model input noise, fast, 1 kHz to 1 GHz, from .noise", "uV", "model"))


# where each bench's figures come from (signoff/droop.toml: the detector's benches run on the
# extracted core with string, mux, decode and bias as schematics)
SOURCES = {"headroom": "schematic", "stability": "schematic", "balance": "schematic",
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


def fmt(x):
    return f"{x:.4g}"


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
        typical = "-" if not typ else fmt(typ[0]) if len(set(typ)) == 1 else f"{fmt(min(typ))} to {fmt(max(typ))}"
        print(f"| {about} ({name}) | {fmt(min(vals))} | {typical} | "
              f"{fmt(max(vals))} | {recs[0][2]} | {where} |")
    logs = sorted((run / "spec" / "model").glob("*/command.log"))
    if not logs:
        sys.exit(f"tables: no model bench logs under {run / 'spec' / 'model'}")
    for key, text, unit, kind in MODEL_FIGURES:
        got = {}
        for log in logs:
            m = re.search(rf"(?m)^{key} = ([-+0-9.eE]+)$", log.read_text())
            if not m:
                sys.exit(f"tables: no {key} in {log}")
            got[log.parent.name] = float(m[1])
        vals = list(got.values())
        typ = fmt(got["tt"]) if "tt" in got else "-"
        print(f"| {text} | {fmt(min(vals))} | {typ} | {fmt(max(vals))} | {unit} | {kind} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 docs/tables.py RUN")
    main(Path(sys.argv[1]))
