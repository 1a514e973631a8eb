# Crossings and mismatch

Runs outside CI of the project's benches at the crossings of the specification's ranges, and of
the fast delay over mismatch. Each figure below is typed from the run named beside it; the runs
write under build/ (not committed). The detector benches (delay, power, function, offset) run on
the extracted core (capacitance extraction of layout/core.py); headroom and balance on the
schematic of bias, preamp and buffer; string on the schematic of string and mux.

## The crossings

sweeps/crossings.toml is signoff/droop.toml with nine more corners (vsense_max 1.32 V at each):

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| sf_cold_lo | sf | 1.08 V | -40 C | typical |
| sf_hot_lo | sf | 1.08 V | 105 C | typical |
| sf_hot_hi | sf | 1.32 V | 105 C | typical |
| fs_cold_hi | fs | 1.32 V | -40 C | typical |
| fs_hot_lo | fs | 1.08 V | 105 C | typical |
| fs_hot_hi | fs | 1.32 V | 105 C | bcs |
| ff_hot_lo | ff | 1.08 V | 105 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

ff_hot_lo and fs_hot_hi are also corners of signoff/droop.toml itself, so every row without a
corner list is judged there in CI as well. Both now take bcs passives (signoff/droop.toml): at
fs_hot_hi the delay bench (run with each passive set, on the cells before the mux's gate
drivers) gave 2.80 and 9.40 ns (fast, low power) with bcs, 2.79 and 9.30 ns
typical and 2.78 and 9.21 ns with wcs, so the slowest set was kept; ff_hot_lo takes the fast
passives of ff_cold.

`make crossings` was run again on the cells and benches of commit c324c40 (the compensated nodes,
the speed-up plate, the IBIAS plate behind 20 kOhm and the decode without SELB; build/crossings).
At the nine crossings: delay_fast at most 3.25 ns and delay_lp 9.52 ns (ss_hot_bcs, fs_hot_hi),
channel B's delay 3.35 and 9.53 ns there, power_fast at most 599 uW and power_lp 94.8 uW,
headroom at least 31.1 mV (sf_hot_hi, fast), function 32 of 32 everywhere, string current at
most 14.5 uA, channel B's off current at most 1.49 uA, the trip without mismatch -1.87 to
+1.63 mV at the rail, and balance_offset -0.609 mV at sf_hot_hi, fast, against +-0.5 mV (the
listed miss, as before). The tables below are of the earlier run.

The runs below are on the cells and benches of commit ad92d20: two channels, each channel's VREF
filter, 2 pF on the IBIAS line and the decode mapped a channel at a time, with channel B off
(EN2 at 0) in the detector benches and on in b_delay and en2_current. The runs before them were
on the cells of 94de6e8 (one channel) and f9fe68b; the changes since are noted under each table.

`make crossings` runs, in this order (CROSSINGS is the list above):

    signoff sim sweeps/crossings.toml string --corner $(CROSSINGS) --out build/crossings/string -j 7
    signoff sim sweeps/crossings.toml headroom delay power function b_delay en2_current --corner $(CROSSINGS) --out build/crossings/detector -j 7
    signoff sim sweeps/crossings.toml offset --samples 0 --corner $(CROSSINGS) --at fast=0,1 --out build/crossings/trip -j 7
    signoff sim sweeps/crossings.toml balance --corner $(CROSSINGS) --out build/crossings/balance -j 7

### Detector, fast mode (SPEED 1)

| corner | delay, falling rail (FLAG rises) | delay, rising rail (FLAG falls) | headroom margin | power | function | channel B's delay |
|---|---|---|---|---|---|---|
| sf_cold_lo | 2.20 ns | 2.67 ns | 112.2 mV | 453 uW | 32 of 32 | 2.75 ns |
| sf_hot_lo | 2.43 ns | 3.05 ns | 34.9 mV | 471 uW | 32 of 32 | 3.12 ns |
| sf_hot_hi | 2.25 ns | 2.79 ns | 31.1 mV | 596 uW | 32 of 32 | 2.84 ns |
| fs_cold_hi | 2.01 ns | 2.20 ns | 130.0 mV | 583 uW | 32 of 32 | 2.25 ns |
| fs_hot_lo | 2.49 ns | 2.95 ns | 66.0 mV | 465 uW | 32 of 32 | 3.02 ns |
| fs_hot_hi | 2.40 ns | 2.75 ns | 66.2 mV | 595 uW | 32 of 32 | 2.80 ns |
| ff_hot_lo | 2.26 ns | 2.69 ns | 63.3 mV | 484 uW | 32 of 32 | 2.75 ns |
| ss_hot_bcs | 2.74 ns | 3.40 ns | 42.3 mV | 455 uW | 32 of 32 | 3.50 ns |
| ff_cold_wcs | 1.75 ns | 2.04 ns | 133.8 mV | 599 uW | 32 of 32 | 2.08 ns |

### Detector, low-power mode (SPEED 0)

| corner | delay, falling rail (FLAG rises) | delay, rising rail (FLAG falls) | headroom margin | power | function | channel B's delay |
|---|---|---|---|---|---|---|
| sf_cold_lo | 7.31 ns | 7.90 ns | 185.4 mV | 73.5 uW | 32 of 32 | 7.98 ns |
| sf_hot_lo | 7.96 ns | 8.62 ns | 144.4 mV | 79.2 uW | 32 of 32 | 8.67 ns |
| sf_hot_hi | 7.97 ns | 8.62 ns | 141.5 mV | 94.5 uW | 32 of 32 | 8.65 ns |
| fs_cold_hi | 8.16 ns | 7.51 ns | 184.0 mV | 85.5 uW | 32 of 32 | 8.17 ns |
| fs_hot_lo | 9.19 ns | 8.18 ns | 155.5 mV | 78.3 uW | 32 of 32 | 9.23 ns |
| fs_hot_hi | 9.46 ns | 8.36 ns | 154.3 mV | 94.9 uW | 32 of 32 | 9.47 ns |
| ff_hot_lo | 7.95 ns | 7.55 ns | 166.6 mV | 84.5 uW | 32 of 32 | 7.97 ns |
| ss_hot_bcs | 9.43 ns | 9.53 ns | 133.2 mV | 78.8 uW | 32 of 32 | 9.63 ns |
| ff_cold_wcs | 6.80 ns | 6.85 ns | 200.5 mV | 87.2 uW | 32 of 32 | 6.88 ns |

Delay: 50 mV overdrive at TAP 15 (delay bench). Headroom: the least saturation margin of pair and
tail at the trip point and 100 mV either side (headroom bench). Power: the larger FLAG state
(power bench). Function: the 16 taps each way (function bench).

The rows judged by that run: delay_fast met (at most 3.40 ns, ss_hot_bcs, against 4 ns);
delay_lp met (at most 9.53 ns, ss_hot_bcs, against 40 ns); power_fast met (599 uW, ff_cold_wcs,
against 800 uW); power_lp met (94.9 uW, fs_hot_hi, against 100 uW); headroom and headroom_hot met
(least 31.1 mV, sf_hot_hi, fast); function_typical and function_corners met (32 at every point);
delay_fast_stretch missed (2 ns; a stretch row, as in CI). Channel B: b_delay_fast met (at most
3.50 ns, ss_hot_bcs), b_delay_lp met (at most 9.63 ns, ss_hot_bcs); en2_off_current met (at most
1.49 uA at ff_hot_lo, 0.59 uA at sf_hot_hi, 0.53 uA at sf_hot_lo, under 0.09 uA at the other
crossings, the same in both modes), and channel B's string drew 12.2 to 14.5 uA from VSENSE2 at
1.32 V with EN2 at 0. The least headroom, 31.1 mV at sf 1.32 V 105 C, is above the row's 0 mV and
the 30 mV that droop.size asks of the design at ss_cold and ss_hot; the sizing rule is not run at
sf. Against the one-channel cells of 94de6e8 the rising-rail edge came 0.02 to 0.06 ns faster
(3.46 to 3.40 ns at ss_hot_bcs, fast): the VREF plate now behind 5 kOhm still holds part of the
falling edge's kick 100 ns later (design review, finding 18); the low-power power rose by up to
2 uW (82.5 to 84.5 uW at ff_hot_lo), channel B's off current. On the cells of f9fe68b the same run
gave at most 3.37 and 9.55 ns (ss_hot_bcs) and 29.2 mV of headroom.

### String (schematic of string and mux)

| corner | string current | worst tap ratio error | VTAP step error 1 ns after the rail step |
|---|---|---|---|
| sf_cold_lo | 13.34 uA | 117.5 ppm | -1.99 % |
| sf_hot_lo | 13.07 uA | 117.5 ppm | -1.16 % |
| sf_hot_hi | 13.07 uA | 117.5 ppm | -0.88 % |
| fs_cold_hi | 13.34 uA | 117.5 ppm | -0.87 % |
| fs_hot_lo | 13.07 uA | 117.5 ppm | -0.89 % |
| fs_hot_hi | 14.48 uA | 117.5 ppm | -1.92 % |
| ff_hot_lo | 14.48 uA | 117.5 ppm | -1.90 % |
| ss_hot_bcs | 14.48 uA | 117.5 ppm | -2.62 % |
| ff_cold_wcs | 12.16 uA | 117.5 ppm | +0.02 % |

string_current met: at most 14.48 uA (ss_hot_bcs, and ff_hot_lo and fs_hot_hi with their bcs
passives) against 20 uA. The worst ratio error, 117.5 ppm at every corner, is at T12: the string
with T16 to T18 is a new set of whole units from tap_string.py (94.9 ppm on the string before
them). The VTAP step error 1 ns after the rail step grew from -1.16 to -2.62 % at ss_hot_bcs; the
mux's 18 unselected dummy switches put their gate capacitance on VTAP (not run apart).

### Trip without mismatch

Offset bench with no mismatch (`--samples 0`): the rail's trip point less 1.10 V, TAP 15, at the
corner's own supply (a 2 mV sweep finds it, a 0.25 mV one places it). Balance bench: the trip of
bias, preamp and buffer alone, at the pair's input (the project's row balance_offset,
+-0.5 mV).

| corner | trip at the rail, fast | trip at the rail, low power | balance, fast | balance, low power |
|---|---|---|---|---|
| sf_cold_lo | +0.12 mV | +1.12 mV | +0.00 mV | +0.30 mV |
| sf_hot_lo | -1.12 mV | -0.37 mV | -0.37 mV | -0.15 mV |
| sf_hot_hi | -1.87 mV | -0.07 mV | -0.61 mV | -0.05 mV |
| fs_cold_hi | -0.38 mV | +1.62 mV | -0.17 mV | +0.49 mV |
| fs_hot_lo | -0.38 mV | -0.37 mV | -0.19 mV | -0.13 mV |
| fs_hot_hi | -1.37 mV | -0.06 mV | -0.45 mV | -0.05 mV |
| ff_hot_lo | -1.37 mV | -0.62 mV | -0.46 mV | -0.23 mV |
| ss_hot_bcs | -0.07 mV | +0.07 mV | -0.05 mV | -0.05 mV |
| ff_cold_wcs | -1.09 mV | +1.38 mV | -0.35 mV | +0.42 mV |

Before XMKP2 the balance bench gave 0.97 mV at fs_cold_hi and 0.89 mV at ff_cold_wcs in low-power
mode (and 0.89 mV at ff_cold, a corner of the configuration, in CI). The trip at the rail now
lies within -1.87 to +1.62 mV (before XMKP2 and the hysteresis: -1.13 to +3.13 mV). Missed:
balance_offset at sf 1.32 V 105 C, fast (-0.61 mV), after three attempts (docs/failures.md, trip
shift from the VBP leaker); it stands in signoff/pending as crossings:balance_offset. The balance
figures are the same as in the runs on the cells with XMKP2 before the hysteresis and on the
one-channel cells of 94de6e8: the balance bench has no string, mux or decode, and the IBIAS line's
2 pF does not move a DC trip. The trip at the rail is the same as on 94de6e8 to the 0.01 mV.

## Mismatch of the fast delay

`make mismatch`:

    signoff sim sweeps/mismatch.toml delay --corner ss_hot --samples 20 --out build/mismatch -j 4

Run with -j 8 (which changes only how many runs go at once) on the cells and benches of commit
94de6e8: 20 mismatch samples of the extracted core's detector at ss_hot (ss, 1.08 V, 105 C, wcs
passives), fast mode, TAP 15, 50 mV overdrive, with signoff's fixed seeds. Without mismatch:
3.44 ns on the rising-rail edge (FLAG falls), 2.69 ns on the falling-rail edge; low power
9.36 ns. Over the samples the slower edge (rising rail) lies between 3.28 and 3.72 ns, mean 3.45
ns, sigma 0.136 ns; the falling rail between 2.56 and 2.78 ns, sigma 0.067 ns. The row
delay_fast_mismatch of sweeps/mismatch.toml (mean and 3 sigma, at most 4 ns) is met at 3.86 ns:
the fast delay of a 3 sigma part at the slowest corner.

On the cells of f9fe68b (before the VBP2 leaker XMKP2 and the hysteresis), with the benches'
50 ps steps, the same run gave 3.36 ns without mismatch, 3.14 to 3.66 ns over the samples
(sigma 0.147 ns), and 3.79 ns for the row: the hysteresis's mux and its load on VTAP moved the
nominal edge by 0.08 ns, the 3 sigma part by 0.07 ns.

## Hysteresis

`make hysteresis` (outside CI; CI judges the same rows at tt and at each row's worst corner
below) ran, on the cells of commit c0a7f6a with the extracted core:

    signoff sim signoff/droop.toml hyst_width hyst_delay chatter --corner $(CORNERS) --out build/hysteresis/rows -j 8
    -signoff sim signoff/droop.toml chatter --corner $(CORNERS) --at hyst=0,1 --at fast=0 --out build/hysteresis/chatter_lp -j 8
    signoff sim signoff/droop.toml hyst_width --corner tt --at tap=0,1,2,...,15 --at hyst=1,2,3 --at fast=0,1 --out build/hysteresis/taps -j 8
    signoff sim signoff/droop.toml hyst_width --corner ss_cold,ss_hot --at tap=0,1,2,...,15 --at hyst=1,2,3 --at fast=1 --out build/hysteresis/taps_slow -j 8

The target now runs chatter apart from the first line, over the widened chatter cases, last (see
Chatter below):

    -signoff sim signoff/droop.toml chatter --corner $(CORNERS) $(CHATTER) --at hyst=0 --out build/hysteresis/chatter_hyst0 -j 8
    signoff sim signoff/droop.toml chatter --corner $(CORNERS) $(CHATTER) --at hyst=1 --out build/hysteresis/chatter -j 8

with CHATTER = --at seed=7,11,13 --at ramp=20,60 --at rms=2,3 --at fast=1.

CORNERS is the six corners of signoff/droop.toml. The rows run at TAP 15, each at its own HYST
codes and in both modes (chatter in fast mode). Width: the rail's rise from the droop-edge trip
to the release less 20*HYST mV, from ramps at 5 mV/us (hyst_width). Trip shift: the droop-edge
trip at HYST 3 less the one at HYST 0, same ramp. Width at HYST 0: both edges' lag behind that
ramp. Droop delay: 50 mV below the trip at HYST 3. Release delay: a rail step from 100 mV below
the trip to 50 mV above the release threshold, to FLAG's 50 % point (hyst_delay).

It has not been run again on the two-channel cells of ad92d20, whose channel A has each channel's
VREF filter and the IBIAS line's 2 pF but the same decode cells (design review, findings 18 and
19): the figures below are of c0a7f6a. On ad92d20 the chatter bench gave 0 extra edges at tt and
ss_hot (HYST 1, fast), and channel B's release runs are under Second rail; the CI run judges the
hysteresis rows at tt and their worst corner (README).

### Fast mode (SPEED 1)

| corner | width less 20*HYST, HYST 1 / 2 / 3 | trip shift, HYST 3 | width at HYST 0 | droop delay, HYST 3 | release delay, HYST 1 / 2 / 3 |
|---|---|---|---|---|---|
| tt | +0.106 / +0.013 / +0.041 mV | +0.001 mV | 0.112 mV | 2.11 ns | 3.00 / 3.40 / 3.80 ns |
| ss_cold | +0.181 / +0.111 / +0.163 mV | +0.010 mV | 0.159 mV | 2.55 ns | 3.47 / 3.90 / 4.33 ns |
| ss_hot | +0.113 / +0.022 / +0.054 mV | +0.005 mV | 0.112 mV | 2.69 ns | 3.89 / 4.34 / 4.78 ns |
| ff_cold | +0.101 / +0.003 / +0.027 mV | +0.000 mV | 0.112 mV | 1.79 ns | 2.44 / 2.81 / 3.17 ns |
| ff_hot_lo | +0.106 / +0.003 / +0.020 mV | +0.000 mV | 0.123 mV | 2.27 ns | 3.12 / 3.50 / 3.88 ns |
| fs_hot_hi | +0.113 / +0.010 / +0.026 mV | +0.000 mV | 0.130 mV | 2.40 ns | 3.15 / 3.52 / 3.89 ns |

### Low-power mode (SPEED 0)

| corner | width less 20*HYST, HYST 1 / 2 / 3 | trip shift, HYST 3 | width at HYST 0 | droop delay, HYST 3 | release delay, HYST 1 / 2 / 3 |
|---|---|---|---|---|---|
| tt | +0.329 / +0.259 / +0.310 mV | +0.004 mV | 0.310 mV | 7.90 ns | 8.49 / 8.86 / 9.22 ns |
| ss_cold | +0.385 / +0.315 / +0.366 mV | +0.017 mV | 0.361 mV | 8.75 ns | 8.81 / 9.20 / 9.58 ns |
| ss_hot | +0.345 / +0.252 / +0.281 mV | +0.007 mV | 0.346 mV | 9.28 ns | 9.86 / 10.27 / 10.66 ns |
| ff_cold | +0.305 / +0.251 / +0.319 mV | -0.002 mV | 0.271 mV | 6.91 ns | 7.44 / 7.78 / 8.12 ns |
| ff_hot_lo | +0.311 / +0.219 / +0.249 mV | +0.000 mV | 0.315 mV | 7.97 ns | 8.03 / 8.40 / 8.75 ns |
| fs_hot_hi | +0.345 / +0.264 / +0.304 mV | +0.000 mV | 0.339 mV | 9.49 ns | 8.84 / 9.21 / 9.57 ns |

Rows judged by that run (all at TAP 15): hyst_width_error met (+0.003 to +0.385 mV, worst
ss_cold, low power, HYST 1, against +-1 mV); hyst_trip_shift met (-0.002 to +0.017 mV, ss_cold,
low power, against +-0.5 mV); hyst_droop_fast met (at most 2.69 ns, ss_hot); hyst_droop_lp met
(at most 9.49 ns, fs_hot_hi); hyst_release_fast met (at most 3.89 ns, ss_hot, against 4 ns);
hyst_release_lp met (at most 9.86 ns, ss_hot); hyst_release_fast_all (stretch) missed at HYST 2
and 3 at ss_hot (4.34 and 4.78 ns) and at HYST 3 at ss_cold (4.33 ns), under 4 ns at the other
four corners; hyst_release_edges 1 in all 36 runs. The release at HYST 2 and 3 reads the rail
through T17 and T18, which the string's capacitors do not compensate (doc/design_review.rst,
R21).

Each hyst_width run took 5,000 to 5,200 transient steps and each hyst_delay run 4,500 (fast) to
16,600 (low power) (ngspice's data rows).

That run used the benches as they were then: hyst_width at a 2 ns largest step, hyst_delay (through
step.inc) at 50 ps and trtol 7, both on ngspice's Sparse solver. The benches now step by truncation
error at trtol 1 up to 5 ns (hyst_width) and 0.5 ns (hyst_delay), on KLU; the target was not run
again with them. The CI run of 94de6e8 judges the same rows at tt and at each row's worst corner
above with the new steps: the width errors and trip shifts come out the same to the microvolt at
tt and ss_cold in both modes (2,460 to 2,550 steps a run); the fast delays differ by at most
0.02 ns (droop 2.10 and 2.69 ns, release at HYST 1 to 3 2.99, 3.39 and 3.78 ns at tt and 3.88,
4.32 and 4.76 ns at ss_hot) and the low-power ones by at most 0.07 ns (droop 7.88 ns at tt,
9.45 ns at fs_hot_hi; release 8.44 ns at tt, 9.79 ns at ss_hot), each a little faster.

### Chatter

FLAG's crossings of vdd/2 beyond one rise and one fall on the former noisy ramp (60 mV/us from
30 mV above the release threshold to 30 mV below the trip and back, 2 mV rms of seeded rail noise
in 1 ns steps, seed 7), cells of c0a7f6a:

| corner | fast, HYST 1 | fast, HYST 0 | low power, HYST 1 | low power, HYST 0 |
|---|---|---|---|---|
| tt | 0 | 2 | 0 | 0 |
| ss_cold | 0 | 0 | 0 | 0 |
| ss_hot | 0 | 2 | 0 | 0 |
| ff_cold | 0 | 2 | 0 | 0 |
| ff_hot_lo | 0 | 0 | 0 | 0 |
| fs_hot_hi | 0 | 0 | 0 | 0 |

chatter_extra_edges is met (0 at HYST 1 at every corner); chatter_edges_hyst0, printed, is 2 at
tt, ss_hot and ff_cold in fast mode. In low-power mode no extra edge appears at either code;
those runs are outside the rows, which are fast mode (the second command's verdict is not the
target's). Each chatter run took 10,500 to
14,000 steps.

Before the dummy switches of the mux (cells of 8537881) the same runs gave 4 extra edges at HYST 0
at tt and ss_hot and 2 at ff_cold, and 0 at HYST 1: the count at HYST 0 moved with the mux's change, and is a printed figure,
not a limit.

#### Widened chatter bench

The bench now takes the noise's seed ({seed}: 7, 11 or 13, each a unit-rms waveform in
benches/chatter_noise.inc, seed 7 the former draw), the ramp ({ramp}, mV/us) and the noise's rms
({rms}, mV), and ramps at its rate only through +-5 rms about the trip point on the way down and
about the release threshold on the way up, moving at 1 mV/ns in between, where the rail stays at
least 5 rms from the threshold that FLAG could cross (benches/chatter.sp's header). At HYST 1 a
run is 0.81, 1.14, 2.14 and 3.14 us long at 60 mV/us with 2 and 3 mV rms and at 20 mV/us with 2
and 3 mV rms; the former span was 2.77 us at 60 mV/us.

Run on the cells of 80dce3b with the extracted core, fast mode, at tt and ss_hot only (two cores):
`signoff sim signoff/droop.toml chatter --corner tt,ss_hot` (the rows' own points: build/runs/ci),
then the same with `--at fast=1 --at hyst=1` or `--at hyst=0` and the seeds, ramps and rms of the
table (build/runs/h1_*, build/runs/h0_*). FLAG's extra edges:

| seed | ramp | rms | tt, HYST 1 | ss_hot, HYST 1 | tt, HYST 0 | ss_hot, HYST 0 |
|---|---|---|---|---|---|---|
| 7 | 60 mV/us | 2 mV | 0 | 0 | 4 | 2 |
| 7 | 60 mV/us | 3 mV | 0 | 0 | 8 | 6 |
| 7 | 20 mV/us | 2 mV | 0 | 0 | 6 | 4 |
| 7 | 20 mV/us | 3 mV | 0 | 0 | 14 | 8 |
| 11 | 60 mV/us | 2 mV | 0 | **2** | 2 | 2 |
| 11 | 60 mV/us | 3 mV | 0 | **2** | 10 | 4 |
| 11 | 20 mV/us | 2 mV | 0 | 0 | 16 | 4 |
| 11 | 20 mV/us | 3 mV | 0 | 0 | 24 | 24 |
| 13 | 60 mV/us | 2 mV | 0 | 0 | 4 | 6 |
| 13 | 60 mV/us | 3 mV | 0 | 0 | 6 | 2 |
| 13 | 20 mV/us | 2 mV | 0 | **4** | 16 | 16 |
| 13 | 20 mV/us | 3 mV | 0 | 0 | 18 | 12 |

At HYST 1, chatter_extra_edges (0) is met in all 12 cases at tt and in 9 of 12 at ss_hot; the
misses (bold) are listed: seed 11 at 60 mV/us with 2 and with 3 mV rms (2 extra edges) and seed 13
at 20 mV/us with 2 mV rms (4). The CI cases, seed 7 at 60 mV/us and 2 mV rms (chatter_extra_edges)
and at 20 mV/us and 3 mV rms (chatter_extra_edges_slow), read 0 at both corners. In the seed 13 run
the droop-edge hand-over undid a decision that had brought FLAG only to 0.90 V (SEL15 fell 0.5 ns
before SEL16 rose, VTAP floated 3.1 mV up), and the release hand-over kicked VTAP 7 mV down for 0.5
ns and made a 1 ns runt; in the seed 11 run at 60 mV/us and 2 mV rms a 1 ns noise dip carried FLAG
to 0.60 V and back before the decode had moved VTAP at all (docs/failures.md, design review finding
21). At HYST 0 the windowed ramps give 2 to 24 extra edges; chatter_edges_hyst0 (seed 7, 60 mV/us,
2 mV rms) reads 4 at tt and 2 at ss_hot, against 2 at both in the CI run of 1f1e001 on the former
span: the windows move the noise against the ramp, so the printed count moves with them.

Steps a run (ngspice's data rows) at HYST 1: about 4,200 at 60 mV/us and 2 mV rms, 5,900 at 3 mV
rms, 10,900 at 20 mV/us and 2 mV rms and 15,900 at 3 mV rms; run times two at once on a shared
machine 87 to 116, 141 to 153, 213 to 243 and 340 to 359 s. Not run: the other four corners of
`make hysteresis` (ss_cold, ff_cold, ff_hot_lo, fs_hot_hi) and low power with the new cases.

On the cells of a257b05 (the compensated nodes and the speed-up plate, before the decode lost its
SELB outputs) the same HYST 1 sweep at ss_hot (signoff sim, four runs at once, build/me/chw) gave
2 extra edges in 4 of the 12 cases: seed 13 at 20 mV/us and 2 mV rms, seed 11 at 20 mV/us and
3 mV rms, and seeds 7 and 13 at 60 mV/us and 3 mV rms; 0 in the other eight. The misses moved
between cases with the string's change rather than going away. On the cells of fc492f4 and
d51ab71 the CI runs give chatter_extra_edges 0 at tt and ss_hot and chatter_extra_edges_slow 2 at
tt and 0 at ss_hot. At the other four corners (ss_cold, ff_cold, ff_hot_lo, fs_hot_hi) on the
cells of 84a208a both CI cases read 0 (signoff sim chatter, HYST 1, fast), and hyst_delay at HYST 1
to 3 in both modes gives one FLAG crossing after every release in all 24 runs, fast releases of at
most 3.06 ns (fs_hot_hi, HYST 3) and T17's step error -1.23 to +0.16 % at HYST 2. The rest of the
sweep (seeds 11 and 13, the other ramps and rms) was not run at those corners or at tt on these
cells.

#### With the decision kick

On the cells of edf8772 (the core's decision kick and the 10 x 10 um speed-up plate; the kick
was reverted because its stacks conduct at DC near FLAG's midpoint, docs/failures.md) the HYST 1
sweep of `make hysteresis` was run at all six corners, fast mode (signoff sim chatter with
`--at seed=7,11,13 --at ramp=20,60 --at rms=2,3 --at fast=1 --at hyst=1`, six runs at once;
build/me/w6sweep for ss_hot, build/me/w6sweep5 for the other five). FLAG's extra edges:

| seed | ramp | rms | tt | ss_cold | ss_hot | ff_cold | ff_hot_lo | fs_hot_hi |
|---|---|---|---|---|---|---|---|---|
| 7 | 60 mV/us | 2 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 7 | 60 mV/us | 3 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 7 | 20 mV/us | 2 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 7 | 20 mV/us | 3 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 11 | 60 mV/us | 2 mV | 0 | 0 | 0 | 0 | 0 (rerun) | 0 |
| 11 | 60 mV/us | 3 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 11 | 20 mV/us | 2 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 11 | 20 mV/us | 3 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 13 | 60 mV/us | 2 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 13 | 60 mV/us | 3 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 13 | 20 mV/us | 2 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| 13 | 20 mV/us | 3 mV | 0 | 0 | 0 | 0 | 0 | 0 |

chatter_extra_edges held at every point with the kick: 0 in all 72 cases. One run, ff_hot_lo with seed 11 at
60 mV/us and 2 mV rms, stopped at 565 ns on "timestep too small" (node vref) and printed -1; with
the bench's rshunt of 1 TOhm it ran through with 0 (docs/failures.md, a chatter run that stopped
and read as met). The other 71 ran on the bench as it was before rshunt; HYST 0 and low power
were not run on these cells.

### Every tap

hyst_width at every TAP code with HYST 1, 2 and 3 (the rows hold only TAP 15):

| run | runs | FLAG crossings | width less 20*HYST | trip shift, HYST n less HYST 0 |
|---|---|---|---|---|
| tt, fast | 48 | 4 in every run | +0.002 to +0.225 mV | -0.004 to +0.001 mV |
| tt, low power | 48 | 4 in every run | +0.223 to +0.452 mV | -0.006 to +0.004 mV |
| ss_cold, fast | 48 | 4 in every run | +0.079 to +0.330 mV | -0.010 to +0.010 mV |
| ss_hot, fast | 48 | 4 in every run | +0.011 to +0.249 mV | -0.005 to +0.005 mV |

Every run is inside the limits of hyst_width_error and hyst_trip_shift. On the mux as it was
before the dummy switches (cells of 8537881) the tt run gave six crossings in 10 of the 48
fast-mode runs (HYST 1 at TAP 2, 4, 6, 8, 10 and 12; HYST 2 at TAP 1, 4, 5 and 8): the new
switch's turn-on kicked FLAG back at the droop edge (docs/failures.md, droop hand-over kicking
FLAG back at the other taps). The slow-corner runs were added to the target with the fix.

## Every trip code

`make taps` on the cells and benches of commit fc492f4 (the compensated nodes, the speed-up
plate and the decode without SELB) runs the taps bench at every TAP, at the six corners of
signoff/droop.toml, in both modes, on the extracted core:

    signoff sim signoff/droop.toml taps --corner $(CORNERS) --at tap=0,1,...,15 --at fast=0,1 --out build/taps -j 8

Delay at 50 mV overdrive, slower edge, ns:

| corner, mode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | slowest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, fast | 2.28 | 2.54 | 2.55 | 2.33 | 2.54 | 2.54 | 2.39 | 2.56 | 2.56 | 2.43 | 2.56 | 2.57 | 2.48 | 2.57 | 2.58 | 2.51 | 2.58 (TAP 14) |
| ss_cold, fast | 2.55 | 2.80 | 2.80 | 2.58 | 2.78 | 2.78 | 2.61 | 2.77 | 2.76 | 2.63 | 2.75 | 2.75 | 2.65 | 2.74 | 2.74 | 2.66 | 2.80 (TAP 2) |
| ss_hot, fast | 2.97 | 3.24 | 3.24 | 3.02 | 3.23 | 3.23 | 3.06 | 3.24 | 3.23 | 3.10 | 3.23 | 3.23 | 3.14 | 3.23 | 3.24 | 3.17 | 3.24 (TAP 2) |
| ff_cold, fast | 1.84 | 2.09 | 2.10 | 1.89 | 2.10 | 2.10 | 1.94 | 2.10 | 2.10 | 1.99 | 2.11 | 2.11 | 2.03 | 2.12 | 2.13 | 2.06 | 2.13 (TAP 14) |
| ff_hot_lo, fast | 2.43 | 2.68 | 2.68 | 2.48 | 2.68 | 2.68 | 2.52 | 2.69 | 2.69 | 2.56 | 2.69 | 2.69 | 2.60 | 2.70 | 2.70 | 2.63 | 2.70 (TAP 14) |
| fs_hot_hi, fast | 2.47 | 2.70 | 2.71 | 2.54 | 2.72 | 2.72 | 2.60 | 2.74 | 2.75 | 2.65 | 2.76 | 2.77 | 2.70 | 2.78 | 2.79 | 2.74 | 2.79 (TAP 14) |
| tt, low power | 7.40 | 7.63 | 7.65 | 7.51 | 7.68 | 7.69 | 7.61 | 7.75 | 7.77 | 7.71 | 7.81 | 7.84 | 7.90 | 7.96 | 8.02 | 8.07 | 8.07 (TAP 15) |
| ss_cold, low power | 8.19 | 8.45 | 8.45 | 8.26 | 8.45 | 8.46 | 8.33 | 8.48 | 8.49 | 8.39 | 8.50 | 8.51 | 8.45 | 8.54 | 8.55 | 8.53 | 8.55 (TAP 14) |
| ss_hot, low power | 8.51 | 8.75 | 8.78 | 8.66 | 8.83 | 8.86 | 8.79 | 8.93 | 8.97 | 8.92 | 9.03 | 9.06 | 9.09 | 9.16 | 9.22 | 9.27 | 9.27 (TAP 15) |
| ff_cold, low power | 6.57 | 6.79 | 6.80 | 6.65 | 6.81 | 6.82 | 6.72 | 6.85 | 6.87 | 6.79 | 6.89 | 6.91 | 6.90 | 6.95 | 7.00 | 7.05 | 7.05 (TAP 15) |
| ff_hot_lo, low power | 7.38 | 7.58 | 7.60 | 7.50 | 7.65 | 7.68 | 7.61 | 7.74 | 7.77 | 7.72 | 7.82 | 7.85 | 7.82 | 7.91 | 7.94 | 7.93 | 7.94 (TAP 14) |
| fs_hot_hi, low power | 8.64 | 8.84 | 8.88 | 8.83 | 8.98 | 9.03 | 9.01 | 9.13 | 9.19 | 9.18 | 9.28 | 9.34 | 9.35 | 9.44 | 9.49 | 9.52 | 9.52 (TAP 15) |

Every tap meets 4 ns in fast mode and 40 ns in low power at every corner: at most 3.24 ns (TAP 2,
ss_hot) and 9.52 ns (TAP 15, fs_hot_hi). In fast mode the compensated nodes (TAP 0, 3, 6, 9, 12,
15) are the fastest codes and the taps between them lie within 15 ps of each other at ss_hot; on
the old string (commit fb54aba) TAP 7 took 4.50 ns at tt and 5.51 ns at ss_hot.

VTAP's step 1 ns after the rail step against its settled value, each compensated node selected,
fast mode (vtap_step_error_pct, %):

| corner | T0 | T3 | T6 | T9 | T12 | T15 |
|---|---|---|---|---|---|---|
| tt | +0.24 | +0.06 | +0.03 | +0.15 | +0.32 | +0.51 |
| ss_cold | -4.57 | -4.07 | -3.29 | -2.46 | -1.58 | -0.68 |
| ss_hot | -2.28 | -2.10 | -1.63 | -0.98 | -0.39 | +0.23 |
| ff_cold | -0.75 | -0.92 | -0.93 | -0.83 | -0.67 | -0.47 |
| ff_hot_lo | -0.39 | -0.53 | -0.47 | -0.32 | -0.09 | +0.21 |
| fs_hot_hi | -0.15 | -0.31 | -0.33 | -0.23 | -0.07 | +0.13 |

The row node_step_error (+-3 %) holds it at tt and ss_hot, where it is met. At ss_cold VTAP is
later: T0, T3 and T6 step 4.57, 4.07 and 3.29 % short (design review, finding 25); there the
delays are at most 2.80 ns. Between the nodes VTAP's step is later still at 1 ns (down to
-13 % at ss_cold), which the taps' delays above include.

With the speed-up plate at 10 x 10 um (about 150 fF instead of 123 fF; taps bench, fast mode, T0,
T3, ..., T15): at ss_cold T0, T3 and T6 read -3.29, -2.54 and -1.57 % (cells of 2e829e7); T9, T12
and T15 there -0.51, +0.60 and +1.68 %, and at the other five corners every node -1.53 to +1.89 %
(cells of edf8772, the same string, mux and plate, whose core kick acted only after FLAG moved).
T0 at ss_cold stays outside +-3 % (finding 25); at 10.4 x 10.4 um it read -2.74 % but T15 +2.64 %
at ss_hot and T17 +2.70 % on the release at HYST 2.

## Second rail

`make second-rail` was run again on the cells and benches of commit 837a618 (the compensated
nodes, the speed-up plate and the decode without SELB; build/second_rail): every row of channel B
is met at all six corners in both modes. Worst figures: b_delay_fast 3.27 ns (ss_hot),
b_delay_lp 9.53 ns (fs_hot_hi), b_hyst_release_fast 3.38 ns (ss_hot), b_hyst_release_edges 1 in
all 36 runs, b_function 32 of 32 in all 12 runs, power_fast_two 1198 uW (ff_cold) and
power_lp_two 182 uW (fs_hot_hi, against 200 uW; the rows hold at tt), en2_off_current 1.49 uA
(ff_hot_lo), en2_off_flag2 under 0.001 %, en2_settle_fast 2.62 ns (ss_hot), b_noibias 100 %,
crosstalk_trip_shift -0.058 to -0.1425 mV (ss_cold, fast) with no FLAG2 crossing,
vref_filter_noise 0.969 to 1.25, b_offset -8.88 to +9.43 mV (mean and 3 sigma of 50 samples, tt
1.08 V, both modes). The table and notes below are of the earlier run on ad92d20.

`make second-rail` on the cells and benches of commit ad92d20 runs channel B's rows at the six
corners of signoff/droop.toml, each row in its own modes, and channel B's offset (50 samples at
tt, 1.08 V) in both modes. Channel B is judged on the extracted core, its string, mux, mirror,
VREF filter and flag gate as schematics; channel A is on at TAP 15 with its rail 100 mV above its
trip point unless a row says otherwise. CI runs each row at tt and at the corner named in its
reason in signoff/droop.toml. Each figure is one run's; the run times are each run's time from
start to end with eight runs at once.

| corner | b_delay fast (ns) | b_delay low power (ns) | release at HYST 1, fast (ns) | power_two fast (uW) | power_two low power (uW) | en2_off_current (uA) | b_function (of 32) |
|---|---|---|---|---|---|---|---|
| tt | 2.62 | 8.08 | 3.00 | 1043 | 159 | 0.014 | 32, 32 |
| ss_cold | 3.07 | 8.93 | 3.49 | 851 | 135 | 0.0021 | 32, 32 |
| ss_hot | 3.48 | 9.42 | 3.91 | 898 | 145 | 0.080 | 32, 32 |
| ff_cold | 2.09 | 7.05 | 2.43 | 1198 | 175 | 0.018 | 32, 32 |
| ff_hot_lo | 2.75 | 7.97 | 3.11 | 959 | 160 | 1.49 | 32, 32 |
| fs_hot_hi | 2.80 | 9.47 | 3.14 | 1182 | 182 | 0.31 | 32, 32 |

The release column is b_hyst_release_fast (4 ns): channel B at TAP2 15, HYST 1, from 100 mV below
the trip point to 50 mV above the release threshold. FLAG2 crossed vdd/2 exactly once after every
release step, HYST 1 to 3, both modes, at all six corners (b_hyst_release_edges, 36 runs).

The power rows hold at tt (1.6 mW and 200 uW); the other corners are printed. en2_off_current is
the same in both modes to 0.1 %; the figure leaves out channel B's cells in the decode, which stay
on VDDA in the en2_current bench. The string draws 11.9 to 14.8 uA from VSENSE2 at 1.32 V while
EN2 is 0 (en2_current, least at ss_cold and ss_hot, most at ff_cold).

Crosstalk: channel B's trip against channel A toggling its rail +-150 mV about its trip at
20 MHz (crosstalk bench, about 5.3 to 6.8 minutes a run):

| corner | still, fast (mV) | shift, fast (mV) | still, low power (mV) | shift, low power (mV) | FLAG2 crossings |
|---|---|---|---|---|---|
| tt | -0.672 | -0.097 | +0.639 | -0.101 | 0, 0 |
| ss_cold | +0.931 | -0.142 | +1.180 | -0.103 | 0, 0 |
| ss_hot | -0.129 | -0.117 | -0.125 | -0.091 | 0, 0 |
| ff_cold | -1.117 | -0.072 | +1.331 | -0.106 | 0, 0 |
| ff_hot_lo | -1.464 | -0.068 | -0.721 | -0.062 | 0, 0 |
| fs_hot_hi | -1.486 | -0.066 | -0.172 | -0.081 | 0, 0 |

"Still" is channel B's trip at the rail with channel A still, from the mean of the falling and
rising ramp crossings (16 mV/us), less 1.10 V; "shift" is crosstalk_trip_shift (+-1 mV). FLAG2
made no crossing while held 5 mV above the trip with channel A toggling, and no extra edge on any
ramp.

EN2 and IBIAS (en2 bench, about 2.6 to 3.8 minutes a run):

| corner | FLAG2 off, greatest (% of VDDA) | FLAG2 without IBIAS, least (%) | settle, fast (ns) | settle, low power (ns) | FLAG2 valid after EN2, fast (ns) | low power (ns) |
|---|---|---|---|---|---|---|
| tt | < 0.01 | 100 | 2.16 | 7.92 | 35.0 | 230 |
| ss_cold | < 0.01 | 100 | 2.66 | 8.97 | 44.8 | 329 |
| ss_hot | < 0.01 | 100 | 2.79 | 9.34 | 35.4 | 199 |
| ff_cold | < 0.01 | 100 | 1.82 | 6.92 | 31.7 | 229 |
| ff_hot_lo | < 0.01 | 100 | 2.32 | 7.98 | 22.3 | 98.0 |
| fs_hot_hi | < 0.01 | 100 | 2.44 | 9.48 | 29.6 | 164 |

"Settle" is channel B's delay on a 50 mV droop 1 us after EN2 rises (en2_settle_fast holds the
fast column to 4 ns; the low-power column is printed). "Valid" is the time from EN2 rising to
FLAG2's last entry below 10 % of VDDA with the rail 100 mV above the trip: FLAG2 reads 1 while
channel B's mirror starts, because its core rests at 1 without bias. FLAG2 without IBIAS is from
1 us after VDDA is up with EN2 at 1 (b_noibias).

Channel B's offset, 50 samples at tt, 1.08 V, mean and 3 sigma: -8.95 to +8.10 mV in fast mode,
-9.04 to +9.10 mV in low power (b_offset, +-24 mV; CI runs the fast mode). The samples' draws
follow the netlist's device order, so they moved with the decode's mapping: on the cells of
8dd436c (the decode mapped flat) the same run gave -8.87 to +9.29 and -8.49 to +10.30 mV. The VREF filter's
noise over sqrt(kT/C) at its plate is 0.97 to 1.25 (vref_filter_noise).
