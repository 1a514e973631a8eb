"""droop.model against answers worked on paper, and its refusals of missing or garbled block runs."""
import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from droop import model
from droop.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS = 1e-9


def hand_params():
    """A parameter set small enough to work by hand (fast mode, TAP 15, 50 mV).

    The tap ratio is 0.32 and the amplifier trips at 0.352 V, so the true trip is 1.10 V on the rail;
    the delay steps start 100 mV beyond it, so the input idles 32 mV from the trip and ends 16 mV past it."""
    stage = {"vbal": 0.352, "v1_bal": 0.45, "vm": 0.6,
             "vin": [0.300, 0.352, 0.400],
             "out1": [0.125, 0.45, 0.75],  # 6.25 V/V either side: 200 mV of OUT1 from each idle input
             "out2": [1.25, 0.6, 0.0],  # 1.0 V at the rising edge's idle input, 0.2 V at the falling one's
             # 1e-7 V/rtHz flat to 1 MHz: 100 uV at the input without the gate's pole
             "noise_f": [1e3 * k for k in range(1001)], "noise_density": [1e-7] * 1001}
    op = {"gm1": 1e-3, "gm_load": 0.5e-3, "gm_id1": 10.0, "a1": 20.0, "itail": 1.0,
          "c1_fall": 95e-15, "c1_rise": 145e-15, "cgd_t": 10e-15, "d_swing": 0.5, "kick": 0.01,
          "tau_d": 0.4e-9, "c2": 30e-15, "gm2": 0.4e-3, "i2": 30e-6, "cgg_t": 0.0}
    ratio = [model.nominal_ratio(k) for k in model.TAPS]
    ratio[15] = 0.32
    string = {"ratio": ratio, "r_on": [1000.0] * 16, "vn_tap": [3e-5] * 16,
              "ratio_sigma": [0.0] * 15 + [1e-3 / 1.10],
              "t": [0.0, 1 * NS, 2 * NS, 3 * NS], "s": [[0.0, 1.0, 1.0, 1.0]] * 16}
    return {"vdd": 1.2, "stage": {"1": stage}, "op": {"1": op}, "string": string,
            "mismatch": {"pmos_vt": 0.004, "pmos_beta": 0.04, "nmos_vt": 0.008, "nmos_beta": 0.04},
            "areas": {"pair_t": 32.0, "pair_r": 32.0, "load_d": 16.0, "load_o": 16.0, "stage2": 4.0},
            "buffer": {"rise": [0.6 * NS, 0.45 * NS, 0.3 * NS, 0.25 * NS, 0.2 * NS],
                       "fall": [0.5 * NS, 0.4 * NS, 0.3 * NS, 0.3 * NS, 0.2 * NS]}}


# DELAY, worked on paper
# Both edges: the tap ramps over 1 ns (s = 0, 1, 1, 1 at 0 to 3 ns), so the drive's area to 2 ns is
# 0.016 V * 1.5 ns and t_mux = 2 - 1.5 = 0.5 ns; vod = 16 mV; dV1 = 0.2 V; the kick 0.01 * 0.2 / 2 =
# 1 mV leaves 15 mV, i1 = 1 mS * 15 mV = 15 uA; g1 = 1 mS / 20 = 50 uS; R_on adds
# 10 fF * 1 mS * 1 kOhm * 0.5 = 5 fF to C1; t_mirror = 0.4 / 2 = 0.2 ns; ln(1 + 50u * 0.2 / 15u) = ln(5/3).
# Falling rail: C1 = 100 fF, t_1 = 2 ns * ln(5/3) = 1.0216512 ns; OUT1 slope 1.5e8 V/s, stage 2 ramps at
# 0.4 mS * 1.5e8 = 6e4 A/s and reaches its 30 uA at 0.5 ns, having moved 7.5 fC of the 12 fC that 0.4 V
# on 30 fF needs: t_2 = 0.5 + 4.5 fC / 30 uA = 0.65 ns; OUT2 at 1 V/ns gives the rise table's 0.3 ns.
FALL = 0.5 + 2 * math.log(5 / 3) + 0.2 + 0.65 + 0.3  # 2.6716512 ns
# Rising rail: C1 = 150 fF, t_1 = 3 ns * ln(5/3) = 1.5324769 ns; OUT1 slope 1e8 V/s, ramp 4e4 A/s, not
# limited: t_2 = sqrt(2 * 12 fC / 4e4) = 0.7745967 ns, ending at 30.98 uA (1.033 V/ns: fall table 0.3 ns).
RISE = 0.5 + 3 * math.log(5 / 3) + 0.2 + math.sqrt(6e-19) / NS + 0.3  # 3.3070736 ns


def test_delay_falling_rail_on_paper():
    t = model.terms(hand_params(), 1, 15, 50.0, "fall")
    assert t["t_mux"] / NS == pytest.approx(0.5, rel=1e-9)
    assert t["kick"] == pytest.approx(1e-3, rel=1e-9)
    assert t["c1"] == pytest.approx(100e-15, rel=1e-9)
    assert t["i1"] == pytest.approx(15e-6, rel=1e-6)
    assert t["t_1"] / NS == pytest.approx(1.0216512, rel=1e-6)
    assert t["t_2"] / NS == pytest.approx(0.65, rel=1e-9)
    assert t["total"] / NS == pytest.approx(FALL, rel=1e-6)
    assert FALL == pytest.approx(2.6716512, rel=1e-6)


def test_delay_rising_rail_on_paper():
    t = model.terms(hand_params(), 1, 15, 50.0, "rise")
    assert t["dv1"] == pytest.approx(0.2, rel=1e-9)
    assert t["dv2"] == pytest.approx(0.4, rel=1e-9)
    assert t["t_1"] / NS == pytest.approx(1.5324769, rel=1e-6)
    assert t["t_2"] / NS == pytest.approx(0.7745967, rel=1e-6)
    assert t["total"] / NS == pytest.approx(RISE, rel=1e-6)
    assert RISE == pytest.approx(3.3070736, rel=1e-6)


def test_delay_picks_the_slower_edge_in_both_orders():
    p = hand_params()
    assert model.delay(p, 1, 15, 50.0) / NS == pytest.approx(RISE, rel=1e-6)  # the rising rail is slower
    # a slow OUT1 on the falling rail: C1 300 fF, t_1 = 6 ns * ln(5/3); OUT1 at 5e7 V/s, ramp 2e4 A/s, not
    # limited: t_2 = sqrt(1.2e-18) = 1.0954451 ns ending at 21.91 uA, 0.7303 V/ns: the rise table between
    # 0.45 ns at 0.3 V/ns and 0.3 ns at 1 V/ns, in log slope, gives 0.3391584 ns
    p["op"]["1"]["c1_fall"] = 295e-15
    slow = 0.5 + 6 * math.log(5 / 3) + 0.2 + math.sqrt(1.2e-18) / NS + 0.3391584
    assert model.delay(p, 1, 15, 50.0) / NS == pytest.approx(slow, rel=1e-6)
    assert slow == pytest.approx(5.1995573, rel=1e-6)


def test_delay_refuses_an_overdrive_that_does_not_cross():
    p = hand_params()
    p["stage"]["1"]["vbal"] = 0.40  # trips at 0.40 / 0.32 = 1.25 V: the rising rail's step to 1.15 V stays below
    with pytest.raises(ModelError, match="does not cross"):
        model.terms(p, 1, 15, 50.0, "rise")


def test_pair_current_limited_by_the_tail():
    assert model.pair_current(1e-3, 0.015, 1.0) == pytest.approx(15e-6, rel=1e-6)
    # gm1 * vod = sqrt(3) * itail: i = sqrt(3) / 2 * itail
    assert model.pair_current(1e-3, math.sqrt(3) * 1e-2, 1e-5) == pytest.approx(math.sqrt(3) / 2 * 1e-5, rel=1e-9)


# OFFSET, worked on paper
# Input variances (V^2): pair Vth 0.004^2 * (1/32 + 1/32) = 1e-6; pair beta (0.04 / 10)^2 / 16 = 1e-6;
# load Vth (0.5 mS / 1 mS)^2 * 0.008^2 / 8 = 2e-6; load beta (0.04 / 10)^2 / 8 = 2e-6; stage 2
# (0.008 / 20)^2 * (1/4 + 1/16) = 5e-8; string (1 mV / 1.1 V * 1.1 V)^2 = 1e-6: 7.05e-6 in all,
# 2.655184 mV; over the ratio 0.32, 8.297449 mV at the rail. The amplifier trips at +1 mV (0.351 V) and
# the tap gives 0.352 V at 1.10 V (+2 mV): the rail trips at 0.351 / 0.32 = 1.096875 V, -3.125 mV.
def test_offset_on_paper():
    p = hand_params()
    p["stage"]["1"]["vbal"] = 0.351
    off = model.offset(p, 15)
    assert off["pair_sigma_mv"] == pytest.approx(math.sqrt(2e-6) * 1e3, rel=1e-9)
    assert off["input_sigma_mv"] == pytest.approx(2.655184, rel=1e-6)
    assert off["sigma_mv"] == pytest.approx(8.297449, rel=1e-6)
    assert off["mean_mv"] == pytest.approx(-3.125, rel=1e-6)
    assert off["offset_mv"] == pytest.approx(3.125 + 3 * 8.297449, rel=1e-6)


def test_offset_pair_sigma_grows_three_times_at_a_ninth_of_the_area():
    p = hand_params()
    small = copy.deepcopy(p)
    small["areas"]["pair_t"] = small["areas"]["pair_r"] = 32.0 / 9
    assert model.offset(small)["pair_sigma_mv"] == pytest.approx(3 * model.offset(p)["pair_sigma_mv"], rel=1e-9)


def test_noise_adds_in_power_and_refers_to_the_rail():
    p = hand_params()
    # hypot(100 uV, 30 uV) / 0.32 = 326.27 uV
    assert model.noise(p, 1, 15) == pytest.approx(math.hypot(1e-4, 3e-5) / 0.32, rel=1e-9)


def test_noise_rises_with_the_gate_pole():
    p = hand_params()
    # 2*pi*R_on*Cgg*1 MHz = sqrt(3): the integral of 1 + (f*tau)^2 to 1 MHz doubles, so the
    # preamp's share grows by sqrt(2); R_on 1 kOhm, Cgg 275.7 pF
    p["op"]["1"]["cgg_t"] = math.sqrt(3) / (2 * math.pi * 1e3 * 1e6)
    assert model.noise(p, 1, 15) == pytest.approx(math.hypot(math.sqrt(2) * 1e-4, 3e-5) / 0.32, rel=1e-5)
    p["string"]["r_on"][15] = 0.0
    assert model.noise(p, 1, 15) == pytest.approx(math.hypot(1e-4, 3e-5) / 0.32, rel=1e-9)


# NETLIST AND KIT FACTS
def test_preamp_areas_of_the_committed_netlist():
    areas = model.preamp_areas((ROOT / "cells" / "preamp.sp").read_text())
    # two 48 x 0.5 um devices a side; two 9.2 x 1 um load devices a side; XMN2 4.6 x 1 um
    assert areas == pytest.approx({"pair_t": 48.0, "pair_r": 48.0, "load_d": 18.4, "load_o": 18.4, "stage2": 4.6})


def test_string_sigma_of_two_units():
    sigma, volts = model.string_sigma((CASES / "model_string_two.sp").read_text(), 0.01)
    assert volts == pytest.approx([0.5])
    assert sigma == pytest.approx([0.01 * math.sqrt(2) / 4], rel=1e-9)


def test_netlist_without_preamp_fails():
    with pytest.raises(ModelError, match="no subcircuit preamp"):
        model.preamp_areas((CASES / "model_netlist_no_preamp.sp").read_text())


def test_garbled_mismatch_file_fails():
    with pytest.raises(ModelError, match="sg13g2_lv_pmos_delvto_mm"):
        model.kit_mismatch(CASES / "model_mismatch_garbled.lib")


# BLOCK-RUN OUTPUT
def test_missing_block_output_fails(tmp_path):
    with pytest.raises(ModelError, match="was not written"):
        model.read_table(tmp_path / "stage_ac_1.txt", 2)


def test_garbled_block_output_fails():
    with pytest.raises(ModelError, match="unreadable line"):
        model.read_table(CASES / "model_table_garbled.txt", 2)


def test_short_block_output_line_fails():
    with pytest.raises(ModelError, match="values in a line"):
        model.read_table(CASES / "model_table_short.txt", 2)


def test_missing_printed_value_fails():
    with pytest.raises(ModelError, match="c1_lo"):
        model.need({"c1_hi": 1e-13}, "c1_hi", "c1_lo")


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "droop.model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "SIGNOFF_" in run.stderr


@pytest.mark.smoke
def test_failed_block_run_fails(tmp_path):
    deck = "* a deck that names a missing subcircuit\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError, match="ngspice failed"):
        model.ngspice(deck, tmp_path, "broken")
