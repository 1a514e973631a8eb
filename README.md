# reckon-droop

A supply-droop detector hard macro for a processor die, on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C). A 16-tap rppd string divides the core rail VSENSE; a tap mux picks the tap
set by TAP[3:0] (trip point 0.80 + 0.02*TAP V); a two-stage continuous-time preamplifier compares
it with a 0.35 V reference; two inverters drive FLAG, which tells the clock generator to stretch
cycles while the rail is below the trip point. A bias mirror fed by a 5 uA bench current sets every
branch, eight times higher with SPEED at 1. The transistors are sized from gm/ID tables that the
project builds from ngspice sweeps of the kit's devices (droop.gmid, droop.size).

This is the first cut: every block as transistors, at typical and with corners measured; corners,
mismatch, the drawn core, the model and the logic's flow follow. What is not met or not built yet
is listed in signoff/pending, which CI prints.

## Block diagram

```
VSENSE -> tap_string --T[15:0]--> tap_mux --VTAP--> preamp.INT (diode-side gate)
          (rppd units, cmim           ^ SEL/SELB     preamp.INR (output-side gate) <-- VREF (+cmim)
           across 3 sections)         |              preamp --OUT2--> buffer (2 inverters) --> FLAG, 50 fF
TAP[3:0], SPEED -> tap_decode --------+                 ^ VBP
                       | FAST/FASTB                     |
IBIAS ---------------> bias ----------------------------+
                      [core = preamp + buffer: the block to be drawn]
```

## Results

Every figure below comes from one run, `signoff run signoff/droop.toml` (what `make signoff` and
CI run), on the schematic with estimated wire loads; the table is typed from that run's
build/signoff/droop/spec/table.md. Worst over the corners the row names (tt 1.2 V 25 C,
ss_cold 1.08 V -40 C, ss_hot 1.08 V 105 C, ff_cold 1.32 V -40 C) unless it says otherwise.

| row | limit | figure | where, bench | status |
|---|---|---|---|---|
| delay_fast | <= 4 ns | 4.01 ns (2.21 to 2.85 ns at the other corners) | ss_hot, delay | missed: pending |
| delay_lp | <= 40 ns | 12.1 ns | ss_hot, delay | met |
| offset | +-24 mV | -13.0 to +11.3 mV (mean and 3 sigma, 50 samples) | tt 1.08 V, low power, offset | met |
| resolve | >= 0.96 | 1.00 (50 of 50) | ss_cold, fast, resolve | met |
| power_fast | <= 800 uW | 562 uW | tt, power | met |
| power_lp | <= 100 uW | 93.6 uW | tt, power | met |
| string_current | <= 20 uA | 14.8 uA | ff_cold, string | met |
| headroom | >= 0 mV | 43.4 mV | ss_cold, fast, headroom | met |
| function_typical | >= 32 | 32 in both modes | tt, function | met |
| function_corners | >= 32 | 32 at every corner | function | met |
| model_delay | <= 15 % | not built | model | pending |
| logic_bench, logic_reset | 0 | not built | logic | pending |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, >= 0 ns | not built | flow | pending |
| noise (stretch) | <= 1 mV | 2.60 mV (0.68 at ff_cold, 1.03 at tt) | ss_hot, noise | missed, gates nothing |
| delay_fast_stretch (stretch) | <= 2 ns | 4.01 ns | ss_hot, delay | missed, gates nothing |

Beside the rows, from the same run: the VREF kick at the decision is 1.19 to 1.43 mV in fast mode
(delay, vref_dip_mv); the worst tap ratio error is 95 ppm (string, worst_error_ppm); the planted
fault mirror_side (stage 1 inverted) fails function_typical (faults check).

## Pins

| pin | kind | function |
|---|---|---|
| VDDA, VSS | supply | analog supply 1.08 to 1.32 V |
| VSENSE | analog in | the sensed core rail, 0 to 1.32 V; draws about 14 uA at 1.32 V (string bench) |
| VREF | analog in | 0.35 V reference, decoupled on the macro by 20 pF of cmim |
| IBIAS | analog in | 5 uA sunk into the macro |
| TAP[3:0] | static digital in | trip point 0.80 + 0.02*TAP V (TAP 15: 1.10 V) |
| SPEED | digital in | 1 fast mode, 0 low-power mode (every biased branch at 1/8). May change in use; the fast-mode figures hold from 500 ns after a change (an estimate from the T15 time constant; the mode runs that measure it are pending) |
| FLAG | digital out | 1 while VSENSE is below the trip point, and while IBIAS is absent; drives 50 fF |

## Files

- `cells/`: one block a file. Hand-written: `bias.sp`, `preamp.sp`, `buffer.sp`, `core.sp`,
  `tap_mux.sp`, `droop_detector.sp` (top level). Generated, with their generators beside them:
  `tap_decode.sp` (by `tap_decode.py`: Yosys maps `rtl/tap_decode.sv` to sg13g2 cells) and
  `tap_string.sp` (by `tap_string.py`).
- `rtl/tap_decode.sv`: TAP and SPEED decode (synthesisable SystemVerilog).
- `benches/`: plain ngspice decks (delay, offset, resolve, power, string, headroom, function, noise),
  sharing `detector.inc` (the detector with its bench sources) and `tap15.inc` (it at TAP 15).
- `droop/`: `gmid.py` (sweeps and tables), `size.py` (the sizing table of every transistor, held
  against the netlists, and the headroom rule).
- `tests/`: pytest; `tests/faults/` the planted faults that the sign-off applies to a copy.
- `signoff/`: `droop.limits.toml` (the specification's locked rows, an equal copy), `droop.toml`
  (cells, benches, faults), `pending` (what is not met or not built yet).
- `docs/failures.md` (design failures, cause and fix), `docs/review.md` (the review table),
  `doc/design_review.rst` (cases from the second review of the plan).

## Running it

The sign-off tool `signoff` is needed on PATH, with ngspice 45, Yosys and the IHP SG13G2 kit in
$PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that fails is on the pending list.

Set up and run the main job (tables, generated netlists, the whole sign-off):

    python3 -m venv .venv && .venv/bin/python -m pip install numpy pytest
    make tables signoff

Run the tests (the README's test command, which CI calls):

    make test

One bench at one corner while designing: `make sim BENCH=delay CORNER=ss_cold`.
