#!/usr/bin/env python3
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "tap_decode.sv")
CHANNEL_RTL = os.path.join(ROOT, "rtl", "tap_channel.sv")  # one per channel inside tap_decode
BENCH = os.path.join(ROOT, "benches", "tap_decode_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "tap_decode_reset_tb.sv")
MAPPER = os.path.join(ROOT, "cells", "tap_decode.py")
SCHEMATIC = os.path.join(ROOT, "cells", "tap_decode.sp")  # without signoff's netlist
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
CELL_MODELS = [os.path.join(MODELS, "sg13g2_stdcell.v"), os.path.join(MODELS, "sg13g2_udp.v")]
TOOLS = ("yosys", "iverilog", "vvp")
TIMEOUT_S = 300  # each tool run; the whole bench takes a few seconds

# SUMMARY LINES
CODES = 16384  # 16 TAP x 4 HYST x 2 FLAG x 2 SPEED x 16 TAP2 x 2 EN2 x 2 FLAG2
BITS = 44  # 19 each of sel, sel2; fast, fastb, fast2, fast2b, on2, on2b
RESET_CODES = 25
CHECK_LINE = ("tap_decode_tb:", re.compile(r"tap_decode_tb: checks = (\d+), failures = (\d+)"))
RESET_LINE = ("tap_decode_reset_tb:", re.compile(r"tap_decode_reset_tb: codes = (\d+), unknown = (\d+)"))


class BenchError(Exception):
    pass


def summary(text, summary_line, count_wanted, bits_per_count, name):
    """Second number of the one summary line, whose first must be count_wanted."""
    prefix, pattern = summary_line
    hits = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(hits) != 1:
        raise BenchError(f"{name}: {len(hits)} summary lines, want 1")
    m = pattern.fullmatch(hits[0].strip())
    if not m:
        raise BenchError(f"{name}: garbled summary line: {hits[0]!r}")
    count, bad = int(m.group(1)), int(m.group(2))
    if count != count_wanted:
        raise BenchError(f"{name}: {count} in the summary, want {count_wanted}")
    if bad > count * bits_per_count:
        raise BenchError(f"{name}: {bad} exceeds the {count * bits_per_count} possible")
    return bad


def check_failures(text, name="check"):
    """Failing comparisons printed by tap_decode_tb."""
    return summary(text, CHECK_LINE, CODES * BITS, 1, name)


def reset_unknown(text, name="reset"):
    """Unknown output bits printed by tap_decode_reset_tb."""
    return summary(text, RESET_LINE, RESET_CODES, BITS, name)


# TOOLS
def run(cmd, log, cwd):
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{cmd[0]} not found on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} timed out after {TIMEOUT_S} s")
    with open(log, "w") as f:
        f.write(f"$ {' '.join(cmd)}\n{r.stdout}{r.stderr}")
    if r.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:2])} exit {r.returncode}; see {log}:\n{(r.stdout + r.stderr)[-2000:]}")
    return r.stdout


def simulate(name, sources, work):
    """Compile and run one bench; its standard output."""
    vvp = os.path.join(work, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", vvp] + sources, os.path.join(work, f"{name}_compile.log"), work)
    return run(["vvp", "-n", vvp], os.path.join(work, f"{name}.log"), work)


def mapper():
    spec = importlib.util.spec_from_file_location("tap_decode_mapper", MAPPER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate_netlist(path):
    """The mapped netlist, by the recipe of cells/tap_decode.py."""
    try:
        mapper().synth(verilog=path)
    except SystemExit as e:
        raise BenchError(str(e))
    if not os.path.isfile(path):
        raise BenchError(f"yosys wrote no {path}")


# SPICE TO VERILOG
def verilog_net(name):
    """Port nets to the RTL's bus bits; inner nets as escaped names."""
    # TAP2 and SEL2 are channel A's bit 2; channel B's buses take an underscore (TAP2_0, SEL2_0)
    m = re.fullmatch(r"(TAP|HYST|SEL)(\d+)", name) or re.fullmatch(r"(TAP2|SEL2)_(\d+)", name)
    if m:
        return f"{m.group(1).lower()}[{m.group(2)}]"
    if name in ("FLAG", "SPEED", "EN2", "FLAG2", "FAST", "FASTB", "FAST2", "FAST2B", "ON2", "ON2B"):
        return name.lower()
    return f"\\{name} "


def spice_to_verilog(text, pins, ports):
    """The tap_decode subcircuit of a SPICE netlist of kit cells as a Verilog module for the
    kit's cell models; pins is {cell: [pins]} in the kit's SPICE order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1] == "tap_decode":
            if inside or body:
                raise BenchError("two tap_decode subcircuits")
            if f[2:] != ports:
                raise BenchError(f"tap_decode ports {' '.join(f[2:])}, want {' '.join(ports)}")
            inside = True
        elif inside and f[0].lower() == ".ends":
            inside = False
            body.append(None)
        elif inside:
            body.append(f)
    if not body or body[-1] is not None:
        raise BenchError("no complete tap_decode subcircuit")
    cells, nets = [], set()
    for f in body[:-1]:
        if f[0][0].upper() == "C":
            continue  # a capacitor bears on no logic value
        if f[0][0].upper() != "X":
            raise BenchError(f"element {f[0]} in tap_decode is not a kit cell")
        words = [w for w in f[1:] if "=" not in w]
        cell, conn = words[-1], words[:-1]
        if cell not in pins or len(conn) != len(pins[cell]):
            raise BenchError(f"{f[0]}: {cell} with {len(conn)} nets is not a kit cell")
        named = []
        for pin, net in zip(pins[cell], conn):
            if pin in ("VDD", "VSS"):
                if net != {"VDD": "VDDA", "VSS": "VSS"}[pin]:
                    raise BenchError(f"{f[0]}: {pin} on {net}")
                continue
            if net in ("VDDA", "VSS"):
                raise BenchError(f"{f[0]}: {pin} tied to {net}")
            named.append(f".{pin}({verilog_net(net)})")
            nets.add(net)
        cells.append(f"    {cell} \\{f[0]} ({', '.join(named)});")
    inner = sorted(n for n in nets if n not in ports)
    return "\n".join(
        ["// tap_decode from its SPICE netlist of kit cells",
         "module tap_decode (tap, hyst, flag, speed, tap2, en2, flag2, sel, sel2,",
         "                   fast, fastb, fast2, fast2b, on2, on2b);",
         "    input [3:0] tap, tap2;", "    input [1:0] hyst;", "    input flag, speed, en2, flag2;",
         "    output [18:0] sel, sel2;", "    output fast, fastb, fast2, fast2b, on2, on2b;"]
        + [f"    wire {verilog_net(n)};" for n in inner] + cells + ["endmodule", ""])


def signed_netlist(path):
    """The tap_decode that signoff gives in $SIGNOFF_NETLIST (schematic or extracted), else the
    committed schematic, as Verilog; returns the SPICE file it came from."""
    source = SCHEMATIC
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if not os.path.isfile(given):
            raise BenchError(f"missing $SIGNOFF_NETLIST {given}")
        if re.search(r"(?im)^\.subckt\s+tap_decode\s", open(given).read()):
            source = given
    if not os.path.isfile(source):
        raise BenchError(f"missing {source}")
    module = mapper()
    with open(path, "w") as f:
        f.write(spice_to_verilog(open(source).read(), module.kit_pins(), module.PORTS))
    return source


def bench(work):
    for tool in TOOLS:
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found on PATH")
    for f in [RTL, CHANNEL_RTL, BENCH, RESET_BENCH, MAPPER] + CELL_MODELS:
        if not os.path.isfile(f):
            raise BenchError(f"missing {f}")
    mapped = os.path.join(work, "tap_decode_mapped.v")
    signed = os.path.join(work, "tap_decode_netlist.v")
    gate_netlist(mapped)
    source = signed_netlist(signed)
    with open(os.path.join(work, "netlist_source.txt"), "w") as f:
        f.write(f"{source}\n")
    cells = [arg for m in CELL_MODELS for arg in ("-l", m)]  # only the cells used are elaborated
    failures = check_failures(simulate("rtl", [BENCH, CHANNEL_RTL, RTL], work), "rtl")
    unknown = 0
    for name, netlist in (("mapped", mapped), ("netlist", signed)):
        failures += check_failures(simulate(name, [BENCH, netlist] + cells, work), name)
        unknown += reset_unknown(simulate(f"{name}_reset", [RESET_BENCH, netlist] + cells, work), f"{name}_reset")
    return failures, unknown


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    os.makedirs(work, exist_ok=True)
    try:
        failures, unknown = bench(os.path.abspath(work))
    except BenchError as e:
        sys.exit(f"logic.py: {e}")
    print(f"failures = {failures}")
    print(f"unknown = {unknown}")


if __name__ == "__main__":
    main()
