"""Sizing table of the analog cells, held against the gm/ID tables and the netlists, and the
hand headroom check of the preamp's pair and tail.

Biased devices are sized at the fast-mode current on the ss_cold table (-40 C, slow):
    W = ID / (ID/W)(gm/ID, L)
Switches, inverters, leakers and the clamp are sized by other rules (on-resistance, drive,
leakage); their rows state the W, L and ng drawn and say which rule sized them.

The headroom of the pair and tail is judged at ss_cold and ss_hot (both 1.08 V) with those W and
currents, each corner on its own table: at 105 C the NMOS load needs more VGS for its current
and the PMOS pair less VSG, while the pair's vdsat grows, so the pair's margin is least hot.

The tables are swept at 10 um a finger. An op point at ss -40 C and |VDS| 0.6 V, at the
table's VGS, gave 0.64 (NMOS W 0.5 um L 2 um), 0.84 (NMOS W 4.05 um L 1 um), 0.99 (PMOS
98 um ng 8 L 1 um) and 1.00 (PMOS 48 um ng 4 L 0.5 um) of the table's current density: the
NMOS rows' gm/ID are those of a wide device; the drawn NMOS need more VGS for their current.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple, Optional

from droop import gmid

CORNER = "ss_cold"
LP = 1 / 8  # low-power mode: every biased current is 1/8 of fast mode

# W of a biased row agrees with its table W within the larger of 2 % and 0.05 um. gm/ID
# targets are stated to 0.1 /V; half that step moves W by 0.4 % (pair) to 1.5 % (bias units,
# mirror load), so 2 % holds a target to its stated digits. Under 2.5 um, 2 % is less than
# ten 5 nm grid steps, finer than the table means for a narrow NMOS (see above).
TOL_REL = 0.02
TOL_UM = 0.05

ANALOG_CELLS = ("bias", "bias2", "preamp", "buffer", "flag_gate", "tap_mux", "core")
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_OTHER_MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}  # no row can hold them: refused
KIT_PASSIVE = {"cap_cmim", "rsil", "rppd", "rhigh"}
MOS_PARAMS = ("w", "l", "ng")


class SizingError(ValueError):
    pass


class Row(NamedTuple):
    block: str  # subcircuit
    devices: tuple  # identical instances
    role: str
    dev: str  # nmos | pmos
    l_um: float
    w_um: float  # W drawn in the netlist, total over fingers
    ng: int
    gm_id: Optional[float] = None  # /V at the fast-mode current, ss_cold
    id_a: Optional[float] = None  # per instance, fast mode
    sized_by: Optional[str] = None  # rule for the devices not sized by gm/ID

    @property
    def biased(self):
        return self.gm_id is not None


def names(prefix, first, last):
    return tuple(f"{prefix}{k}" for k in range(first, last + 1))


def biased(block, devices, role, dev, gm_id, l_um, id_a, w_um, ng):
    return Row(block, tuple(devices), role, dev, l_um, w_um, ng, gm_id, id_a)


def ruled(block, devices, role, dev, w_um, l_um, ng, sized_by):
    return Row(block, tuple(devices), role, dev, l_um, w_um, ng, sized_by=sized_by)


U = 1e-6
ROWS = (
    # BIAS
    # L 2 um for mirror accuracy at 5 uA; 0.49 um at gm/ID 7, drawn 0.5 um
    biased("bias", ("XMND",), "IBIAS diode", "nmos", 7.0, 2.0, 5 * U, 0.5, 1),
    biased("bias", names("XMNU", 1, 8), "mirror units onto VBP, XMNU2..8 fast mode only",
           "nmos", 7.0, 2.0, 5 * U, 0.5, 1),
    ruled("bias", names("XMSN", 2, 8), "drain switches, NMOS half", "nmos", 1.0, 0.13, 1,
          "on-resistance: passes one unit's 5 uA near VBP; minimum L"),
    ruled("bias", names("XMSP", 2, 8), "drain switches, PMOS half", "pmos", 1.0, 0.13, 1,
          "on-resistance at fast corners only; minimum L"),
    # one tail unit, so VBP copies 40 uA into each; 98 um ng 8 is gm/ID 18.5 (19 needs 105 um)
    biased("bias", ("XMPD",), "PMOS diode giving VBP", "pmos", 18.5, 1.0, 40 * U, 98.0, 8),
    ruled("bias", ("XMKP",), "leaker, VBP pull-up", "pmos", 0.15, 5.0, 1,
          "leakage: above the eight units' leakage into the diode without IBIAS at ff 105 C; "
          "minimum W, L 5 um"),
    ruled("bias", names("XMFA", 1, 8) + names("XMFB", 1, 8), "stage-2 feed units, two unit devices in series",
          "nmos", 0.5, 2.0, 1, "mirror of the IBIAS diode: two in series give half its 5 uA at equal W"),
    ruled("bias", names("XMGN", 2, 8), "stage-2 feed drain switches, NMOS half", "nmos", 1.0, 0.13, 1,
          "on-resistance: as the VBP drain switches"),
    ruled("bias", names("XMGP", 2, 8), "stage-2 feed drain switches, PMOS half", "pmos", 1.0, 0.13, 1,
          "on-resistance: as the VBP drain switches"),
    # 20 uA fast into a diode of which the stage-2 load is two copies
    biased("bias", ("XMPD2",), "PMOS diode giving VBP2", "pmos", 8.0, 0.5, 20 * U, 3.62, 1),
    ruled("bias", ("XMKP2",), "leaker, VBP2 pull-up", "pmos", 0.15, 10.0, 1,
          "balance: takes from the VBP2 diode about the share XMKP takes from VBP's; "
          "minimum W, L 10 um"),
    # BIAS2: channel B's mirror, bias's units and diodes with every base unit switched by EN2
    biased("bias2", names("XMNU", 1, 8), "mirror units onto channel B's VBP, XMNU2..8 fast mode only",
           "nmos", 7.0, 2.0, 5 * U, 0.5, 1),
    ruled("bias2", names("XMSN", 1, 8), "drain switches, NMOS half, XMSN1 on EN2", "nmos", 1.0, 0.13, 1,
          "on-resistance: as bias's drain switches"),
    ruled("bias2", names("XMSP", 1, 8), "drain switches, PMOS half, XMSP1 on EN2", "pmos", 1.0, 0.13, 1,
          "on-resistance: as bias's drain switches"),
    biased("bias2", ("XMPD",), "PMOS diode giving channel B's VBP", "pmos", 18.5, 1.0, 40 * U, 98.0, 8),
    ruled("bias2", ("XMKP",), "leaker, VBP pull-up", "pmos", 0.15, 5.0, 1,
          "as bias's XMKP; it also holds the tail off while EN2 is 0"),
    ruled("bias2", names("XMFA", 1, 8) + names("XMFB", 1, 8), "stage-2 feed units, two unit devices in series",
          "nmos", 0.5, 2.0, 1, "as bias's feed units"),
    ruled("bias2", names("XMGN", 1, 8), "stage-2 feed drain switches, NMOS half, XMGN1 on EN2", "nmos", 1.0,
          0.13, 1, "on-resistance: as the VBP drain switches"),
    ruled("bias2", names("XMGP", 1, 8), "stage-2 feed drain switches, PMOS half, XMGP1 on EN2", "pmos", 1.0,
          0.13, 1, "on-resistance: as the VBP drain switches"),
    biased("bias2", ("XMPD2",), "PMOS diode giving channel B's VBP2", "pmos", 8.0, 0.5, 20 * U, 3.62, 1),
    ruled("bias2", ("XMKP2",), "leaker, VBP2 pull-up", "pmos", 0.15, 10.0, 1, "as bias's XMKP2"),
    # PREAMP
    # L 1 um keeps vdss near 0.11 V at ss_cold; 8 units give 320 uA fast, 40 uA low power
    biased("preamp", names("XMT", 1, 8), "tail units", "pmos", 18.5, 1.0, 40 * U, 98.0, 8),
    # 160 uA a side in two devices; 48 um ng 4 is gm/ID 13.6 (14 needs 51 um)
    biased("preamp", ("XMPA1", "XMPA2", "XMPB1", "XMPB2"),
           "input pair, ABBA: XMPA INT onto D, XMPB INR onto OUT1", "pmos", 13.6, 0.5, 80 * U, 48.0, 4),
    # gm/ID 10 for the pair's headroom at ss_hot; 9.2 um ng 2 (10 needs 9.25 um)
    biased("preamp", ("XMLA1", "XMLA2", "XMLB1", "XMLB2"),
           "mirror load, ABBA: XMLA diode on D, XMLB onto OUT1", "nmos", 10.0, 1.0, 80 * U, 9.2, 2),
    ruled("preamp", ("XMC",), "OUT1 clamp onto D", "pmos", 8.0, 0.13, 2,
          "on-resistance while OUT2 is low: returns the pair's excess from OUT1 to D; minimum L, "
          "n-well on its source"),
    # one finger of a load half, so its VGS tracks the diode's in both modes
    biased("preamp", ("XMN2",), "second stage NMOS", "nmos", 10.0, 1.0, 40 * U, 4.6, 1),
    biased("preamp", ("XMP2A", "XMP2B"), "second stage load, two copies of the VBP2 diode", "pmos",
           8.0, 0.5, 20 * U, 3.62, 1),
    ruled("preamp", ("XMKD", "XMKO"), "leakers, stage-1 pull-downs", "nmos", 0.15, 10.0, 1,
          "leakage: near 1 % of the low-power currents; minimum W, L 10 um"),
    ruled("preamp", ("XMKU",), "leaker, OUT2 pull-up", "pmos", 0.2, 5.0, 1,
          "leakage: above XMN2's leakage without IBIAS at ff 105 C; L 5 um"),
    # BUFFER
    ruled("buffer", ("XMN1",), "first inverter, NMOS", "nmos", 0.5, 0.13, 1,
          "drive: small, to keep the load on OUT2 near 5 fF"),
    ruled("buffer", ("XMP1",), "first inverter, PMOS", "pmos", 2.0, 0.13, 1,
          "threshold: 4 times the NMOS, near OUT2's level at balance"),
    ruled("buffer", ("XMN2",), "second inverter, NMOS", "nmos", 1.5, 0.13, 1, "drive: 50 fF on FLAG"),
    ruled("buffer", ("XMP2",), "second inverter, PMOS", "pmos", 3.0, 0.13, 1, "drive: 50 fF on FLAG"),
    # FLAG GATE
    ruled("flag_gate", ("XMN1", "XMN2"), "NAND of channel B's flag and EN2, series NMOS", "nmos", 1.5, 0.13, 1,
          "drive: the output inverter's gate, the pair as 0.75 um"),
    ruled("flag_gate", ("XMP1", "XMP2"), "NAND of channel B's flag and EN2, PMOS", "pmos", 2.0, 0.13, 1,
          "drive: the output inverter's gate"),
    ruled("flag_gate", ("XMN3",), "output inverter, NMOS", "nmos", 1.5, 0.13, 1, "drive: 50 fF on FLAG2"),
    ruled("flag_gate", ("XMP3",), "output inverter, PMOS", "pmos", 3.0, 0.13, 1, "drive: 50 fF on FLAG2"),
    # TAP MUX
    ruled("tap_mux", names("XMN", 0, 18), "transmission gates, NMOS half", "nmos", 4.0, 0.13, 2,
          "on-resistance: the half that conducts at 0.35 V at ss_cold"),
    ruled("tap_mux", names("XMP", 0, 18), "transmission gates, PMOS half, gated by SN", "pmos", 0.5, 0.13, 1,
          "minimum size: kept for its charge at the hand-over, not its conductance"),
    ruled("tap_mux", names("XMAN", 0, 18), "gate driver, first inverter, NMOS", "nmos", 0.5, 0.13, 1,
          "drive: one second-inverter gate"),
    ruled("tap_mux", names("XMAP", 0, 18), "gate driver, first inverter, PMOS", "pmos", 1.0, 0.13, 1,
          "drive: one second-inverter gate"),
    ruled("tap_mux", names("XMBN", 0, 18), "gate driver, second inverter, NMOS", "nmos", 1.0, 0.13, 1,
          "strong: the switch's edge follows its dummy's by tens of ps"),
    ruled("tap_mux", names("XMBP", 0, 18), "gate driver, second inverter, PMOS", "pmos", 4.0, 0.13, 1,
          "strong: the switch's edge follows its dummy's by tens of ps"),
    ruled("tap_mux", names("XMD", 0, 18), "dummy switch on VTAP, source and drain joined", "nmos", 1.5, 0.13, 1,
          "takes back the channel charge the switch gives VTAP; under half the switch, for VTAP's load"),
)


# ---------------------------------------------------------------- gm/ID lookups

def tables_at(root, corner=CORNER):
    try:
        return {d: gmid.load(corner, d, root) for d in gmid.DEVICES}
    except (OSError, ValueError) as e:
        raise SizingError(f"gm/ID tables: {e}") from None


def _branch(table, l_um):
    """gm/ID span of the strong-side branch shared by the curves around l_um."""
    ls = table.l_values
    near = [c for c in table.curves if math.isclose(c.l_um, l_um, rel_tol=1e-9)]
    if not near:
        if not ls[0] < l_um < ls[-1]:
            raise SizingError(f"L {l_um:g} um outside the table's {ls[0]:g} to {ls[-1]:g} um ({table.path})")
        k = next(i for i, l in enumerate(ls) if l > l_um)
        near = table.curves[k - 1:k + 1]
    return max(c.gm_id[-1] for c in near), min(c.gm_id[c.peak] for c in near)


def point_at(table, l_um, id_w):
    """Operating point at a current density (A/um): gm/ID found on the strong-side branch."""
    lo, hi = _branch(table, l_um)
    lo, hi = lo * (1 + 1e-9), hi * (1 - 1e-9)
    if not table.at(l_um, hi).id_w <= id_w <= table.at(l_um, lo).id_w:
        raise SizingError(f"{id_w * 1e6:.4g} uA/um at L {l_um:g} um: outside the table's gm/ID "
                          f"{lo:.2f} to {hi:.2f} /V ({table.path})")
    for _ in range(60):  # ID/W falls as gm/ID rises
        mid = 0.5 * (lo + hi)
        if table.at(l_um, mid).id_w > id_w:
            lo = mid
        else:
            hi = mid
    return table.at(l_um, 0.5 * (lo + hi))


class Sized(NamedTuple):
    row: Row
    w_table: Optional[float]  # um, biased rows only
    point: Optional[gmid.Point]  # at the row's gm/ID and L, ss_cold


def size_rows(tables, rows=ROWS):
    """Table W and operating point of every biased row."""
    if not isinstance(tables, dict):
        tables = tables_at(tables)
    out = []
    for r in rows:
        if not r.biased:
            out.append(Sized(r, None, None))
            continue
        try:
            p = tables[r.dev].at(r.l_um, r.gm_id)
        except ValueError as e:
            raise SizingError(f"{r.block} {r.devices[0]}: {e}") from None
        out.append(Sized(r, r.id_a / p.id_w, p))
    return out


def tolerance_um(w_um):
    return max(TOL_REL * w_um, TOL_UM)


# ---------------------------------------------------------------- netlists

_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    m = _NUM.match(text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SCALE[m.group(2) and m.group(2).lower()]


def _lines(path):
    """Logical lines with their first line number: comments dropped, '+' lines joined."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not out:
                raise SizingError(f"{path}:{n}: continuation line with nothing to continue")
            out[-1][1] += " " + text[1:]
        else:
            out.append([n, text])
    return out


def defined_subckts(folder):
    found = set()
    for p in sorted(Path(folder).glob("*.sp")):
        for line in p.read_text().splitlines():
            t = line.split()
            if len(t) >= 2 and t[0].lower() == ".subckt":
                found.add(t[1].lower())
    return found


def netlist_widths(path, subckts=None):
    """Kit MOS instances of a cell netlist: {(subckt, instance): (type, w_um, l_um, ng)}.

    Inside .subckt ... .ends a line may be a kit MOS (X d g s b sg13_lv_nmos|sg13_lv_pmos
    w= l= ng=), a kit passive, a C or R, or an instance of a subcircuit in `subckts`
    (default: those defined by the *.sp files beside path). Anything else raises SizingError.
    """
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no netlist")
    if subckts is None:
        subckts = defined_subckts(path.parent)
    subckts = {s.lower() for s in subckts}
    out = {}
    cell = None
    for n, text in _lines(path):
        where = f"{path}:{n}"
        tok = text.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise SizingError(f"{where}: .subckt inside .subckt {cell}")
            if len(tok) < 2:
                raise SizingError(f"{where}: .subckt without a name")
            cell, seen = tok[1].lower(), set()
            continue
        if head == ".ends":
            if cell is None:
                raise SizingError(f"{where}: .ends outside a .subckt")
            if len(tok) > 1 and tok[1].lower() != cell:
                raise SizingError(f"{where}: .ends {tok[1]} closes .subckt {cell}")
            cell = None
            continue
        if cell is None:
            raise SizingError(f"{where}: {text!r} outside .subckt ... .ends")
        inst = tok[0].upper()
        if inst in seen:
            raise SizingError(f"{where}: {inst} appears twice in {cell}")
        seen.add(inst)
        if head[0] in "cr":
            if len(tok) != 4:
                raise SizingError(f"{where}: {inst}: expected two nodes and a value in {text!r}")
            try:
                spice_number(tok[3])
            except ValueError:
                raise SizingError(f"{where}: {inst}: value {tok[3]!r} is not a number") from None
            continue
        if head[0] != "x":
            raise SizingError(f"{where}: {inst}: unknown device line {text!r} "
                              "(a cell holds kit devices, subcircuits, C and R)")
        k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        if any("=" not in t for t in tok[k:]):
            raise SizingError(f"{where}: {inst}: garbled parameters in {text!r}")
        if k < 2:
            raise SizingError(f"{where}: {inst}: no model in {text!r}")
        model, nodes = tok[k - 1].lower(), tok[1:k - 1]
        if model in KIT_OTHER_MOS:
            raise SizingError(f"{where}: {inst}: {model} is not a device the sizing covers")
        if model not in KIT_MOS:
            if model not in KIT_PASSIVE and model not in subckts:
                raise SizingError(f"{where}: {inst}: unknown device model {tok[k - 1]!r}")
            continue
        if len(nodes) != 4:
            raise SizingError(f"{where}: {inst}: {model} takes 4 nodes (d g s b), found {len(nodes)}")
        params = {}
        for t in tok[k:]:
            key, _, val = t.partition("=")
            key = key.lower()
            if key not in MOS_PARAMS:
                raise SizingError(f"{where}: {inst}: parameter {key!r} is not one of w, l, ng")
            if key in params:
                raise SizingError(f"{where}: {inst}: parameter {key!r} given twice")
            try:
                params[key] = spice_number(val)
            except ValueError:
                raise SizingError(f"{where}: {inst}: {key}={val!r} is not a number") from None
        missing = [p for p in MOS_PARAMS if p not in params]
        if missing:
            raise SizingError(f"{where}: {inst}: {', '.join(missing)} not given")
        w, l, ng = params["w"] * 1e6, params["l"] * 1e6, params["ng"]
        if w <= 0 or l <= 0 or ng < 1 or ng != int(ng):
            raise SizingError(f"{where}: {inst}: w and l must be positive and ng a whole number from 1")
        out[(cell, inst)] = (KIT_MOS[model], w, l, int(ng))
    if cell is not None:
        raise SizingError(f"{path}: .subckt {cell} has no .ends")
    return out


def check_netlists(root=".", tables=None, rows=ROWS, cells=ANALOG_CELLS):
    """Hold every row against the cells' netlists, and every kit MOS of the cells against a row.

    Biased rows: netlist W equal to the row's, and the table W within tolerance of it.
    Ruled rows: netlist W equal to the row's. All rows: type, L and ng exact.
    Returns size_rows(); raises SizingError listing every disagreement.
    """
    root = Path(root)
    sized = size_rows(tables if tables is not None else root / gmid.DEFAULT_ROOT, rows)
    folder = root / "cells"
    subckts = defined_subckts(folder)
    found = {}
    for c in cells:
        found.update(netlist_widths(folder / f"{c}.sp", subckts))
    bad = []
    held = set()
    for s in sized:
        r = s.row
        for d in r.devices:
            key = (r.block, d)
            where = f"{r.block} {d}"
            if key in held:
                bad.append(f"{where}: in two rows")
            held.add(key)
            if key not in found:
                bad.append(f"{where}: in the sizing table, not in cells/{r.block}.sp")
                continue
            dev, w, l, ng = found[key]
            if dev != r.dev:
                bad.append(f"{where}: netlist {dev}, table {r.dev}")
            if not math.isclose(l, r.l_um, rel_tol=1e-9):
                bad.append(f"{where}: netlist L {l:g} um, table {r.l_um:g} um")
            if ng != r.ng:
                bad.append(f"{where}: netlist ng {ng}, table {r.ng}")
            if not math.isclose(w, r.w_um, rel_tol=1e-9):
                bad.append(f"{where}: netlist W {w:g} um, table states {r.w_um:g} um")
            if r.biased and abs(s.w_table - w) > tolerance_um(w):
                bad.append(f"{where}: netlist W {w:g} um, {s.w_table:.3f} um from the {CORNER} table at "
                           f"gm/ID {r.gm_id:g} L {r.l_um:g} um {r.id_a * 1e6:g} uA "
                           f"(tolerance {tolerance_um(w):.3f} um)")
    for key in sorted(set(found) - held):
        bad.append(f"{key[0]} {key[1]}: kit MOS in cells/{key[0]}.sp with no row in the sizing table")
    if bad:
        raise SizingError("netlists against the sizing table:\n  " + "\n  ".join(bad))
    return sized


# ---------------------------------------------------------------- headroom

@dataclass(frozen=True)
class Part:
    """One biased group of the preamp's DC path at its fast-mode current."""
    gm_id: float
    l_um: float
    id_a: float  # per device
    count: int  # tail: units in parallel; pair and load: devices a side


@dataclass(frozen=True)
class Sizing:
    tail: Part
    pair: Part
    load: Part


def _row(rows, block, device):
    for r in rows:
        if r.block == block and device in r.devices:
            return r
    raise SizingError(f"no row holds {block} {device}")


def design_sizing(rows=ROWS):
    t, p, m = (_row(rows, "preamp", d) for d in ("XMT1", "XMPA1", "XMLA1"))
    return Sizing(Part(t.gm_id, t.l_um, t.id_a, len(t.devices)),
                  Part(p.gm_id, p.l_um, p.id_a, len(p.devices) // 2),
                  Part(m.gm_id, m.l_um, m.id_a, len(m.devices) // 2))


VDDA = 1.08  # least supply, ss_cold and ss_hot
VREF = 0.35  # INR: the 1.10 V trip through the TAP 15 ratio 0.318
# INT at TAP 15 with the rail 100 mV above the trip (idle: OUT2 low, clamp on), at the
# trip, and 100 mV below it: where the delay steps start
CASES = (("idle", 0.382), ("trip", 0.35), ("below", 0.318))
MODES = (("fast", 1.0), ("low power", LP))
# the pair's margin is least hot (see the docstring)
HEADROOM_CORNERS = ("ss_cold", "ss_hot")
# Rise of OUT1 above D while the clamp conducts (idle), clamp 8 um wide with its n-well on
# its source. Op point of bias and preamp driven as in the headroom bench, VDDA 1.08 V,
# INT 0.382 V, INR 0.35 V, mirror load at gm/ID 10 (signoff sim, bench op_preamp of a scratch
# configuration, at ss_cold and ss_hot, both modes):
#   ss -40 C: 0.166 V fast, 0.191 V low power; OUT1-side pair margin 111 and 165 mV
#   ss 105 C: 0.129 V fast, 0.156 V low power; OUT1-side pair margin 42 and 133 mV
# With the first load (gm/ID 7) the rise at ss_cold was 0.133 V fast; the first clamp
# (4 um, n-well on VDDA) rose 0.186 V and left -3 mV.
CLAMP_RISE = {"ss_cold": {"fast": 0.166, "low power": 0.191},
              "ss_hot": {"fast": 0.129, "low power": 0.156}}
MIN_MARGIN = 0.030


class Margin(NamedTuple):
    device: str
    vds: float  # |VDS|, V
    vdsat: float
    margin: float


class Case(NamedTuple):
    corner: str
    mode: str
    case: str
    vint: float
    vcs: float
    i_int: float  # A per pair device, INT side
    i_inr: float  # A per pair device, INR side
    v_d: float
    v_out1: float
    margins: tuple


def corner_tables(tables, corners):
    """{corner: {device: Table}} for the sizing corner and every corner judged.
    tables: a folder of tables, or such a dict."""
    need = [CORNER] + [c for c in corners if c != CORNER]
    if isinstance(tables, dict):
        missing = [c for c in need if c not in tables]
        if missing:
            raise SizingError(f"headroom: no gm/ID tables for {', '.join(missing)}")
        return tables
    return {c: tables_at(tables, c) for c in need}


def common_source(pmos, l_um, w_um, count, vint, vinr, i_tail):
    """VCS at which the pair, both sides saturated, carries the tail:
    count W [j(VCS - VINT) + j(VCS - VINR)] = I_tail, j the table's ID/W at |VGS|."""
    top = pmos.curves[0].vgs[-1]

    def total(vcs):
        return count * w_um * (pmos.ids_at(l_um, vcs - vint) + pmos.ids_at(l_um, vcs - vinr))

    lo, hi = max(vint, vinr), min(vint, vinr) + top
    if total(hi) < i_tail:
        raise SizingError(f"pair W {w_um:.3g} um L {l_um:g} um cannot carry {i_tail * 1e6:g} uA "
                          f"with |VGS| up to {top:g} V")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if total(mid) < i_tail:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def headroom(sizing=None, tables=gmid.DEFAULT_ROOT, corners=None, vdda=VDDA, vref=VREF, cases=CASES,
             modes=MODES, clamp_rise=None):
    """Saturation margins |VDS| - vdsat of the tail and both pair sides at every corner, mode and case.

        W = ID / (ID/W)(gm/ID, L) on the ss_cold table, each group at its fast-mode current;
        then at each corner, on that corner's table at the same W and currents:
        VCS from common_source(); I_A, I_B the pair's split, per device
        clamp on (I_B > I_A): load current (I_A + I_B) n_p / (2 n_l), VOUT1 = VD + rise
        clamp off:            load current I_A n_p / n_l,          VOUT1 <= VD, taken = VD
        VD = VGS of a load device at its current
        tail:  (VDDA - VCS) - vdsat_t       pair INT: (VCS - VD) - vdsat_A
        pair INR: (VCS - VOUT1) - vdsat_B
    corners: default HEADROOM_CORNERS; clamp_rise: {corner: {mode: V}}, default CLAMP_RISE.
    """
    corners = HEADROOM_CORNERS if corners is None else tuple(corners)
    clamp_rise = CLAMP_RISE if clamp_rise is None else clamp_rise
    if not corners:
        raise SizingError("headroom: no corner to judge")
    s = sizing or design_sizing()
    tb = corner_tables(tables, corners)
    pm0, nm0 = tb[CORNER]["pmos"], tb[CORNER]["nmos"]
    try:
        w_t = s.tail.id_a / pm0.at(s.tail.l_um, s.tail.gm_id).id_w
        w_p = s.pair.id_a / pm0.at(s.pair.l_um, s.pair.gm_id).id_w
        w_l = s.load.id_a / nm0.at(s.load.l_um, s.load.gm_id).id_w
    except ValueError as e:
        raise SizingError(f"headroom: {e}") from None
    out = []
    for corner in corners:
        pm, nm = tb[corner]["pmos"], tb[corner]["nmos"]
        for mode, k in modes:
            rise = clamp_rise.get(corner, {}).get(mode)
            if rise is None:
                raise SizingError(f"headroom: no clamp rise for {corner} {mode}")
            for case, vint in cases:
                try:
                    out.append(_case(s, pm, nm, w_t, w_p, w_l, k, rise, vdda, vref, vint,
                                     (corner, mode, case)))
                except SizingError as e:
                    raise SizingError(f"headroom at {corner} {mode} {case}: {e}") from None
    return out


def _case(s, pm, nm, w_t, w_p, w_l, k, rise, vdda, vref, vint, name):
    i_tail = k * s.tail.id_a * s.tail.count
    vdsat_t = point_at(pm, s.tail.l_um, k * s.tail.id_a / w_t).vdsat
    vcs = common_source(pm, s.pair.l_um, w_p, s.pair.count, vint, vref, i_tail)
    i_a = w_p * pm.ids_at(s.pair.l_um, vcs - vint)
    i_b = w_p * pm.ids_at(s.pair.l_um, vcs - vref)
    clamp = i_b > i_a * (1 + 1e-9)
    i_load = (i_a + i_b) * s.pair.count / 2 if clamp else i_a * s.pair.count
    v_d = point_at(nm, s.load.l_um, i_load / s.load.count / w_l).vgs
    v_out1 = v_d + (rise if clamp else 0.0)
    va = point_at(pm, s.pair.l_um, i_a / w_p).vdsat
    vb = point_at(pm, s.pair.l_um, i_b / w_p).vdsat
    m = (Margin("tail XMT", vdda - vcs, vdsat_t, vdda - vcs - vdsat_t),
         Margin("pair XMPA (INT, D)", vcs - v_d, va, vcs - v_d - va),
         Margin("pair XMPB (INR, OUT1)", vcs - v_out1, vb, vcs - v_out1 - vb))
    return Case(*name, vint, vcs, i_a, i_b, v_d, v_out1, m)


def short_of(cases, min_margin=MIN_MARGIN):
    return [(c, m) for c in cases for m in c.margins if m.margin < min_margin]


def least(cases):
    """{corner: (case, margin)}: the least margin at each corner, in the order met."""
    out = {}
    for c in cases:
        for m in c.margins:
            if c.corner not in out or m.margin < out[c.corner][1].margin:
                out[c.corner] = (c, m)
    return out


def check_headroom(sizing=None, tables=gmid.DEFAULT_ROOT, min_margin=MIN_MARGIN, **kw):
    """headroom(); raises SizingError naming each device, corner, mode, case and margin under min_margin."""
    cases = headroom(sizing, tables, **kw)
    bad = short_of(cases, min_margin)
    if bad:
        raise SizingError(shortfall(bad, min_margin))
    return cases


def where(c, m):
    return f"{m.device}, {c.corner} {c.mode} {c.case} (INT {c.vint:g} V)"


def shortfall(bad, min_margin=MIN_MARGIN):
    return f"headroom under {min_margin * 1e3:g} mV:\n  " + "\n  ".join(
        f"{where(c, m)}: margin {m.margin * 1e3:.1f} mV (|VDS| {m.vds:.3f} V, vdsat {m.vdsat:.3f} V)"
        for c, m in bad)


# ---------------------------------------------------------------- report

def short_names(devices):
    """XMT1 ... XMT8 as XMT1..8 when three or more run on."""
    out, i = [], 0
    parts = [re.match(r"^(.*?)(\d+)$", d) for d in devices]
    while i < len(devices):
        j = i
        while (j + 1 < len(devices) and parts[i] and parts[j + 1] and parts[j + 1].group(1) == parts[i].group(1)
               and int(parts[j + 1].group(2)) == int(parts[j].group(2)) + 1):
            j += 1
        out.append(f"{devices[i]}..{parts[j].group(2)}" if j - i >= 2 else " ".join(devices[i:j + 1]))
        i = j + 1
    return " ".join(out)


def _table(head, rows):
    width = [max(len(str(x)) for x in col) for col in zip(head, *rows)]
    fmt = lambda r: "  ".join(str(x).ljust(w) for x, w in zip(r, width)).rstrip()
    return "\n".join([fmt(head), fmt(["-" * w for w in width])] + [fmt(r) for r in rows])


def report_sizing(sized):
    head = ("block", "devices", "role", "type", "gm/ID", "L um", "ID uA", "W table", "W netlist", "ng",
            "VGS", "vdsat")
    rows = [(s.row.block, short_names(s.row.devices), s.row.role, s.row.dev, f"{s.row.gm_id:g}",
             f"{s.row.l_um:g}", f"{s.row.id_a * 1e6:g}", f"{s.w_table:.3f}", f"{s.row.w_um:g}", s.row.ng,
             f"{s.point.vgs:.3f}", f"{s.point.vdsat:.3f}") for s in sized if s.row.biased]
    other = [(s.row.block, short_names(s.row.devices), s.row.role, s.row.dev, f"{s.row.w_um:g}",
              f"{s.row.l_um:g}", s.row.ng, s.row.sized_by) for s in sized if not s.row.biased]
    return (f"sizing at {CORNER}, fast-mode currents (low power 1/8), VGS and vdsat from the table\n"
            + _table(head, rows) + "\n\nsized by other rules\n"
            + _table(("block", "devices", "role", "type", "W um", "L um", "ng", "sized by"), other))


def report_headroom(cases, tables=None, min_margin=MIN_MARGIN, clamp_rise=None):
    """One table a corner, then the least margin at each; tables ({corner: {device: Table}}) names the files."""
    clamp_rise = CLAMP_RISE if clamp_rise is None else clamp_rise
    if not cases:
        raise SizingError("headroom: no case to report")
    head = ("mode", "case", "INT V", "VCS V", "IA uA", "IB uA", "VD V", "VOUT1 V") + tuple(
        f"{m.device} mV" for m in cases[0].margins)
    out = []
    for corner in dict.fromkeys(c.corner for c in cases):
        lib, temp = gmid.CORNERS[corner]
        rise = clamp_rise.get(corner, {})
        rows = [(c.mode, c.case, f"{c.vint:g}", f"{c.vcs:.3f}", f"{c.i_int * 1e6:.1f}", f"{c.i_inr * 1e6:.1f}",
                 f"{c.v_d:.3f}", f"{c.v_out1:.3f}") + tuple(f"{m.margin * 1e3:.0f}" for m in c.margins)
                for c in cases if c.corner == corner]
        files = ""
        if tables is not None:
            files = "; tables " + ", ".join(str(tables[corner][d].path) for d in gmid.DEVICES)
        out.append(f"headroom at {corner} ({lib}, {temp:g} C), VDDA {VDDA:g} V, INR {VREF:g} V, W from the "
                   f"{CORNER} table, rule: margin >= {min_margin * 1e3:g} mV; clamp rise "
                   f"{', '.join(f'{k} {v:g} V' for k, v in rise.items())}{files}\n" + _table(head, rows))
    out.append("least margin: " + "; ".join(
        f"{corner} {m.margin * 1e3:.1f} mV ({m.device}, {c.mode} {c.case})" for corner, (c, m) in least(cases).items()))
    return "\n\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m droop.size",
                                 description="Print the sizing table and check it against the netlists and headroom.")
    ap.add_argument("--tables", default=gmid.DEFAULT_ROOT)
    ap.add_argument("--root", default=".", help="repository: cells/ under it")
    a = ap.parse_args(argv)
    fails = []
    try:
        tables = tables_at(a.tables)
        print(report_sizing(size_rows(tables)))
    except SizingError as e:
        print(f"size: {e}", file=sys.stderr)
        return 1
    try:
        sized = check_netlists(a.root, tables)
        n = sum(len(s.row.devices) for s in sized)
        print(f"\nnetlists: {n} kit MOS in {', '.join(ANALOG_CELLS)} agree with the table")
    except SizingError as e:
        fails.append(str(e))
    print()
    try:
        tb = corner_tables(a.tables, HEADROOM_CORNERS)
        cases = headroom(tables=tb, corners=HEADROOM_CORNERS, clamp_rise=CLAMP_RISE)
        print(report_headroom(cases, tb))
        bad = short_of(cases)
        if bad:
            fails.append(shortfall(bad))
    except SizingError as e:
        fails.append(str(e))
    for f in fails:
        print(f"\nsize: FAIL {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
