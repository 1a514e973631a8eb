# reckon-droop

A supply-droop detector hard macro for a processor die, on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C), with two sensing channels on one bias and one reference. In channel A an
rppd string divides the core rail VSENSE into 19 taps; a tap mux picks the tap set by TAP[3:0]
(trip point 0.80 + 0.02*TAP V); a two-stage continuous-time preamplifier compares it with a 0.35 V
reference; two inverters drive FLAG, which tells the clock generator to stretch cycles while the
rail is below the trip point. Channel B is the same for a second rail VSENSE2 with its own code
TAP2[3:0] and its own FLAG2, and EN2 turns it on. A bias mirror fed by a 5 uA bench current sets
every branch of both channels, each from its own PMOS diodes, eight times higher with SPEED at 1.
The transistors are sized from gm/ID tables that the project builds from ngspice sweeps of the
kit's devices (droop.gmid, droop.size).

HYST[1:0] adds hysteresis by tap shift to both channels: while a channel's flag is 1 its mux
selects T[TAP + HYST], so the droop edge keeps its trip point and the rail must rise 20*HYST mV
above it before the flag falls. The width is a resistor ratio, so it holds over corners. HYST 0
and EN2 0 give the specification's detector.

Every block is built as transistors and holds at the specification's corners and at two hot
crossings kept as corners; the preamplifier and buffer (the core) are drawn and the detector's rows
are judged on the extracted core. A Python model of offset, delay against overdrive and noise
takes its parameters from block runs at each corner and is held to the transistors; the tap decode
has a self-checking bench, a reset test and a run of the kit's stock OpenROAD flow. The datasheet
is docs/datasheet.md. What is not met is listed in signoff/pending, which CI prints.

## Block diagram

```
VSENSE -> tap_string --T[18:0]--> tap_mux --VTAP--> preamp.INT (diode-side gate)
   |      (rppd units; seven      ^ SEL   ^          preamp.INR (output-side gate) <-- VREFA
   |       compensated nodes)     |       |          preamp --OUT2--> buffer (2 inverters) --+--> FLAG, 50 fF
   +---- 150 fF speed-up plate -----------+
TAP[3:0], HYST[1:0], SPEED ---> tap_decode <---------------------------------------------+
TAP2[3:0], EN2 --------------->   |  |  ^ FLAG2
                                  |  |  +------------------------------------------------+
          SEL2, ON2, FAST2        |  | FAST/FASTB     ^ VBP, VBP2 (tail, stage-2 load)   |
IBIAS ---------------> bias ------|--+----------------+                                  |
  (2 pF behind 20 kOhm) ------> bias2 (channel B's units and PMOS diodes, off with EN2)   |
                                  v                                                      |
VSENSE2 -> channel B: tap_string, tap_mux, core --> flag_gate (FLAG2 held at 0 by EN2) --+--> FLAG2, 50 fF
VREF --+--> vref_filter (5 kOhm rppd, 20 pF cmim) --> VREFA (channel A's INR)
       +--> vref_filter --> channel B's INR
          [core = preamp + buffer: drawn by layout/core.py]
```

The decode selects T[TAP] while FLAG is 0 and T[TAP + HYST] while it is 1 (T16 to T18 lie below
T15 at 0.35/1.12, 0.35/1.14 and 0.35/1.16 of VSENSE), and the same for channel B from TAP2 and
FLAG2. Seven taps of each string (T0, T3, T6, T9, T12, T15 and T17) are compensated nodes:
cmim from the node to the rail and to VSS at its ratio, and a 4.5 pF plate to each neighbouring
node, sized so that each node holds 20 times VTAP's largest load at bcs (cells/tap_string.py).
A rail step moves them at once by their ratios, and every other tap reaches VTAP through at most
0.69 kOhm of string, so every trip code meets the fast-mode delay; a 150 fF plate from the rail to
VTAP hands VTAP part of its step before the selected switch does. Each switch of the mux has a
dummy on VTAP, gated one inverter earlier, that takes back the switch's channel charge at each
edge. Each channel's 20 pF of VREF decoupling sits behind its own 5 kOhm from the pin, so one
channel's decision kick reaches the other through two RC sections.

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit 2e829e7 with an
empty HOME, which runs `signoff run signoff/core.toml` and `signoff run signoff/droop.toml`; the
tables are typed from that run's build/signoff/droop/spec/table.md and values.csv and
build/signoff/core/spec/table.md. Worst over the corners of signoff/droop.toml (tt 1.2 V 25 C;
ss_cold 1.08 V -40 C; ss_hot 1.08 V 105 C; ff_cold 1.32 V -40 C; ff_hot_lo ff 1.08 V 105 C;
fs_hot_hi fs 1.32 V 105 C, the last two with bcs passives) unless a row names its corner. Its last
lines were SIGNOFF PASS for core and SIGNOFF OPEN for droop, where only the listed misses
chatter_extra_edges_slow and pair_ninth_offset fail (signoff/pending); rc 0.

Which figures are extracted: the benches on the detector (delay, offset, resolve, power, string,
function, noise, modes, modes_speed, taps, hyst_width, hyst_delay, chatter and channel B's
benches) simulate the drawn core (preamp and buffer) of each channel from its capacitance
extraction, with string, mux, decode, bias, bias2, VREF filter and flag gate as schematics, which
is why signoff prints "on the schematic" beside them; headroom, stability and balance run on the
schematics of bias, preamp and buffer because they probe device operating points or break a loop
inside the preamp; vref_noise runs the VREF filter alone; core_step runs on the extracted core
alone. The model bench's block runs use the extracted core for the stage runs and the schematics
of string, mux, bias, VREF filter and buffer, and its transistor delay runs on the same netlists as
the delay bench. The run's planted faults mirror_side (function_typical 0 of 32),
tap_bits_swapped (logic_bench 49,152), hyst_subtracts (46,080), tap2_from_tap (b_function 17 of
32, logic_bench 92,160), node_plate_left_out (node_step_error -21.3 % at TAP 9, tt) and
pair_ninth_model (model_offset_pair 1.35 mV) were caught, and pair_ninth_offset (offset -18.44 to
+18.32 mV) is the listed miss in signoff/pending (doc/design_review.rst, R12). The datasheet
(docs/datasheet.md) gives every row's least, typical and greatest figure. Channel B is off (EN2 at
0) in every bench of channel A.

| row | limit | figure | where, bench | status |
|---|---|---|---|---|
| delay_fast | <= 4 ns | 3.07 ns (2.03 ns at the fastest corner) | ss_hot, delay | met |
| delay_lp | <= 40 ns | 9.44 ns | fs_hot_hi, delay | met |
| offset | +-24 mV | -9.95 to +9.99 mV (mean and 3 sigma, 50 samples) | tt 1.08 V, both modes, offset | met |
| resolve | >= 0.96 | 1 (50 of 50 samples) | ss_cold, fast, resolve | met |
| power_fast | <= 800 uW | 524 uW | tt, power | met |
| power_lp | <= 100 uW | 82.6 uW | tt, power | met |
| string_current | <= 20 uA | 14.8 uA | ff_cold, string | met |
| headroom | >= 0 mV | 47.5 mV | ss_cold, fast, headroom (schematic) | met |
| function_typical | >= 32 | 32 in both modes | tt, function | met |
| function_corners | >= 32 | 32 at every corner | function | met |
| model_delay | <= 15 % | 6.39 % (1.04 % at the best corner) | ss_cold, fast, TAP 15, model | met |
| logic_bench, logic_reset | 0 | 0, 0 (16,384 codes; 25 power-up codes on two netlists) | logic | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, >= 0 ns | 0, 0.324 ns, 0.136 ns (hold) | flow | met |
| noise (stretch) | <= 1 mV | 1.29 mV (0.649 at the best corner) | ss_hot, noise | missed, gates nothing |
| delay_fast_stretch (stretch) | <= 2 ns | 3.07 ns | ss_hot, delay | missed, gates nothing |

The project's own rows (signoff/droop.toml; limits from the specification's where it has one):

| row | limit | figure | where, bench | status |
|---|---|---|---|---|
| modes_noibias | FLAG >= 90 % of VDDA | 100 % (least level from 1 us after VDDA is up) | every corner, both modes, modes | met |
| modes_startup_flag0, _flag1 | <= 10 %, >= 90 % | < 0.01 %, 100 % | IBIAS starting 1 us after VDDA, modes | met |
| modes_vsense_zero, _vsense_max | >= 90 %, <= 10 % | 100 %, < 0.01 % | modes | met |
| modes_droop_fast | <= 4 ns | 2.41 ns | ss_hot, droop from vsense_max, modes | met |
| modes_droop_lp | <= 40 ns | 9.57 ns | fs_hot_hi, modes | met |
| modes_speed_crossings | 0 | 0 | SPEED both ways, rail 50 mV either side, modes_speed | met |
| modes_settle_fast | <= 4 ns | 3.76 ns (3.86 ns on d51ab71, 4.00 ns on 1f1e001) | ss_hot, 20 ns after SPEED goes to 1, modes_speed | met |
| modes_settle_lp | <= 40 ns | 6.96 ns | ff_hot_lo, 20 ns after SPEED goes to 0, modes_speed | met |
| stability_short | 0 points | 0 | every corner, both modes, stability (schematic) | met |
| stability_gm | >= 10 dB | 15.4 dB (where the phase reaches -180 degrees, rail 1.32 V) | ff_hot_lo, fast, stability (schematic) | met |
| stability_flag_crossings | 0 | 0 | worst rail point, stability (schematic) | met |
| headroom_hot | >= 0 mV | 42.3 mV | ss_hot, fast, headroom (schematic) | met |
| balance_offset | +-0.5 mV | -0.461 to +0.421 mV | ff_hot_lo fast, ff_cold low power, balance (schematic) | met |
| taps_typical | <= 4 ns | 2.51 ns (TAP 14; 2.25 ns at TAP 0) | tt, fast, every tap, taps | met |
| taps_corners | <= 4 ns | 3.14 ns (TAP 2; 2.92 ns at TAP 0) | ss_hot, fast, every tap, taps | met |
| taps_slowest | <= 4 ns | 2.74 ns (TAP 14) | fs_hot_hi, fast, TAP 1, 2 and 14 at four corners, taps | met |
| taps_lp | <= 40 ns | 9.15 ns (TAP 15) | ss_hot, low power, every tap at tt and ss_hot, taps | met |
| node_step_error | +-3 % | -1.49 to +1.92 % | T0 and T15 at ss_hot; T0, T3, ..., T15, taps | met |
| model_offset_pair | <= 1.0 mV | 0.454 mV | fs_hot_hi, model | met |
| core_delay_fast (signoff/core.toml) | <= 4 ns | 2.95 ns | ss_hot, core alone, core_step | met |

The hysteresis rows (signoff/droop.toml, TAP 15), in CI at tt and at each row's worst corner of
`make hysteresis` (whose own runs in docs/crossings.md are of the one-channel cells of c0a7f6a):

| row | limit | figure | where, bench | status |
|---|---|---|---|---|
| hyst_width_error | +-1 mV | +0.085 to +0.472 mV | ss_cold, low power, HYST 1; hyst_width | met |
| hyst_trip_shift | +-0.5 mV | -0.009 to -0.001 mV | ss_cold, fast; hyst_width | met |
| hyst_droop_fast | <= 4 ns | 2.39 ns | ss_hot, HYST 3; hyst_delay | met |
| hyst_droop_lp | <= 40 ns | 9.44 ns | fs_hot_hi, HYST 3; hyst_delay | met |
| hyst_release_fast | <= 4 ns | 3.15 ns | ss_hot, HYST 1; hyst_delay | met |
| hyst_release_lp | <= 40 ns | 9.36 ns | ss_hot, HYST 1; hyst_delay | met |
| hyst_release_fast_all | <= 4 ns | 3.25 ns (HYST 3; 3.19 ns at HYST 2; 4.68 ns on 1f1e001) | ss_hot; hyst_delay | met |
| node_step_error_release | +-3 % | +1.06 to +1.70 % | T17 (HYST 2) at tt and ss_hot; hyst_delay | met |
| hyst_release_edges | exactly 1 | 1 in every run | tt, ss_hot, HYST 1 to 3, both modes; hyst_delay | met |
| chatter_extra_edges | 0 | 0 | tt, ss_hot, HYST 1, fast, 60 mV/us, 2 mV rms; chatter | met |
| chatter_extra_edges_slow | 0 | 2 at tt, 0 at ss_hot | HYST 1, fast, 20 mV/us, 3 mV rms; chatter | listed miss |
| chatter_edges_hyst0 | printed | 4 at tt, 2 at ss_hot | HYST 0, fast; chatter | printed |

The second rail's rows (signoff/droop.toml, TAP2 15, channel A on at TAP 15), in CI at tt and at
each row's worst corner of `make second-rail`, whose runs at every corner in both modes (cells of
ad92d20, before the compensated nodes) are in docs/crossings.md:

| row | limit | figure | where, bench | status |
|---|---|---|---|---|
| b_delay_fast | <= 4 ns | 3.17 ns | ss_hot, b_delay | met |
| b_delay_lp | <= 40 ns | 9.45 ns | fs_hot_hi, b_delay | met |
| b_offset | +-24 mV | -8.88 to +8.52 mV (mean and 3 sigma, 50 samples) | tt 1.08 V, fast, b_offset | met |
| b_function | >= 32 | 32 in both modes | tt, ss_cold, b_function | met |
| b_hyst_release_fast | <= 4 ns | 3.25 ns | ss_hot, HYST 1, b_hyst_delay | met |
| b_hyst_release_edges | exactly 1 | 1 in every run | tt, HYST 1 to 3, both modes, b_hyst_delay | met |
| crosstalk_trip_shift | +-1 mV | -0.1435 mV (-0.0955 at tt) | ss_cold, fast, crosstalk | met |
| crosstalk_flag2_crossings | 0 | 0 | tt, ss_cold, both modes, crosstalk | met |
| power_fast_two | <= 1600 uW | 1043 uW | tt, both channels on, power_two | met |
| power_lp_two | <= 200 uW | 159 uW | tt, power_two | met |
| en2_off_current | <= 2 uA | 1.49 uA | ff_hot_lo, both modes, en2_current | met |
| en2_off_flag2 | <= 10 % | < 0.01 % | ff_hot_lo, en2 | met |
| en2_settle_fast | <= 4 ns | 2.53 ns | ss_hot, droop 1 us after EN2 rises, en2 | met |
| b_noibias | >= 90 % | 100 % | tt, ff_hot_lo, both modes, en2 | met |
| vref_filter_noise | 0.9 to 1.35 | 0.969 to 1.25 | every corner, vref_noise (schematic) | met |

Every tap per corner is in docs/crossings.md (Every trip code, `make taps`) and the datasheet.
Before and after the compensated nodes and the speed-up plate (CI runs of 1f1e001 and d51ab71),
and with the speed-up plate at 10 x 10 um (this run): TAP 15 at ss_hot 3.38, 3.17 and 3.07 ns;
the slowest tap at ss_hot 5.43 ns (TAP 7), 3.24 and 3.14 ns (TAP 2); offset -10.5 to +12.0, -9.95
to +9.99 and -9.95 to +9.99 mV (the sample draws follow the netlist's device order, which changed
with the decode); noise 1.97, 1.43 and 1.29 mV at ss_hot (a stretch row; the noise bench has 1 TOhm
shunts for its operating point at ss_cold since fc492f4); headroom 47.5 mV at ss_cold and 42.3 mV at
ss_hot each time (the pair is unchanged); string current 14.8 uA each time (the string's resistors
are unchanged); power 524 and 82.6 uW each time (the plates draw no VDDA current).

CI (`.ci/run`, `time`) on that clean clone with an empty HOME took 2623 s (44 minutes) of wall
time on 8 cores and 14,419 s of CPU (user time; 148 s system), over the 30 minutes and the 12,000 s
it aims at (listed in signoff/pending as ci:wall_time and ci:cpu_time). By configuration:
signoff/core.toml under a minute; signoff/droop.toml's spec check 1575 s with all eight cores busy
to its end, its faults check 945 s (signoff runs each fault's rows on two cores, and the offset
fault's 100 runs set the length); the build, tests and layout measurement the rest. The CI run of
d51ab71 took 2358 s and 13,645 s. Since then the largest time steps of step.inc (delay, b_delay,
taps, hyst_delay, b_hyst_delay), resolve, modes, modes_speed and en2 were raised where the figures
stay within 1.4 ps (fast) and 10 ps (low power) (docs/failures.md): in this run those benches took
4,805 s against 5,654 s. The benches whose decks and simulated cells did not change ran about a
fifth longer than in the run of d51ab71 (offset 912 against 733 s, stability 781 against 638 s,
function 931 against 788 s, crosstalk 1,117 against 916 s), so the machine ran slower this time,
and the total rose. The CI run of 1f1e001 took 3044 s and 17,546 s. The benches' lengths in the
spec check (seconds: each run's time from start to end, eight at once, summed over the bench's
runs; 12,145 s in all):

| bench | runs in CI | data rows per run (transient steps; sweep points of .dc, .ac and .noise; summed over a run's analyses) | run time summed (s) |
|---|---|---|---|
| b_delay | 4 | 349 to 674 | 82 |
| b_function | 4 | 3,427 to 4,877 | 622 |
| b_hyst_delay | 7 | 591 to 925 | 196 |
| b_offset | 50 | 94 | 473 |
| balance | 12 | 501 | 17 |
| chatter | 6 | 3,951 to 16,048 | 921 |
| crosstalk | 4 | 8,887 to 9,283 | 1,117 |
| delay | 12 | 315 to 650 | 246 |
| en2 | 5 | 2,571 to 2,786 | 441 |
| en2_current | 12 | 1,006 to 1,422 | 381 |
| function | 7 | 3,032 to 4,594 | 931 |
| headroom | 4 | 6 | 2 |
| hyst_delay | 13 | 541 to 882 | 339 |
| hyst_width | 12 | 2,449 to 2,523 | 733 |
| modes | 12 | 1,925 to 2,663 | 1,044 |
| modes_speed | 12 | 1,995 to 2,077 | 632 |
| noise | 6 | 1,585 | 327 |
| offset | 100 | 94 | 912 |
| power | 2 | 461 to 2,057 | 47 |
| power_two | 2 | 474 to 2,073 | 56 |
| resolve | 50 | 320 to 330 | 669 |
| stability | 12 | 37,807 to 40,807 | 781 |
| string | 6 | 1,015 | 18 |
| taps | 76 | 315 to 641 | 1,156 |
| vref_noise | 6 | 163 | 1 |
| model, logic, flow | 6, 1, 1 | (commands: block runs and the transistor delay at each corner; Icarus; ORFS) | not in the sum |

The drawn core (signoff/core.toml, same run): DRC with the kit's deck clean, LVS matched,
63.14 x 75.64 um (4776 um2); LU.b worst distance from a tie 11.28 um (limit 20 um) and no
wide-line spacing violation (droop.layout_rules, `make layout-rules`). The planted faults:
mirror_side (stage 1 inverted, in schematic and layout) fails function_typical, and
core_without_ties fails the LU.b measurement (faults checks). Outside CI (docs/crossings.md):
`make taps` on the cells of fc492f4 meets 4 ns at every tap and corner in fast mode (at most
3.24 ns) and 40 ns in low power (at most 9.52 ns); `make second-rail` on the cells of 837a618
meets every row of the second rail at all six corners in both modes (b_delay_fast at most 3.27 ns,
b_hyst_release_fast 3.38 ns); `make crossings` on the cells of c324c40: at the nine
crossings delay_fast at most 3.25 ns and delay_lp 9.52 ns (ss 1.08 V 105 C with bcs passives, and
fs 1.32 V 105 C), channel B's delay 3.35 and 9.53 ns there, power_fast 599 uW, power_lp 94.8 uW,
headroom at least 31.1 mV, function 32 of 32 everywhere, string current at most 14.5 uA,
channel B's off current at most 1.49 uA; balance_offset misses at sf 1.32 V 105 C, fast
(-0.61 mV, listed in signoff/pending). `make hysteresis` (cells of c0a7f6a) and `make mismatch`
(cells of 94de6e8: 3.86 ns mean and 3 sigma over 20 samples at ss_hot) have not been run on the
two-channel cells; the chatter sweep of `make hysteresis` was run at tt and ss_hot (cells of
80dce3b and a257b05) and at all six corners on the cells of edf8772, whose decision kick held all
72 cases and was then reverted (docs/crossings.md, docs/failures.md). These records predate the
10 x 10 um speed-up plate, which this run shows 0.1 ns faster at ss_hot.

## Pins

| pin | kind | function |
|---|---|---|
| VDDA, VSS | supply | analog supply 1.08 to 1.32 V |
| VSENSE | analog in | the sensed core rail, 0 to 1.32 V; draws about 14 uA at 1.32 V (string bench) and carries 11.8 pF of cmim plates into the string and VTAP |
| VREF | analog in | 0.35 V reference; each channel decouples it by 20 pF of cmim behind 5 kOhm of rppd (vref_filter) |
| IBIAS | analog in | 5 uA sunk into the macro |
| TAP[3:0] | static digital in | trip point 0.80 + 0.02*TAP V (TAP 15: 1.10 V) |
| HYST[1:0] | static digital in | release threshold 20*HYST mV above the trip point (0, 20, 40, 60 mV); 0 gives the detector without hysteresis |
| SPEED | digital in | 1 fast mode, 0 low-power mode (every biased branch at 1/8). May change in use; each mode's delay limit holds for a 50 mV droop that starts 20 ns after a change, either way (modes_speed bench, rows modes_settle_fast and modes_settle_lp), and FLAG does not cross vdd/2 during a change with the rail held 50 mV either side of the trip (modes_speed_crossings) |
| FLAG | digital out | 1 while VSENSE is below the trip point (with HYST, until it rises 20*HYST mV above it), and while IBIAS is absent (from under 1 us after VDDA is up: modes bench, row modes_noibias); drives 50 fF, beside the decode's one buffer input (2.3 fF) |
| VSENSE2 | analog in | the second sensed rail, top of channel B's string, 0 to 1.32 V, independent of VDDA and VSENSE; its string draws 11.9 to 14.8 uA at 1.32 V, with EN2 at 0 as well (en2_current bench) |
| TAP2[3:0] | static digital in | channel B's trip point 0.80 + 0.02*TAP2 V |
| EN2 | static digital in | 1 turns channel B on; 0 switches its mirror off (at most 1.49 uA of VDDA current, at ff 1.08 V 105 C: row en2_off_current) and holds FLAG2 at 0. After EN2 rises, FLAG2 reads 1 until channel B is biased (up to 45 ns fast, 329 ns low power), and a droop 1 us later is flagged within the delay limits (row en2_settle_fast; en2 bench) |
| FLAG2 | digital out | as FLAG, for VSENSE2, HYST shared; 0 while EN2 is 0, and 1 with EN2 at 1 while IBIAS is absent (row b_noibias); drives 50 fF, beside the decode's one buffer input |

## Files

- `cells/`: one block a file. Hand-written: `bias.sp` (the IBIAS diode and channel A's mirror),
  `bias2.sp` (channel B's mirror), `preamp.sp`, `buffer.sp`, `core.sp`, `tap_mux.sp`,
  `vref_filter.sp`, `flag_gate.sp`, `droop_detector.sp` (top level, with channel B's level
  `channel_b`). Generated, with their generators beside them:
  `tap_decode.sp` (by `tap_decode.py`: Yosys maps `rtl/tap_decode.sv` and `rtl/tap_channel.sv`
  to sg13g2 cells) and `tap_string.sp` (by `tap_string.py`).
- `rtl/tap_channel.sv`: one channel's TAP, HYST and SPEED decode; `rtl/tap_decode.sv` places it
  for each channel and adds EN2 (synthesisable SystemVerilog). The mapper keeps each channel a
  module of its own through ABC, so both get the same cells.
- `layout/core.py`: the drawn core (preamp and buffer), the kit's SG13_dev PCells placed one at a
  time and wired by explicit paths; `make layout` writes build/layout/core.gds (not committed) and
  `make layout-png` the picture docs/core_layout.png (generated by it, committed beside it).
- `benches/`: plain ngspice decks. On the detector (the extracted core where it is drawn): delay,
  offset, resolve, power, string, function, noise, modes (no IBIAS, IBIAS late, rail at 0 and at
  vsense_max, droop from the top), modes_speed (SPEED changes), taps (every tap), sharing
  `detector.inc`, `tap15.inc`, `tap_select.inc` and `step.inc`. On the schematic of bias,
  preamp and buffer, because they probe device operating points or break a loop inside the
  preamp (devices are renumbered after extraction): headroom, stability (the idle clamp loop),
  balance (trip without mismatch). On the core alone: core_step (signoff/core.toml).
  The hysteresis benches (hyst_width, hyst_delay, chatter, and hyst_loop for the datasheet) share
  `hyst15.inc`; chatter's rail noise is `chatter_noise.inc`, a unit-rms waveform for each of its
  fixed seeds, scaled and chosen by the bench's {rms} and {seed}, generated by `chatter_noise.py`
  and committed beside it. `detector.inc` places channel A on the bench's nodes with
  channel B off; `detector_b.inc` places channel B on the same nodes with channel A on, so that
  `step.inc`, `offset.inc` and `function.inc` serve both. Channel B's benches: b_delay, b_offset,
  b_function, power_two (both channels on), crosstalk (channel B's trip while channel A toggles),
  en2 (EN2 off, on and without IBIAS), en2_current (channel B on a supply of its own with EN2 at
  0) and vref_noise (the VREF filter's kT/C in .noise).
- `droop/`: `gmid.py` (sweeps and tables), `size.py` (the sizing table of every transistor, held
  against the netlists, and the headroom rule), `layout_rules.py` (LU.b and the wide-line spacing
  measured on the drawn core), `model.py` (offset, delay and noise from block runs; as the model
  bench, `python3 -m droop.model` under signoff, it makes its block runs and the transistor delay at
  50 mV at the corner and prints delay_error_pct).
- `benches/logic.py` with `tap_decode_tb.sv` and `tap_decode_reset_tb.sv`: the logic's Icarus
  bench of the RTL against a reference model (every code of its 14 inputs, both channels) and
  the reset test on the Yosys mapping and on the committed netlist, with the kit's cell models.
- `flow/`: `run.py` runs ORFS (in $FLOW_HOME) on tap_decode with `config.mk` and
  `tap_decode.sdc` (a virtual clock, input and output delays, slow and fast corners, 5 % derate)
  and prints violations, slack_slow_ns and slack_fast_ns.
- `benches/points.sp` with `sweeps/points.toml`: transistor points beside the model's curves
  (`make model-points`, outside CI).
- `docs/datasheet.md` with `docs/plots/` (generated by `docs/plots.py` from `make datasheet`,
  committed beside it) and `docs/tables.py` (types the electrical table from a sign-off run).
- `tests/`: pytest, with its inputs in `tests/cases/`; `tests/faults/` the planted faults that
  the sign-off applies to a copy (mirror_side, core_without_ties, pair_ninth, tap_bits_swapped,
  hyst_subtracts, tap2_from_tap).
- `signoff/`: `droop.limits.toml` (the specification's locked rows, an equal copy), `droop.toml`
  (cells, benches, faults, the project's own rows), `core.toml` (the drawn core: DRC, LVS,
  extraction, one row), `pending` (what is not met or not built yet).
- `sweeps/`: configurations for runs outside CI, `crossings.toml` (`make crossings`) and
  `mismatch.toml` (`make mismatch`), whose results are in docs/crossings.md with those of `make
  hysteresis` and `make second-rail`, and `loop.toml` (the datasheet's hysteresis loop).
- `docs/failures.md` (design failures, cause and fix), `docs/crossings.md` (crossings and
  mismatch runs), `doc/design_review.rst` (the design review's table).

## Running it

The sign-off tool `signoff` is needed on PATH, with ngspice 45, Yosys, KLayout (with the kit's
DRC deck), Magic, Netgen, Icarus Verilog, OpenROAD and OpenSTA, ORFS in $FLOW_HOME and the IHP
SG13G2 kit in $PDK_ROOT. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that fails is on the pending list.

Set up and run the main job (tables, generated netlists, the whole sign-off):

    python3 -m venv .venv && .venv/bin/python -m pip install numpy pytest klayout
    make tables signoff

CI (`.ci/run`) installs the Python packages (and Icarus and patch from Debian's packages where
missing), builds the netlists and the drawn core, runs the tests, the layout measurement and both
sign-offs, and prints signoff/pending. On a clean clone of commit 1f1e001 with an empty HOME it
took 3044 s (51 minutes) on 8 cores and 17,546 s of CPU (user time), over the 30 minutes and the
12,000 s it aims at (listed in signoff/pending as ci:wall_time and ci:cpu_time). The time by
configuration: signoff/core.toml under a minute; signoff/droop.toml's spec check 1985 s with all
eight cores busy to its end, its faults check 961 s, where signoff runs each fault's rows on two
cores and the offset fault's 100 runs set the length (956 s); the build, tests and layout
measurement the rest. The one-channel macro took 1982 s (commit 94de6e8) and 7,405 s of CPU
(fb54aba): every detector bench now simulates both channels, about 1,300 transistors against
640, two thirds of them the decode's kit cells. Its last lines were SIGNOFF PASS for core and
SIGNOFF OPEN for droop (what fails is on the pending list). The transient benches step by
truncation error at trtol 1, at most 0.5 ns through the edges and 5 ns where a run waits for a
level, and ngspice's KLU solver runs every deck but those with .noise: with the 50 ps steps and
Sparse of before (CI run of a61e464), the one-channel spec check alone took 2682 s.

Since that run the decode gives only SEL: the mux gates each PMOS half from the complement its own
gate driver makes (SN), so the decode's 19 SELB outputs of each channel are gone. The macro now
has 995 transistors against 1,299 (the decode's kit cells 552 against 856), and one run took, at
tt (ngspice's elapsed time, one thread each, runs of the old and the new cells): delay 14.7 and
30.1 s against 20.3 and 39.0 s (fast, low power), function 105.8 and 133.6 s against 138.2 and
169.9 s, about a quarter less. CI has not been run on it; ci:cpu_time stays in signoff/pending.

Run the tests (the README's test command, which CI calls):

    make test

Draw the core and measure LU.b and the wide-line spacing on it (CI runs both):

    make layout layout-rules

One bench at one corner while designing: `make sim BENCH=delay CORNER=ss_cold`.

Runs outside CI whose results are recorded in docs/crossings.md: `make hysteresis` (the
hysteresis rows at every corner of the configuration in both modes, and the width at every tap),
`make second-rail` (channel B's rows at every corner in their modes, and its offset in both
modes), `make crossings` (nine more corners at the crossings of the specification's ranges) and
`make mismatch` (the fast delay over 20 mismatch samples at ss_hot).

The datasheet's runs and plots, outside CI (matplotlib is needed in the virtual environment):

    .venv/bin/python -m pip install matplotlib
    make datasheet

It runs the model bench at every corner, the offset bench at tt and the transistor points
(`make model-points`), then docs/plots.py. `python3 docs/tables.py build/signoff/droop` types the
electrical table from a sign-off run.
