"""Offset, delay against overdrive and input noise of the droop detector, from block runs.

The block runs (characterise) simulate the string and mux, bias and preamp, the drawn core from its
extraction and the buffer at one corner; the equations below (offset, delay, noise) then need no
simulator. As the model bench, `python3 -m droop.model` does both at the corner that signoff sets,
runs the transistor delay at 50 mV as well and prints delay_error_pct.
"""
import bisect
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.35
TAPS = range(16)
STRING_TAPS = range(19)  # the string and mux also carry T16 to T18, the hysteresis taps
MODES = (0, 1)
IDLE_MV = 100.0  # delay steps start 100 mV beyond the trip point
STEP_MV = 150.0  # string block run: trip + 100 mV to trip - 50 mV, 100 ps edge
DRIVE_AT_NS = 2.0  # first guess of the moment OUT1 reaches the trip, where the tap's drive is read
ITERATIONS = 200
BUFFER_SLOPES = (0.1, 0.3, 1.0, 3.0, 10.0)  # V/ns at the buffer's input


class ModelError(Exception):
    pass


def trip_v(tap):
    return 0.80 + 0.02 * tap


def nominal_ratio(tap):
    return VREF / trip_v(tap)


# INTERPOLATION
def interp(x, xs, ys):
    """Linear interpolation in a rising table; outside it the end values hold."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    i = bisect.bisect_right(xs, x)
    f = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[i - 1] + f * (ys[i] - ys[i - 1])


def crossing(xs, ys, level):
    """First x where ys crosses level, by linear interpolation."""
    for i in range(1, len(xs)):
        a, b = ys[i - 1] - level, ys[i] - level
        if a == 0:
            return xs[i - 1]
        if a * b < 0:
            return xs[i - 1] + (xs[i] - xs[i - 1]) * a / (a - b)
    raise ModelError(f"no crossing of {level:g}")


# OFFSET
def offset(p, tap=15):
    """Input-referred offset of the detector, rail-referred at a tap: systematic trip error and sigma, mV.

    Per side, sigma(Vth) = A_vt / sqrt(sum of W*L) and sigma(beta)/beta = A_beta / sqrt(sum of W*L), from
    the kit's mismatch coefficients. The load's current error reaches the input through gm_load/gm1, a
    beta error through I/gm1; stage 2's NMOS through the stage-1 gain; the string through its ratio."""
    mm, op = p["mismatch"], p["op"][str(1)]
    area = p["areas"]
    pair_vt = mm["pmos_vt"] ** 2 * (1 / area["pair_t"] + 1 / area["pair_r"])
    pair_beta = (mm["pmos_beta"] / op["gm_id1"]) ** 2 * (1 / area["pair_t"] + 1 / area["pair_r"])
    load_vt = (op["gm_load"] / op["gm1"]) ** 2 * mm["nmos_vt"] ** 2 * (1 / area["load_d"] + 1 / area["load_o"])
    load_beta = (mm["nmos_beta"] / op["gm_id1"]) ** 2 * (1 / area["load_d"] + 1 / area["load_o"])
    stage2 = (mm["nmos_vt"] / op["a1"]) ** 2 * (1 / area["stage2"] + 1 / area["load_d"])
    ratio = p["string"]["ratio"][tap]
    string = (p["string"]["ratio_sigma"][tap] * trip_v(tap)) ** 2
    pair_mv = 1e3 * math.sqrt(pair_vt + pair_beta)
    sigma_in = math.sqrt(pair_vt + pair_beta + load_vt + load_beta + stage2 + string)
    # systematic: the amplifier's own trip (balance, extracted core) and the string's ratio error
    trip_in = p["stage"][str(1)]["vbal"] - VREF
    string_err = ratio * trip_v(tap) - VREF
    mean_rail = (trip_in - string_err) / ratio
    sigma_rail = sigma_in / ratio
    return {"mean_mv": 1e3 * mean_rail, "sigma_mv": 1e3 * sigma_rail,
            "offset_mv": 1e3 * (abs(mean_rail) + 3 * sigma_rail),
            "pair_sigma_mv": pair_mv, "input_sigma_mv": 1e3 * sigma_in}


# DELAY
def pair_current(gm1, vod, itail):
    """Differential current of the pair: gm1*vod, limited to the tail current."""
    i = gm1 * vod
    return i / math.sqrt(1 + (i / itail) ** 2)


def tap_drive(s_t, s_y, start, final, t_end):
    """Input-stage drive after a rail step, seen from t_end: the drive reached there (vod) and the delay
    until an ideal step of that size would have delivered the same area (t_mux), so that the stage's
    charge to t_end is the same. start and final are the input levels before and after, relative to
    the trip; only the part past the trip drives stage 1, since OUT1 rests against its clamp before."""
    sign = 1 if final > 0 else -1

    def v(t):
        return max(0.0, sign * (start + (final - start) * interp(t, s_t, s_y)))

    vod = v(t_end)
    if vod <= 0:
        return None, 0.0
    area, t_prev, v_prev = 0.0, s_t[0], v(s_t[0])
    for t in s_t[1:] + [math.inf]:
        t = min(t, t_end)  # the last piece ends at t_end, past the table the end value holds
        area += 0.5 * (v(t) + v_prev) * (t - t_prev)
        t_prev, v_prev = t, v(t)
        if t >= t_end:
            break
    return t_end - area / vod, vod


def stage2_time(c2, gm2, i2, slope1, dv2, limited):
    """Time for OUT2 to move dv2 once OUT1 passes the trip at slope1: stage 2's current departs from
    its load by gm2*slope1*t, up to the whole load current i2 where XMN2 turns off (limited)."""
    k = gm2 * slope1
    charge = c2 * dv2
    t_c = i2 / k
    if not limited or charge <= 0.5 * k * t_c ** 2:
        t = math.sqrt(2 * charge / k)
        return t, k * t
    return t_c + (charge - 0.5 * k * t_c ** 2) / i2, i2


def delay(p, fast=1, tap=15, overdrive_mv=50.0, edge="both"):
    """Delay from the rail step's midpoint to FLAG at vdd/2, seconds: t_mux + t_1 + t_mirror + t_2 + t_buf.

    edge 'fall' is the falling rail (FLAG rises), 'rise' the rising rail; 'both' is the slower."""
    if edge == "both":
        return max(delay(p, fast, tap, overdrive_mv, "fall"), delay(p, fast, tap, overdrive_mv, "rise"))
    return terms(p, fast, tap, overdrive_mv, edge)["total"]


def terms(p, fast, tap, overdrive_mv, edge):
    st, op, sp = p["stage"][str(fast)], p["op"][str(fast)], p["string"]
    ratio = sp["ratio"][tap]
    sign = -1 if edge == "fall" else 1  # input relative to the trip after the step
    trip_in = st["vbal"] - VREF  # the amplifier's trip, input-referred
    trip_rail = (VREF + trip_in) / ratio  # rail level of the true trip at this tap
    rail0 = trip_v(tap) - sign * IDLE_MV * 1e-3
    rail1 = trip_v(tap) + sign * overdrive_mv * 1e-3
    start, final = ratio * (rail0 - trip_rail), ratio * (rail1 - trip_rail)
    if sign * final <= 0:
        raise ModelError(f"overdrive {overdrive_mv} mV does not cross the trip point at tap {tap}")

    # stage 1: OUT1 from its idle level to the trip through C1 and its own conductance
    v1_idle = interp(st["vbal"] + start, st["vin"], st["out1"])
    dv1 = abs(st["v1_bal"] - v1_idle)
    kick = op["kick"] * dv1 / 2  # VREF follows OUT1 through the INR devices; half of it on average
    c_ron = op["cgd_t"] * op["gm1"] * sp["r_on"][tap] * op["d_swing"]
    c1 = op["c1_" + edge] + c_ron
    g1 = op["gm1"] / op["a1"]

    def stage1(vod):
        i1 = pair_current(op["gm1"], max(vod - kick, 1e-6), op["itail"])
        return (c1 / g1) * math.log(1 + g1 * dv1 / i1), i1

    # mux and tap: the string and mux's step response under the pair's gate load, seen from the moment
    # OUT1 reaches the trip (t_mux + t_1), found by iteration: a slow tap still rises while stage 1 slews
    t_end = DRIVE_AT_NS * 1e-9
    for _ in range(ITERATIONS):
        t_mux, vod = tap_drive(sp["t"], sp["s"][tap], start, final, t_end)
        if t_mux is None:  # not past the trip yet
            t_end *= 1.5
            continue
        t_1, i1 = stage1(vod)
        if abs(t_mux + t_1 - t_end) < 1e-13:
            break
        t_end = 0.5 * (t_end + t_mux + t_1)
    else:
        raise ModelError(f"stage 1's time did not settle at tap {tap}, {overdrive_mv} mV, {edge}")
    t_mirror = op["tau_d"] / 2

    # stage 2: OUT2 from its idle level to the buffer's threshold
    v2_idle = interp(st["vbal"] + start, st["vin"], st["out2"])
    dv2 = abs(v2_idle - st["vm"])
    t_2, i2 = stage2_time(op["c2"], op["gm2"], op["i2"], i1 / c1, dv2, limited=(edge == "fall"))

    # buffer: its delay at OUT2's slope at the threshold
    slope2 = i2 / op["c2"] * 1e-9
    table = p["buffer"]["rise" if edge == "fall" else "fall"]
    logs = [math.log(s) for s in BUFFER_SLOPES]
    t_buf = interp(math.log(slope2), logs, table)
    total = t_mux + t_1 + t_mirror + t_2 + t_buf
    return {"t_mux": t_mux, "t_1": t_1, "t_mirror": t_mirror, "t_2": t_2, "t_buf": t_buf, "total": total,
            "vod": vod, "kick": kick, "dv1": dv1, "c1": c1, "i1": i1, "dv2": dv2}


# NOISE
def noise(p, fast=1, tap=15):
    """Rail-referred rms noise, 1 kHz to 1 GHz: the preamp's input noise density (.noise of the core),
    raised by the pole that the selected switch's on-resistance makes with the pair's gate (the tap
    reaches the gate through it, so input-referred noise grows as |1 + j*2*pi*f*R_on*Cgg|), and the
    tap's own noise (.noise of string and mux), uncorrelated, divided by the tap ratio. An estimate
    from .noise: ngspice's devices are silent in transient."""
    st = p["stage"][str(fast)]
    tau = 2 * math.pi * p["string"]["r_on"][tap] * p["op"][str(fast)]["cgg_t"]
    f, density = st["noise_f"], st["noise_density"]
    power = [d * d * (1 + (x * tau) ** 2) for x, d in zip(f, density)]
    pre = math.sqrt(sum((f[i + 1] - f[i]) * (power[i] + power[i + 1]) / 2 for i in range(len(f) - 1)))
    tapn = p["string"]["vn_tap"][tap]
    return math.hypot(pre, tapn) / p["string"]["ratio"][tap]


# KIT AND NETLIST FACTS
def kit_mismatch(path):
    """sigma(Vth)*sqrt(WL) in V*um and sigma(beta)/beta*sqrt(WL) in um, from the kit's mismatch file."""
    found = dict(re.findall(r"(?m)^\.param\s+(\S+)\s*=\s*(\S+)", Path(path).read_text()))
    try:
        return {"nmos_vt": float(found["sg13g2_lv_nmos_delvto_mm"]), "pmos_vt": float(found["sg13g2_lv_pmos_delvto_mm"]),
                "nmos_beta": float(found["sg13g2_lv_nmos_factuo_mm"]), "pmos_beta": float(found["sg13g2_lv_pmos_factuo_mm"])}
    except (KeyError, ValueError) as err:
        raise ModelError(f"{path}: no mismatch coefficient {err}")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ModelError(f"not a number: {text}")
    return float(m[1]) * scale.get(m[2], 1.0)


def subckt(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not m:
        raise ModelError(f"no subcircuit {name} in the netlist")
    lines = m[1].split("\n")
    return lines[0].split(), [line.split() for line in lines[1:] if line.strip() and line[0] not in "*."]


def preamp_areas(text):
    """Gate areas (um2) of each side of the pair and load, and stage 2's NMOS, found by connection:
    PMOS gated by INT and INR; NMOS gated by the INT side's drain."""
    ports, lines = subckt(text, "preamp")
    mos = []
    for f in lines:
        if len(f) >= 6 and f[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
            mos.append((f[5], f[1], f[2], f[3], number(kv["w"]) * number(kv["l"]) * 1e12))
    int_net, inr_net = ports[2], ports[3]

    def total(kind, gate, drain=None):
        return sum(a for k, d, g, s, a in mos if k == kind and g == gate and (drain is None or d == drain) and d != s)

    drains_t = {d for k, d, g, s, a in mos if k == "sg13_lv_pmos" and g == int_net}
    drains_r = {d for k, d, g, s, a in mos if k == "sg13_lv_pmos" and g == inr_net}
    if len(drains_t) != 1 or len(drains_r) != 1:
        raise ModelError("preamp: the pair's drains are not one net a side")
    diode, out1 = drains_t.pop(), drains_r.pop()
    areas = {"pair_t": total("sg13_lv_pmos", int_net), "pair_r": total("sg13_lv_pmos", inr_net),
             "load_d": total("sg13_lv_nmos", diode, diode), "load_o": total("sg13_lv_nmos", diode, out1),
             "stage2": total("sg13_lv_nmos", out1)}
    if min(areas.values()) <= 0:
        raise ModelError(f"preamp: a device group was not found: {areas}")
    return areas


def string_sigma(text, sigma_unit):
    """Ratio sigma of each tap for independent unit errors sigma_unit (relative), by nodal analysis of
    the string's resistors (all one unit) and the adjoint sensitivities."""
    ports, lines = subckt(text, "tap_string")
    top, bottom, taps = ports[0], ports[1], ports[2:]
    res = [(f[1], f[2]) for f in lines if len(f) >= 5 and f[4] == "rppd" and f[1] != f[2]]
    nodes = sorted({n for r in res for n in r} - {top, bottom})
    index = {n: i for i, n in enumerate(nodes)}
    n = len(nodes)
    g = [[0.0] * n for _ in range(n)]
    b = [0.0] * n
    for a, c in res:
        for x, y in ((a, c), (c, a)):
            if x in index:
                g[index[x]][index[x]] += 1.0
                if y in index:
                    g[index[x]][index[y]] -= 1.0
                elif y == top:
                    b[index[x]] += 1.0
    lu, piv = lu_factor(g)
    v = lu_solve(lu, piv, b)
    volt = dict(zip(nodes, v), **{top: 1.0, bottom: 0.0})
    out = []
    for t in taps:
        e = [0.0] * n
        e[index[t]] = 1.0
        z = dict(zip(nodes, lu_solve(lu, piv, e)), **{top: 0.0, bottom: 0.0})
        sens = [(volt[a] - volt[c]) * (z[a] - z[c]) for a, c in res]  # dV_t/dg_i times g_i (g_i = 1)
        out.append(sigma_unit * math.sqrt(sum(s * s for s in sens)))
    return out, [volt[t] for t in taps]


def lu_factor(a):
    n = len(a)
    a = [row[:] for row in a]
    piv = list(range(n))
    for k in range(n):
        p = max(range(k, n), key=lambda i: abs(a[i][k]))
        if a[p][k] == 0:
            raise ModelError("the string's node matrix is singular")
        a[k], a[p] = a[p], a[k]
        piv[k], piv[p] = piv[p], piv[k]
        for i in range(k + 1, n):
            if a[i][k]:
                f = a[i][k] / a[k][k]
                a[i][k] = f
                row_i, row_k = a[i], a[k]
                for j in range(k + 1, n):
                    row_i[j] -= f * row_k[j]
    return a, piv


def lu_solve(lu, piv, b):
    n = len(lu)
    y = [b[piv[i]] for i in range(n)]
    for i in range(n):
        y[i] -= sum(lu[i][j] * y[j] for j in range(i))
    for i in reversed(range(n)):
        y[i] = (y[i] - sum(lu[i][j] * y[j] for j in range(i + 1, n))) / lu[i][i]
    return y


def rppd_unit_sigma(mismatch_lib, text):
    """Relative sigma of one string unit: sheet resistance over sqrt(W*L), width and length absolute."""
    body = Path(mismatch_lib).read_text()
    got = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        m = re.search(rf"res_rppd.*?\+{key}\s*=\s*([-0-9.eE]+)", body, re.S)
        if not m:
            raise ModelError(f"{mismatch_lib}: no {key} of rppd")
        got[key] = float(m[1])
    _, lines = subckt(text, "tap_string")
    unit = next((f for f in lines if len(f) >= 5 and f[4] == "rppd"), None)
    if unit is None:
        raise ModelError("tap_string has no rppd unit")
    kv = dict(x.split("=", 1) for x in unit[5:] if "=" in x)
    w, l = number(kv["w"]) * 1e6, number(kv["l"]) * 1e6
    return math.sqrt((got["smm_rsh"] / 100 / math.sqrt(w * l)) ** 2 + (got["smm_w"] / w) ** 2 + (got["smm_l"] / l) ** 2)


# BLOCK RUNS
SUPPLY = """VDD VDDA 0 {{vdd}}
VF FAST 0 {{vdd*fast}}
VFB FASTB 0 {{vdd*(1-fast)}}
"""

# the decks with .noise go back to Sparse: ngspice 45 runs no .noise with KLU, the configuration's solver
SPARSE = ".option sparse\n"

# the drawn core from its extraction with its own bias, VREF as the macro feeds it; a schematic
# preamp and buffer beside it on their own bias give the devices' operating points
STAGE = """* stage {fast}
.include "{header}"
.include "{netlist}"
""" + SPARSE + """.param fast={fast}
""" + SUPPLY + """IB VDDA IBIAS 5u
VINT INT 0 dc {vin} ac 1
VREFS REFS 0 {vref}
RREF REFS VREFP 2k
{cref}
XB VDDA 0 IBIAS FAST FASTB VBP VBP2 bias
XC VDDA 0 INT INR VBP VBP2 FLAG core
IY 0 xc.xpre_out1 dc 0 ac 0
CL FLAG 0 50f
IBS VDDA IBIASS 5u
XBS VDDA 0 IBIASS FAST FASTB VBPS VBP2S bias
XP VDDA 0 INT INR VBPS VBP2S OUT2S OUT2S preamp
XF VDDA 0 OUT2S FLAGS buffer
CLS FLAGS 0 50f
.control
{control}
.endc
.end
"""

STAGE_DC = """dc VINT {lo} {hi} 0.25m
wrdata {out} v(xc.xpre_out1) v(xc.out2) v(flag) v(xc.xpre_d)"""

DEVICE = "@n.xp.{name}.nsg13_lv_{kind}[{param}]"
OP_PARAMS = {  # name in the model: (devices, kind, parameter)
    "gm1": (("xmpb1", "xmpb2"), "pmos", "gm"),
    "id1": (("xmpb1", "xmpb2"), "pmos", "ids"),
    "gm_load": (("xmla1", "xmla2"), "nmos", "gm"),
    "cgd_t_int": (("xmpa1", "xmpa2"), "pmos", "cgd"),
    "cgd_t_ov": (("xmpa1", "xmpa2"), "pmos", "cgdol"),
    "cgg_t": (("xmpa1", "xmpa2"), "pmos", "cgg"),
    "cgg_load": (("xmla1", "xmla2", "xmlb1", "xmlb2"), "nmos", "cgg"),
    "cj_t": (("xmpa1", "xmpa2"), "pmos", "cjd"),
    "gm2": (("xmn2",), "nmos", "gm"),
    "i2": (("xmp2a", "xmp2b"), "pmos", "ids"),
    "itail": (tuple(f"xmt{k}" for k in range(1, 9)), "pmos", "ids"),
}

STAGE_AC = """op
{lets}
print {names}
ac dec 40 1e4 1e11
let a1 = mag(v(xc.xpre_out1)/v(int))
let a2 = mag(v(xc.out2)/v(xc.xpre_out1))
let ak = mag(v(inr)/v(xc.xpre_out1))
wrdata {out_ac} a1 a2 ak
noise v(xc.out2) VINT dec 100 1e3 1e9
setplot noise1
wrdata {out_noise} inoise_spectrum
setplot noise2
print inoise_total
alter VINT ac = 0
alter IY ac = 1
{admittance}"""

# OUT1's capacitance while stage 2 does not yet follow: Im(Y)/w of OUT1 at 1 GHz, where stage 2's
# Miller gain and the clamp's loop have fallen, at the trip and at each edge's idle input
ADMITTANCE = """alter VINT dc = {vin}
ac lin 1 1e9 1e9
let {name} = imag(1/v(xc.xpre_out1))/(2*pi*1e9)
print {name}"""
IDLE_IN = 0.035  # V from the trip at the input: the idle levels of the delay steps at TAP 15 (+-32 mV)

# the 16 taps of string and mux side by side, each with its own rail stepping 150 mV down
STRING = """* string and mux
.include "{header}"
.include "{netlist}"
* steps by truncation error at trtol 1 up to 0.1 ns: 121 points at tt against 914 at the 10 ps
* print step, within 0.6 % of the step everywhere
.option trtol=1
VDD VDDA 0 {vdd}
{body}
.control
op
{lets}
print {names}
tran 10p {stop}n 0 0.1n
wrdata {out_tran} {vtaps}
.endc
.end
"""

# one tap's string and mux alone for its .noise: the copies share only ideal sources, so each
# tap's noise is its own copy's, and a .noise of the 16 copies together took half the run's time
STRING_NOISE = """* string and mux noise, tap {k}
.include "{header}"
.include "{netlist}"
""" + SPARSE + """VDD VDDA 0 {vdd}
{body}
.control
noise v(vtap{k}) VS{k} dec 10 1e3 1e9
setplot noise2
let vn{k} = onoise_total
print vn{k}
.endc
.end
"""

# the buffer into 50 fF, input ramps both ways at each slope
BUFFER = """* buffer
.include "{header}"
.include "{netlist}"
VDD VDDA 0 {vdd}
{body}
.control
tran 2p {stop}n
{meas}
.endc
.end
"""


def ngspice(deck, folder, name):
    """Run one deck in folder; its printed 'name = value' lines. Any error fails the model."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise ModelError("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice timed out")
    log = run.stdout + run.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|interrupted due to error|"
        r"no such vector|Unable to open|cannot open", line)]
    if run.returncode != 0 or bad:
        raise ModelError(f"{name}: ngspice failed (exit {run.returncode}): {'; '.join(bad[:3])}")
    return dict((k, float(v)) for k, v in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s+targ=.*)?\s*$", log))


def read_table(path, columns):
    """wrdata output: an x column before each vector; returns x and each vector."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise ModelError(f"{path.name}: unreadable line {line[:60]!r}")
        if len(values) != 2 * columns:
            raise ModelError(f"{path.name}: {len(values)} values in a line, {2 * columns} expected")
        rows.append(values)
    if len(rows) < 3:
        raise ModelError(f"{path.name}: {len(rows)} lines")
    return [r[0] for r in rows], [[r[2 * k + 1] for r in rows] for k in range(columns)]


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return [values[n] for n in names]


def vref_network(top):
    """Channel A's VREF filter as droop_detector.sp places it, between the VREF pin and the node
    the core's INR takes, as a line of the stage deck (pin side VREFP, core side INR)."""
    _, lines = subckt(top, "droop_detector")
    filters = [f[2] for f in lines if len(f) == 5 and f[1] == "VREF" and f[3] == "VSS" and f[4] == "vref_filter"]
    cores = [f[4] for f in lines if len(f) == 9 and f[-1] == "core" and f[3] == "VTAP"]
    if len(filters) != 1 or cores != filters:
        raise ModelError("droop_detector.sp: no single vref_filter from VREF to channel A's core")
    return "XVF VREFP INR 0 vref_filter"


def speedup_plate(top):
    """Channel A's speed-up plate from VSENSE to VTAP as droop_detector.sp places it: the device
    and its parameters ('cap_cmim w=... l=...'), or '' where there is none."""
    _, lines = subckt(top, "droop_detector")
    plates = [f for f in lines if len(f) >= 4 and f[0].upper().startswith("X") and f[1] == "VTAP" and f[2] == "VSENSE"]
    if len(plates) > 1:
        raise ModelError("droop_detector.sp: more than one plate from VTAP to VSENSE")
    return " ".join(plates[0][3:]) if plates else ""


def stage_runs(env, folder, fast, cref):
    vdd = env["vdd"]
    common = dict(header=env["header"], netlist=env["netlist"], fast=fast, vref=VREF, cref=cref)
    dc_out = f"stage_dc_{fast}.txt"
    ngspice(STAGE.format(vin=VREF, control=STAGE_DC.format(lo=VREF - 0.09, hi=VREF + 0.09, out=dc_out), **common),
            folder, f"stage_dc_{fast}")
    vin, (out1, out2, flag, d) = read_table(Path(folder) / dc_out, 4)
    vbal = crossing(vin, flag, vdd / 2)
    st = {"vbal": vbal, "v1_bal": interp(vbal, vin, out1), "vm": interp(vbal, vin, out2)}
    keep = range(0, len(vin), 4)
    st.update(vin=[vin[i] for i in keep], out1=[out1[i] for i in keep], out2=[out2[i] for i in keep])

    lets, names = [], []
    for key, (devices, kind, param) in OP_PARAMS.items():
        lets.append(f"let {key} = " + " + ".join(DEVICE.format(name=n, kind=kind, param=param) for n in devices))
        names.append(key)
    ac_out, noise_out = f"stage_ac_{fast}.txt", f"stage_noise_{fast}.txt"
    admittance = "\n".join(ADMITTANCE.format(vin=vbal + dv, name=name) for name, dv in
                           (("c1_lo", -IDLE_IN), ("c1_bal", 0.0), ("c1_hi", IDLE_IN)))
    control = STAGE_AC.format(lets="\n".join(lets), names=" ".join(names), out_ac=ac_out, out_noise=noise_out,
                              admittance=admittance)
    values = ngspice(STAGE.format(vin=vbal, control=control, **common), folder, f"stage_ac_{fast}")
    op = dict(zip(names, need(values, *names)))
    c1_lo, c1_bal, c1_hi = need(values, "c1_lo", "c1_bal", "c1_hi")
    # the rising rail starts below the trip (lo), the falling rail above it (hi)
    op["c1_rise"], op["c1_fall"] = (c1_lo + c1_bal) / 2, (c1_hi + c1_bal) / 2
    for key in ("gm1", "id1", "gm_load", "gm2", "i2", "itail"):
        op[key] = abs(op[key])
    freq, (a1, a2, ak) = read_table(Path(folder) / ac_out, 3)
    op["a1"] = a1[0]
    op["c2"] = op["gm2"] / (2 * math.pi * crossing(freq, a2, 1.0))
    op["kick"] = interp(1e8, freq, ak)
    op["cgd_t"] = abs(op.pop("cgd_t_int")) + abs(op.pop("cgd_t_ov"))
    # the mirror pole: the diode node's gates and drains over the diode's gm
    op["tau_d"] = (abs(op["cgg_load"]) + abs(op["cj_t"]) + op["cgd_t"]) / op["gm_load"]
    op["gm_id1"] = op["gm1"] / op["id1"]
    # the diode node's swing per OUT1 swing between the idle levels (DC transfer)
    lo, hi = vbal - 0.03, vbal + 0.03
    op["d_swing"] = abs(interp(hi, vin, d) - interp(lo, vin, d)) / max(abs(interp(hi, vin, out1) - interp(lo, vin, out1)), 1e-6)
    f_n, (spectrum,) = read_table(Path(folder) / noise_out, 1)
    st["noise_f"], st["noise_density"] = f_n, spectrum
    return st, op


def string_run(env, folder, cin, plate=""):
    vdd = env["vdd"]
    copy = {}
    for k in TAPS:
        vt = trip_v(k)
        sel = " ".join("VDDA" if j == k else "0" for j in STRING_TAPS)
        t = " ".join(f"T{j}_{k}" for j in STRING_TAPS)
        copy[k] = [f"VS{k} S{k} 0 dc {vt + 0.1} ac 1 PWL(0 {vt + 0.1} 1n {vt + 0.1} 1.1n {vt - 0.05})",
                   f"XS{k} S{k} 0 {t} tap_string",
                   f"XM{k} {t} {sel} VTAP{k} VDDA 0 tap_mux",
                   f"CIN{k} VTAP{k} 0 {cin}"] + ([f"XPE{k} VTAP{k} S{k} {plate}"] if plate else [])
    body = [line for k in TAPS for line in copy[k]]
    lets, names = [], []
    for k in TAPS:
        lets.append(f"let ratio{k} = v(vtap{k})/v(s{k})")
        lets.append(f"let gon{k} = @n.xm{k}.xmn{k}.nsg13_lv_nmos[gds] + @n.xm{k}.xmp{k}.nsg13_lv_pmos[gds]")
        names += [f"ratio{k}", f"gon{k}"]
    out_tran = "string_tran.txt"
    deck = STRING.format(header=env["header"], netlist=env["netlist"], vdd=vdd, body="\n".join(body),
                         lets="\n".join(lets), names=" ".join(names), stop=1 + 8,
                         out_tran=out_tran, vtaps=" ".join(f"v(vtap{k})" for k in TAPS))
    values = ngspice(deck, folder, "string")
    for k in TAPS:
        # the .noise adds a spectrum plot and an integrated one: noise1 and noise2
        deck = STRING_NOISE.format(header=env["header"], netlist=env["netlist"], vdd=vdd, k=k,
                                   body="\n".join(copy[k]))
        values.update(ngspice(deck, folder, f"string_noise_{k}"))
    t, vt = read_table(Path(folder) / out_tran, 16)
    start = bisect.bisect_left(t, 1.05e-9)  # the rail step's midpoint
    sp = {"ratio": [], "r_on": [], "vn_tap": [], "s": []}
    for k in TAPS:
        ratio, gon, vn = need(values, f"ratio{k}", f"gon{k}", f"vn{k}")
        v0, v1 = vt[k][0], ratio * (trip_v(k) - 0.05)
        sp["ratio"].append(ratio)
        sp["r_on"].append(1 / gon)
        sp["vn_tap"].append(vn)
        sp["s"].append([(v - v0) / (v1 - v0) for v in vt[k][start:]])
    sp["t"] = [x - 1.05e-9 for x in t[start:]]
    return sp


def buffer_delays(env, folder, vm, v2_low):
    vdd = env["vdd"]
    body, meas = [], []
    for n, slope in enumerate(BUFFER_SLOPES):
        ramp = (vdd - v2_low) / slope  # ns
        body += [f"VR{n} IR{n} 0 PWL(0 {v2_low} 1n {v2_low} {1 + ramp}n {vdd})",
                 f"XR{n} VDDA 0 IR{n} OR{n} buffer", f"CR{n} OR{n} 0 50f",
                 f"VF{n} IF{n} 0 PWL(0 {vdd} 1n {vdd} {1 + ramp}n {v2_low})",
                 f"XF{n} VDDA 0 IF{n} OF{n} buffer", f"CF{n} OF{n} 0 50f"]
        meas += [f"meas tran br{n} TRIG v(ir{n}) VAL={vm} RISE=1 TARG v(or{n}) VAL={vdd / 2} RISE=1",
                 f"meas tran bf{n} TRIG v(if{n}) VAL={vm} FALL=1 TARG v(of{n}) VAL={vdd / 2} FALL=1"]
    stop = 2 + (vdd - v2_low) / min(BUFFER_SLOPES) + 2
    deck = BUFFER.format(header=env["header"], netlist=env["netlist"], vdd=vdd, body="\n".join(body), stop=stop,
                         meas="\n".join(meas))
    values = ngspice(deck, folder, "buffer")
    # OUT2 rising (falling rail) makes FLAG rise: two inverters
    rise = need(values, *(f"br{n}" for n in range(len(BUFFER_SLOPES))))
    fall = need(values, *(f"bf{n}" for n in range(len(BUFFER_SLOPES))))
    return {"rise": rise, "fall": fall}


def characterise(env, folder):
    """Every block run at the corner of env (vdd, header, netlist); the model's parameters."""
    netlist = Path(env["netlist"]).read_text()
    top = (ROOT / "cells" / "droop_detector.sp").read_text()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    p = {"corner": env.get("corner", ""), "vdd": env["vdd"], "stage": {}, "op": {}}
    p["mismatch"] = kit_mismatch(kit / "sg13g2_moslv_mismatch.lib")
    p["areas"] = preamp_areas(netlist)
    cref = vref_network(top)
    for fast in MODES:
        p["stage"][str(fast)], p["op"][str(fast)] = stage_runs(env, folder, fast, cref)
    p["string"] = string_run(env, folder, p["op"]["1"]["cgg_t"], speedup_plate(top))
    unit = rppd_unit_sigma(kit / "resistors_mod_mismatch.lib", netlist)
    p["string"]["unit_sigma"] = unit
    p["string"]["ratio_sigma"], _ = string_sigma(netlist, unit)
    st = p["stage"]["1"]
    p["buffer"] = buffer_delays(env, folder, st["vm"], min(st["out2"]))
    return p


# THE TRANSISTORS AT THE SAME POINT
def inline(path, root=ROOT):
    """A bench file with its `.include $ROOT/...` lines replaced by the files themselves, ending lines
    (.end) dropped; the model runs the same delay steps as the delay bench."""
    out = []
    for line in Path(path).read_text().split("\n"):
        m = re.match(r"(?i)^\.include\s+\$ROOT/(\S+)", line)
        if m:
            out.append(inline(root / m[1], root))
        elif not re.match(r"(?i)^\.end\s*$", line):
            out.append(line)
    return "\n".join(out)


def transistor_delay(env, folder, fast=1):
    """tpd_ns of the delay bench's 50 mV steps at TAP 15, on the netlist the model was built from."""
    body = inline(ROOT / "benches" / "delay.sp").split("\n", 1)[1]
    deck = (f"* transistor delay, TAP 15, 50 mV\n.include \"{env['header']}\"\n.include \"{env['netlist']}\"\n"
            f".param fast={fast}\n{body}\n.end\n")
    values = ngspice(deck, folder, f"transistor_delay_{fast}")
    tpd, tfall, trise = need(values, "tpd_ns", "tfall_ns", "trise_ns")
    if tpd >= 1000:
        raise ModelError("the transistor run left FLAG at the wrong level")
    return {"tpd": tpd * 1e-9, "fall": tfall * 1e-9, "rise": trise * 1e-9}


def env_from_signoff():
    try:
        env = {"vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ.get("SIGNOFF_CORNER", ""),
               "folder": os.environ["SIGNOFF_DIR"]}
    except KeyError as err:
        raise ModelError(f"{err} is not set: the model bench runs under signoff")
    except ValueError:
        raise ModelError("SIGNOFF_VDD is not a number")
    return env


def main():
    env = env_from_signoff()
    folder = env["folder"]
    p = characterise(env, folder)
    Path(folder, "model_params.json").write_text(json.dumps(p, indent=1))
    ref = transistor_delay(env, folder)
    model = {e: terms(p, 1, 15, 50.0, e) for e in ("fall", "rise")}
    tpd = max(model["fall"]["total"], model["rise"]["total"])
    for e in ("fall", "rise"):
        t = model[e]
        print(f"# {e}: " + " ".join(f"{k}={1e9 * t[k]:.3f}" for k in ("t_mux", "t_1", "t_mirror", "t_2", "t_buf")) +
              f" ns; transistors {1e9 * ref[e]:.3f} ns")
    off = offset(p, 15)
    print(f"model_tpd_ns = {1e9 * tpd:.4f}")
    print(f"transistor_tpd_ns = {1e9 * ref['tpd']:.4f}")
    print(f"delay_error_pct = {100 * abs(tpd - ref['tpd']) / ref['tpd']:.3f}")
    print(f"offset_mv = {off['offset_mv']:.3f}")
    print(f"offset_sigma_mv = {off['sigma_mv']:.3f}")
    print(f"pair_sigma_mv = {off['pair_sigma_mv']:.4f}")
    print(f"input_sigma_mv = {off['input_sigma_mv']:.4f}")
    print(f"noise_uv = {1e6 * noise(p, 1, 15):.2f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
