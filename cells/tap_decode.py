#!/usr/bin/env python3
"""Synthesise rtl/tap_decode.sv (with rtl/tap_channel.sv) onto SG13G2 standard cells and type it
out as cells/tap_decode.sp (or the path given as the only argument)."""
import json
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "tap_decode.sv")
CHANNEL_RTL = os.path.join(ROOT, "rtl", "tap_channel.sv")
OUT = os.path.join(ROOT, "cells", "tap_decode.sp")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIB = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
MAX_DEPTH = 6  # cells from pin to pin: FLAG's buffer, the add of HYST while FLAG is 1, the one-hot decode
DELAY_PS = 300  # ABC delay target: sizes the predecode nets, which fan out to 7 gates
# ABC timing: TAP/SPEED come from a _1 inverter, every output carries ~20 fF of switch gate
CONSTR = "set_driving_cell sg13g2_inv_1\nset_load 0.02\n"

PORTS = ([f"TAP{i}" for i in range(4)] + ["HYST0", "HYST1", "FLAG", "SPEED"] + [f"TAP2_{i}" for i in range(4)]
         + ["EN2", "FLAG2"] + [f"SEL{i}" for i in range(19)] + [f"SEL2_{i}" for i in range(19)]
         + ["FAST", "FASTB", "FAST2", "FAST2B", "ON2", "ON2B", "VDDA", "VSS"])

YOSYS = """
read_liberty -lib {lib}
read_slang --keep-hierarchy {channel} {rtl} --top tap_decode
hierarchy -top tap_decode
synth -top tap_decode
abc -D {delay} -constr {constr} -liberty {lib}
opt_clean -purge
iopadmap -bits -inpad sg13g2_buf_1 X:A tap_channel*/w:flag
flatten
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
select -assert-none t:$*
write_json {json}
"""
# Each tap_channel is mapped as a module of its own before flattening, so both channels get the
# cells of the one-channel decode whose hand-over timing the hysteresis rows were run on: mapped
# flat, ABC shared the two channels' logic and slowed channel A's SEL15 against SEL16, and the
# mux's hand-over left VTAP floating long enough to turn FLAG back (chatter at ss_hot, HYST 1).
# insbuf after opt_clean: only pin-to-pin wires (fast = speed, on2 = en2) are left, and each gets a
# real buffer. iopadmap puts one buffer on each channel's flag input: its seven flag inputs
# (19.7 fF in the kit's typical Liberty) would otherwise load the channel's output beside its
# 50 fF, where the buffer takes 2.3 fF.


def die(msg):
    sys.exit(f"tap_decode.py: {msg}")


def synth(verilog=None):
    """The mapped module as Yosys JSON; with verilog, also writes it there as a gate netlist."""
    with tempfile.TemporaryDirectory(prefix="tap_decode_") as tmp:
        js = os.path.join(tmp, "tap_decode.json")
        log = os.path.join(tmp, "yosys.log")
        constr = os.path.join(tmp, "tap_decode.constr")
        with open(constr, "w") as f:
            f.write(CONSTR)
        script = YOSYS.format(lib=LIB, channel=CHANNEL_RTL, rtl=RTL, delay=DELAY_PS, constr=constr, json=js)
        if verilog:
            script += f"write_verilog -noattr -noexpr {os.path.abspath(verilog)}\n"
        cmd = ["yosys", "-q", "-l", log, "-p", script]
        try:
            r = subprocess.run(cmd, capture_output=True, text=True)
        except FileNotFoundError:
            die("yosys not found on PATH")
        if r.returncode != 0:
            tail = open(log).read()[-3000:] if os.path.exists(log) else r.stderr
            die(f"yosys failed (exit {r.returncode}):\n{tail}")
        return json.load(open(js))["modules"]["tap_decode"]


def kit_pins():
    pins = {}
    for line in open(SPICE):
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt":
            pins[f[1]] = f[2:]
    return pins


def main():
    for f in (RTL, CHANNEL_RTL, LIB, SPICE):
        if not os.path.isfile(f):
            die(f"missing {f}")
    mod = synth()
    pins = kit_pins()

    net = {}  # yosys bit -> SPICE net
    for name, p in mod["ports"].items():
        for i, b in enumerate(p["bits"]):
            # a bus whose name ends in a digit (tap2, sel2) takes an underscore before the bit
            sep = "_" if name[-1].isdigit() else ""
            net[b] = name.upper() + (sep + str(i) if len(p["bits"]) > 1 else "")

    cells = []
    for c in mod["cells"].values():
        if c["type"] not in pins:
            die(f"cell {c['type']} not in {SPICE}")
        ins, outs = {}, {}
        for pin, bits in c["connections"].items():
            if len(bits) != 1 or isinstance(bits[0], str):
                die(f"{c['type']} pin {pin} tied to constant {bits}")
            (ins if c["port_directions"][pin] == "input" else outs)[pin] = bits[0]
        if len(outs) != 1:
            die(f"{c['type']} has {len(outs)} outputs")
        cells.append({"type": c["type"], "ins": ins, "out": next(iter(outs.items()))})

    # depth of each cell = 1 + deepest driver; pins are depth 0
    driver = {c["out"][1]: c for c in cells}

    def depth(c):
        if "depth" not in c:
            c["depth"] = 1 + max((depth(driver[b]) for b in c["ins"].values() if b in driver), default=0)
        return c["depth"]

    worst = max(depth(c) for c in cells)
    if worst > MAX_DEPTH:
        die(f"logic depth {worst} > {MAX_DEPTH}")

    # deterministic order and names: by depth, then output pin order, then type and inputs
    order = {p: i for i, p in enumerate(PORTS)}
    n = 0
    for d in range(1, worst + 1):
        layer = [c for c in cells if c["depth"] == d]
        key = lambda c: (order.get(net.get(c["out"][1]), len(PORTS)), c["type"],
                         sorted((p, net[b]) for p, b in c["ins"].items()))
        for c in sorted(layer, key=key):
            if c["out"][1] not in net:
                n += 1
                net[c["out"][1]] = f"N{n}"
            c["key"] = (d, key(c))
    cells.sort(key=lambda c: c["key"])

    count = {}
    for c in cells:
        count[c["type"]] = count.get(c["type"], 0) + 1
    lines = [
        "* tap_decode: generated by cells/tap_decode.py from rtl/tap_decode.sv and rtl/tap_channel.sv; do not edit by hand.",
        "* SG13G2 standard cells (kit SPICE supplied by the bench); VDD -> VDDA.",
        f"* {len(cells)} cells, depth {worst}: " + ", ".join(f"{v} {k}" for k, v in sorted(count.items())),
        "",
        ".subckt tap_decode " + " ".join(PORTS),
    ]
    for c in cells:
        conn = dict(c["ins"])
        conn[c["out"][0]] = c["out"][1]
        nets = []
        for p in pins[c["type"]]:
            if p == "VDD":
                nets.append("VDDA")
            elif p == "VSS":
                nets.append("VSS")
            elif p in conn:
                nets.append(net[conn[p]])
            else:
                die(f"{c['type']} pin {p} unconnected")
        lines.append(f"X{net[c['out'][1]]} " + " ".join(nets) + f" {c['type']}")
    lines += [".ends tap_decode", ""]

    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w", newline="\n") as f:
        f.write("\n".join(lines))
    print(f"wrote {out}: {len(cells)} cells, depth {worst}")


if __name__ == "__main__":
    main()
