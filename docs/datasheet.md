# reckon-droop datasheet

reckon-droop watches a processor's core rail and raises FLAG while the rail is below a trip point
chosen by a static 4-bit code, so that the clock generator can stretch cycles before timing fails.
A second channel, turned on by EN2, watches a second rail with its own code and its own flag.
A static 2-bit code adds hysteresis: FLAG then falls only once the rail has risen 20, 40 or 60 mV
above the trip point. The rail is divided by a 19-tap rppd string, a transmission-gate mux picks
the tap, and a two-stage
continuous-time preamplifier compares it with a 0.35 V reference. Two inverters drive FLAG. A bias
mirror fed from a 5 uA reference current sets every branch, eight times higher in fast mode. The
macro is built on IHP SG13G2 with sg13_lv devices, rppd resistors and cmim capacitors, and every
transistor is sized from gm/ID tables made from ngspice sweeps of the kit's devices.

## Block diagram

```
VSENSE -> tap_string --T[18:0]--> tap_mux --VTAP--> preamp INT (diode side)
   |      (rppd, seven            ^ SEL   ^          preamp INR (output side) <-- VREFA
   |       compensated nodes)     |       |          preamp --OUT2--> buffer --+--> FLAG (50 fF)
   +---- 150 fF speed-up plate -----------+
TAP[3:0], HYST[1:0], SPEED ----> tap_decode <--------------------------------+
TAP2[3:0], EN2 --------------->    |  |   ^ FLAG2
                                   |  |   +--------------------------------------------+
                                   |  | FAST/FASTB      ^ VBP, VBP2                    |
IBIAS (2 pF, 20 kOhm)> bias -------|--+-----------------+                              |
                 +---> bias2 <-----+ ON2, FAST2 (channel B's VBP, VBP2)                |
VSENSE2 -> channel B: tap_string, tap_mux, core --> flag_gate (EN2) -------------------+--> FLAG2 (50 fF)
VREF --> vref_filter (5 kOhm, 20 pF) --> VREFA;  VREF --> vref_filter --> channel B's INR
```

The preamplifier's first stage is a PMOS pair (ABBA) on an NMOS mirror (ABBA). VTAP drives the
diode side so that stage 1's swing couples into the decoupled VREF and not into the tap. Stage 2 is
an NMOS common source on a PMOS current-source load with its own bias diode, left uncompensated.
A PMOS clamp from OUT1 to the mirror diode, gated by OUT2, keeps the pair saturated while the rail
is far from the trip point. The preamplifier and buffer (the core) are drawn by script from the
kit's PCells and occupy 63.1 x 75.6 um.

![core layout](core_layout.png)

## Pins

| pin | kind | function |
|---|---|---|
| VDDA, VSS | supply | analog supply, also feeds the decode cells |
| VSENSE | analog in | sensed core rail, top of the string; independent of VDDA; draws up to 14.8 uA at 1.32 V and carries 11.8 pF of cmim plates into the string and VTAP |
| VREF | analog in | 0.35 V reference; each channel decouples it by 20 pF of cmim behind 5 kOhm of rppd |
| IBIAS | analog in | 5 uA reference current sunk into the macro |
| TAP[3:0] | static digital in | trip point 0.80 V + 20 mV * TAP |
| HYST[1:0] | static digital in | release threshold 20 mV * HYST above the trip point; 0 for none |
| SPEED | digital in | 1 fast mode, 0 low-power mode (every biased branch at 1/8); may change in use |
| FLAG | digital out | 1 while VSENSE is below the trip point (with HYST, until it is 20 mV * HYST above it), and while IBIAS is absent; drives 50 fF |
| VSENSE2 | analog in | second sensed rail, top of channel B's string; independent of VDDA and VSENSE; its string draws up to 14.8 uA at 1.32 V, with EN2 at 0 as well |
| TAP2[3:0] | static digital in | channel B's trip point 0.80 V + 20 mV * TAP2 |
| EN2 | static digital in | 1 turns channel B on; 0 turns its mirror off (under 1.5 uA from VDDA) and holds FLAG2 at 0 |
| FLAG2 | digital out | as FLAG, for VSENSE2, with HYST shared; 0 while EN2 is 0; may read 1 for up to 0.33 us after EN2 rises; drives 50 fF |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -40 | 25 | 105 | C |
| VSENSE | 0 | | 1.32 | V |
| VREF | | 0.35 | | V |
| IBIAS | | 5 | | uA |
| FLAG load | | 50 | | fF |

## Using the macro

The trip point is set by TAP and is static in use:

| TAP | trip (V) | TAP | trip (V) | TAP | trip (V) | TAP | trip (V) |
|---|---|---|---|---|---|---|---|
| 0 | 0.80 | 4 | 0.88 | 8 | 0.96 | 12 | 1.04 |
| 1 | 0.82 | 5 | 0.90 | 9 | 0.98 | 13 | 1.06 |
| 2 | 0.84 | 6 | 0.92 | 10 | 1.00 | 14 | 1.08 |
| 3 | 0.86 | 7 | 0.94 | 11 | 1.02 | 15 | 1.10 |

- Fast mode (SPEED = 1) meets 4 ns at 50 mV of overdrive at every TAP and corner (at most
  3.14 ns, every tap at ss_hot in the CI run of 2e829e7) and draws about 0.5 mW; low-power mode
  (SPEED = 0) meets 40 ns (at most 9.52 ns) and draws under 100 uW. With channel B on, the macro draws about 1.0 mW
  and 160 uW at tt (power_two bench).
- SPEED may change while the macro runs. Each mode's delay limit holds for a 50 mV droop that
  starts 20 ns after a change either way, and FLAG does not toggle during a change with the rail
  held 50 mV on either side of the trip point (modes_speed bench, rows modes_settle_fast,
  modes_settle_lp and modes_speed_crossings).
- Without IBIAS, or before it starts, leakers hold FLAG at 1, so the clock generator stretches
  cycles rather than trusting an unbiased comparator. FLAG is at 1 within 1 us of VDDA coming up
  at every corner (modes bench, row modes_noibias).
- The string draws up to about 15 uA from VSENSE at 1.32 V (string bench), so the rail sensed
  should be measured at a point where that load does not matter.

## Hysteresis

HYST[1:0] sets a release threshold 20 mV * HYST above the trip point, static in use. While FLAG is
1 the decode selects the tap T[TAP + HYST] instead of T[TAP], so the droop edge keeps its trip
point and the rail must rise 20, 40 or 60 mV above it before FLAG falls. The width is a ratio of
unit resistors in the same string, so it follows neither process nor temperature. HYST 0 is the
detector without hysteresis, on which every row of the specification is judged. The string's taps
T16 to T18 serve TAP 15 at HYST 1 to 3 (and lower TAP codes use taps inside the string).

![hysteresis loop](plots/hysteresis_loop.png)

FLAG against a slow rail ramp (20 mV/us down and up) at tt, TAP 15, HYST 0 to 3 (hyst_loop bench
of `make datasheet`, plotted by docs/plots.py). The plot is from that target's loop command alone
(`signoff sim sweeps/loop.toml hyst_loop ...`, then docs/plots.py's plot_loop), run on the cells
and benches of commit 94de6e8: the trip points are 1.0991 V (fast) and 1.1001 V (low power) at
every HYST code, the release 20.4, 40.3 and 60.4 mV above them in fast mode and 21.1, 41.0 and
61.1 mV in low power, at 20 mV/us (the lag behind the ramp is the width at HYST 0: 0.4 and
1.1 mV). The figures below are from `make hysteresis` (docs/crossings.md) on the cells of commit
c0a7f6a, over the six corners of signoff/droop.toml in both modes, TAP 15, on the extracted core
(the last row over every TAP); CI judges each row at tt and at its worst corner, and its run of
94de6e8 gave the same widths and delays within 0.07 ns (docs/crossings.md, Hysteresis). The table
is of the cells of c0a7f6a, before the compensated nodes: `make hysteresis` has not been run
again. On the cells of 2e829e7 the CI run gives at tt and those corners a width error of +0.085 to +0.472 mV
(ss_cold, low power, HYST 1), a trip shift of -0.009 to -0.001 mV, droop delays of 2.39 and 9.44 ns,
releases of 3.15 and 9.36 ns at HYST 1 and 3.19 and 3.25 ns at HYST 2 and 3 (ss_hot), one crossing after every release, and no chatter at HYST 1 in the former case.

| figure | min | max | unit | row |
|---|---|---|---|---|
| Width less 20 mV * HYST, HYST 1 to 3, ramps at 5 mV/us | 0.003 | 0.385 | mV | hyst_width_error (+-1 mV) |
| Droop-edge trip at HYST 3 less the one at HYST 0 | -0.002 | 0.017 | mV | hyst_trip_shift (+-0.5 mV) |
| Width at HYST 0, the ramp's lag of both edges | 0.112 | 0.361 | mV | printed |
| Droop-edge delay at HYST 3, 50 mV, fast | 1.79 | 2.69 | ns | hyst_droop_fast (4 ns) |
| Droop-edge delay at HYST 3, 50 mV, low power | 6.91 | 9.49 | ns | hyst_droop_lp (40 ns) |
| Release delay at HYST 1, fast | 2.44 | 3.89 | ns | hyst_release_fast (4 ns) |
| Release delay at HYST 1, low power | 7.44 | 9.86 | ns | hyst_release_lp (40 ns) |
| Release delay at HYST 2 and 3, fast (before the compensated nodes) | 2.81 | 4.78 | ns | hyst_release_fast_all (4 ns, now binding) |
| FLAG's crossings after the release step, HYST 1 to 3 | 1 | 1 | | hyst_release_edges (exactly 1) |
| Extra FLAG edges, noisy 60 mV/us ramp, HYST 1, fast | 0 | 0 | | chatter_extra_edges (0) |
| Extra FLAG edges, the same ramp at HYST 0, fast | 0 | 2 | | chatter_edges_hyst0 (printed) |
| Extra FLAG edges, 20 mV/us ramp, 3 mV rms, HYST 1, fast (tt, ss_hot; CI run of 2e829e7) | 0 | 2 | | chatter_extra_edges_slow (0; a listed miss at tt) |
| Extra FLAG edges, seeds 7, 11, 13, 20 and 60 mV/us, 2 and 3 mV rms, HYST 1, fast (tt, ss_hot) | 0 | 4 | | make hysteresis only; misses at ss_hot |
| Width less 20 mV * HYST at every TAP, HYST 1 to 3 (tt both modes; ss_cold, ss_hot fast) | 0.002 | 0.452 | mV | make hysteresis only |

The release delay runs from a rail step that starts 100 mV below the trip point and ends 50 mV above
the release threshold, to FLAG's 50 % point. T17 is a compensated node of the string and T16 and
T18 reach VTAP through 0.28 and 0.52 kOhm, so the release at HYST 2 and 3 now meets 4 ns (row
hyst_release_fast_all, binding); before, T17 and T18 hung on the uncompensated bottom section and
it took up to 4.78 ns at ss_hot. The chatter rows' figures
above are of the former chatter ramp, from 30 mV above the release threshold to 30 mV below the trip
point and back at 60 mV/us with 2 mV rms of seeded rail noise in 1 ns steps: without hysteresis FLAG
toggled up to two extra times on it in fast mode, with HYST 1 never. The chatter bench now ramps at
its rate (20 or 60 mV/us) only through +-5 rms of the noise about the trip point on the way down and
about the release threshold on the way up, and moves at 1 mV/ns in between; the noise (2 or 3 mV
rms, 1 ns steps) comes from one of three seeds. On the cells of 80dce3b (signoff sim at tt and
ss_hot, fast, docs/crossings.md) HYST 1 gives 0 extra edges in all 12 cases at tt but 2, 2 and 4 in
3 of the 12 at ss_hot, where the hand-over turns a marginal decision back (design review, finding
21), and on the cells of a257b05 (compensated nodes, speed-up plate) in 4 of the 12 at
ss_hot. In the CI runs of d51ab71 and 2e829e7 the 60 mV/us case reads 0 at tt and ss_hot and the 20 mV/us,
3 mV rms case 0 at ss_hot and 2 at tt: a listed miss (chatter_extra_edges_slow). Each edge of FLAG hands VTAP from one tap to
another while the preamplifier is at its decision point; a dummy switch beside each of the mux's
NMOS switches takes back most of the switch's channel charge, so on the slow ramps of the width runs
the hand-over does not kick FLAG back at either edge, at any tap; on the noisy chatter ramps it
still can. A decision kick in the core, a current into stage 1's output for a few ns after each
FLAG edge, held all 72 noise cases at the six corners (cells of edf8772) but drew current at DC
near FLAG's midpoint, where the DC benches place the trip, and was reverted (docs/failures.md).

The width is measured from slow ramps because a DC sweep would follow whichever branch it
converged to. Its small positive error is the two edges' lag behind the 5 mV/us ramp, which grows
with the rail's rate of change (0.19, 0.56 and 1.45 mV at 3, 10 and 30 mV/us, tt, low power, HYST
0, hyst_width runs with the rate changed and a 20 mV window). A part on a rail that moves faster sees a proportionally
wider window.

## Every trip code

Each string has seven compensated nodes, T0, T3, T6, T9, T12, T15 and T17: cmim from the node to
the rail and to VSS at its ratio (the anchor) and a 4.5 pF plate to each neighbouring node, sized
by nodal analysis so that each node holds 20 times VTAP's largest load (411 fF) to AC ground at
bcs (cells/tap_string.py). A rail step moves every node at once by its ratio, so a tap between two
nodes reaches VTAP through at most 0.69 kOhm of string (T1 and T2), and the release taps T16 and
T18 through 0.28 and 0.52 kOhm. A plate of about 150 fF (cap_cmim 10 x 10 um) from the rail to VTAP
hands VTAP about 19 % of the rail step before the selected switch does (under the 175 fF at which
VTAP would pass its tap's level).

Delay at 50 mV overdrive, slower edge, against TAP (make taps, every tap, corner and mode):

![delay against TAP](plots/delay_tap.png)

| corner, mode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | slowest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, fast | 2.25 | 2.48 | 2.49 | 2.31 | 2.48 | 2.48 | 2.36 | 2.49 | 2.49 | 2.40 | 2.49 | 2.50 | 2.44 | 2.51 | 2.51 | 2.47 | 2.51 (TAP 14) |
| ss_hot, fast | 2.92 | 3.14 | 3.14 | 2.96 | 3.13 | 3.12 | 2.99 | 3.12 | 3.11 | 3.02 | 3.11 | 3.11 | 3.05 | 3.10 | 3.11 | 3.07 | 3.14 (TAP 2) |
| tt, low power | 7.36 | 7.56 | 7.57 | 7.47 | 7.60 | 7.62 | 7.56 | 7.66 | 7.68 | 7.65 | 7.72 | 7.76 | 7.83 | 7.88 | 7.94 | 8.00 | 8.00 (TAP 15) |
| ss_hot, low power | 8.44 | 8.63 | 8.66 | 8.58 | 8.70 | 8.72 | 8.70 | 8.79 | 8.82 | 8.82 | 8.88 | 8.91 | 8.98 | 9.02 | 9.08 | 9.15 | 9.15 (TAP 15) |

(ns; the CI run of 2e829e7, with the 10 x 10 um speed-up plate; make taps on the cells of fc492f4,
with 9 x 9 um, gave the other four corners in docs/crossings.md, at most 2.80 ns in fast mode and
9.52 ns in low power.)

The rows taps_typical (every tap at tt), taps_corners (every tap at ss_hot), taps_slowest (TAP 1,
2 and 14 at the other corners) and taps_lp (every tap in low power at tt and ss_hot) bind at 4 and
40 ns. Each compensated node's VTAP, selected, steps within +-3 % of its settled value 1 ns after
the rail step (node_step_error: -1.49 to +1.92 % at tt and ss_hot, CI run of 2e829e7; at ss_cold T0
steps 3.29 % short, an open finding, -4.57 % with the former 123 fF speed-up plate), and T17's on
the release step at HYST 2 (node_step_error_release: +1.06 to +1.70 %).

The rail pin carries the plates: VSENSE (and VSENSE2) sees 11.7 pF of anchor plates to the nodes
and the 0.12 pF speed-up plate, and the string's 100 kOhm. Behind a source of 10 Ohm (the benches'
rail) the pin's time constant is under 0.12 ns (10 Ohm times 11.7 pF, an estimate); the delays
above are timed from the pin.

cmim of the macro (plates, typical): each string 39,000 um2 (58.5 pF), each VREF filter 13,456 um2
(20.2 pF), each speed-up plate 100 um2, bias 2,329 um2 and bias2 997 um2: 108,400 um2 and 163 pF in
all, 62 % of the 174,800 um2 of MIM that the kit recommends for a whole chip. With the cores,
muxes, decode and bias devices beside the plates (the rppd rows sit under them) the macro's
estimate is about 0.123 mm2 before MIM clearances, straps and routing, against its 0.15 mm2
target; it is not drawn yet.

## Second rail

Channel B watches VSENSE2 with its own code TAP2 and its own flag FLAG2, beside channel A on the
same IBIAS, VREF pin, SPEED and HYST. Each channel has its own string, mux, drawn core and PMOS
bias diodes: channel B's mirror units copy the IBIAS diode of channel A's bias, so channel A's tail
kicks reach channel B's tail only through that diode's gate line. HYST acts on each channel through
its own flag. EN2 at 1 turns channel B on. At 0 its mirror units are switched off in their drains,
leakers hold its VBP and VBP2 at VDDA, and a NAND and an inverter hold FLAG2 at 0 (the gate's
delay is part of channel B's delay). The string still loads VSENSE2 while EN2 is 0. With EN2 at 0
every row of the specification is judged as before, and the power rows stand as they are.

The VREF pin feeds each channel's 20 pF through its own 5 kOhm of rppd, so one channel's
decision kick (about 1.2 mV on its own plate) reaches the other through two RC sections. With
channel A's rail stepping +-150 mV about its trip point at 20 MHz, channel B's trip moves by
-0.06 to -0.14 mV at the rail over the six corners in both modes, and FLAG2 makes no crossing with
VSENSE2 held 5 mV above its trip. The series resistor makes each plate recover from its own kick
in about 140 ns rather than 40 ns.

When EN2 rises, channel B's mirror starts from VDDA, and FLAG2 reads 1 until it is biased: for
22 to 45 ns in fast mode and 98 to 329 ns in low power with the rail 100 mV above the trip point.
A droop 1 us after EN2 rises is flagged within 2.8 ns (fast) and 9.5 ns (low power). The figures
below are from `make second-rail` on the cells of commit ad92d20 (docs/crossings.md), six corners,
each row in its modes; CI judges each row at tt and at its worst corner.

| figure | min | max | unit | row |
|---|---|---|---|---|
| Channel B's fast-mode delay at 50 mV, TAP2 15, channel A on | 2.09 | 3.48 | ns | b_delay_fast (4 ns) |
| Channel B's low-power delay at 50 mV | 7.05 | 9.47 | ns | b_delay_lp (40 ns) |
| Channel B's offset, mean and 3 sigma of 50 samples, tt 1.08 V, both modes | -9.04 | 9.10 | mV | b_offset (+-24 mV) |
| Channel B's right decisions at 16 TAP2 codes, both modes (of 32) | 32 | 32 | | b_function (32) |
| Channel B's release delay at HYST 1, fast, 50 mV above the release threshold | 2.43 | 3.91 | ns | b_hyst_release_fast (4 ns) |
| FLAG2's crossings after the release step, HYST 1 to 3, both modes | 1 | 1 | | b_hyst_release_edges (exactly 1) |
| Trip shift of channel B while channel A toggles at 20 MHz | -0.142 | -0.062 | mV | crosstalk_trip_shift (+-1 mV) |
| FLAG2 crossings, VSENSE2 5 mV above its trip, channel A toggling | 0 | 0 | | crosstalk_flag2_crossings (0) |
| Supply power, both channels on, fast mode, tt | 1043 | 1043 | uW | power_fast_two (1.6 mW) |
| Supply power, both channels on, low power, tt | 159 | 159 | uW | power_lp_two (200 uW) |
| Supply power, both channels on, fast mode, other corners | 851 | 1198 | uW | printed |
| Supply power, both channels on, low power, other corners | 135 | 182 | uW | printed |
| Channel B's VDDA current with EN2 at 0, both modes | 0.0021 | 1.49 | uA | en2_off_current (2 uA) |
| FLAG2 with EN2 at 0, VSENSE2 at 0 V, with and without IBIAS | < 0.01 | < 0.01 | % of VDDA | en2_off_flag2 (10 %) |
| Channel B's fast delay, droop 1 us after EN2 rises | 1.82 | 2.79 | ns | en2_settle_fast (4 ns) |
| FLAG2 with EN2 at 1 and IBIAS absent, from 1 us after VDDA | 100 | 100 | % of VDDA | b_noibias (90 %) |
| VREF filter's noise at its plate over sqrt(kT/C), 1 kHz to 100 GHz | 0.969 | 1.25 | | vref_filter_noise (0.9 to 1.35) |

Channel B's VDDA current with EN2 at 0 is most at ff 1.08 V 105 C, where its tail and stage-2
load leak with their gates at VDDA; the figure leaves out channel B's decode cells. The kit's rppd
gives more noise than kT/C at its plate, more so hot (1.10 at 25 C, 1.23 to 1.25 at 105 C), so
each VREF plate's noise is 12.7 to 17.8 uV rms (vref_noise bench), 0.04 to 0.06 mV at the rail at
TAP 15, under a tenth of the detector's noise figure.

## Electrical characteristics

Every figure below is from one sign-off run, `.ci/run` on a clean clone of commit 2e829e7, over
the six corners of signoff/droop.toml (tt 1.2 V 25 C; ss_cold 1.08 V -40 C; ss_hot 1.08 V 105 C;
ff_cold 1.32 V -40 C; ff_hot_lo ff 1.08 V 105 C; fs_hot_hi fs 1.32 V 105 C) and the points each
row names. The table was typed by docs/tables.py from that run's spec/values.csv and the model
bench's logs, to three significant digits. "Extracted core" means the preamplifier and buffer from
their drawn layout with capacitance extraction, and the string, mux, decode, bias, bias2, VREF filter
and flag gate as schematics.
Where a row holds at one corner only, min and max are taken over its points (modes, samples'
bounds). The model's noise estimate against the noise bench is traced under the noise density
below. Channel B's rows there run at tt and their worst corner; the section Second rail gives them
at every corner. The offset samples' draws follow the netlist's device order, so the offset moves
with the devices of the macro (-9.72 to +10.4 mV on the one-channel cells of 94de6e8, -10.5 to
+12.0 mV on the two-channel cells of 1f1e001).

| figure | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|
| Fast-mode delay at 50 mV overdrive, slower edge (delay_fast) | 2.03 | 2.47 | 3.07 | ns | extracted core |
| Low-power delay at 50 mV overdrive, slower edge (delay_lp) | 6.99 | 8.00 | 9.44 | ns | extracted core |
| Offset with the string, mean and 3 sigma of 50 samples, tt 1.08 V (offset) | -9.95 | -9.95 to 9.99 | 9.99 | mV | extracted core |
| Samples resolving 40 mV steps within 10 ns, ss -40 C 1.08 V (48 of 50) (resolve) | 1 | - | 1 |  | extracted core |
| Fast-mode supply power, worse flag state (power_fast) | 524 | 524 | 524 | uW | extracted core |
| Low-power supply power, worse flag state (power_lp) | 82.6 | 82.6 | 82.6 | uW | extracted core |
| Model against transistors, fast-mode delay at 50 mV (model_delay) | 1.04 | 2.12 | 6.39 | % | model against extracted core |
| Current from the sensed rail at its highest level (string_current) | 11.9 | 13.2 | 14.8 | uA | extracted core |
| Saturation margin of the pair and tail, ss -40 C 1.08 V (headroom) | 47.5 | - | 166 | mV | schematic |
| Right flag decisions at 16 taps, both modes, tt (of 32) (function_typical) | 32 | 32 | 32 |  | extracted core |
| Right flag decisions at 16 taps, fast mode (of 32) (function_corners) | 32 | 32 | 32 |  | extracted core |
| Logic outputs that differ from its model (logic_bench) | 0 | 0 | 0 |  | RTL and mapped netlist |
| Unknown logic outputs after power-up, Icarus (logic_reset) | 0 | 0 | 0 |  | RTL and mapped netlist |
| Routing and antenna violations of the logic (flow_violations) | 0 | 0 | 0 |  | routed logic |
| Worst slack of the logic, slow corner, 5% derate (flow_slack_slow) | 0.324 | 0.324 | 0.324 | ns | routed logic |
| Worst slack of the logic, fast corner, 5% derate (flow_slack_fast) | 0.136 | 0.136 | 0.136 | ns | routed logic |
| Fast-mode input noise, 1 kHz to 1 GHz, from .noise (noise) | 0.649 | 0.884 | 1.29 | mV | extracted core |
| Fast-mode delay at 50 mV overdrive, slower edge (delay_fast_stretch) | 2.03 | 2.47 | 3.07 | ns | extracted core |
| FLAG's crossings beyond one rise and one fall, 60 mV/us ramp with 2 mV rms seeded rail noise, HYST 1 (chatter_extra_edges) | 0 | 0 | 0 |  | extracted core |
| FLAG's crossings beyond one rise and one fall, 20 mV/us ramp with 3 mV rms seeded rail noise, HYST 1 (chatter_extra_edges_slow) | 0 | 2 | 2 |  | extracted core |
| The chatter run at HYST 0: FLAG's crossings beyond one rise and one fall (chatter_edges_hyst0) | 2 | 4 | 4 |  | extracted core |
| Hysteresis width less 20*HYST mV at the rail, HYST 1 to 3, slow ramps down and up (hyst_width_error) | 0.0850 | 0.0850 to 0.392 | 0.472 | mV | extracted core |
| Droop-edge trip at HYST 3 less the one at HYST 0, same ramp (hyst_trip_shift) | -0.00900 | -0.00200 to -0.00100 | -0.00100 | mV | extracted core |
| Fast-mode droop-edge delay at 50 mV overdrive, HYST 3 (hyst_droop_fast) | 2.02 | 2.02 | 2.39 | ns | extracted core |
| Low-power droop-edge delay at 50 mV overdrive, HYST 3 (hyst_droop_lp) | 7.84 | 7.84 | 9.44 | ns | extracted core |
| Fast-mode release delay, 100 mV below the trip to 50 mV above the release threshold, HYST 1 (hyst_release_fast) | 2.55 | 2.55 | 3.15 | ns | extracted core |
| Low-power release delay, as hyst_release_fast, HYST 1 (hyst_release_lp) | 8.20 | 8.20 | 9.36 | ns | extracted core |
| Fast-mode release delay, as hyst_release_fast, HYST 2 and 3 (hyst_release_fast_all) | 2.58 | 2.58 to 2.67 | 3.25 | ns | extracted core |
| VTAP 1 ns after the release step on node T17 (HYST 2), against the node's settled level (node_step_error_release) | 1.06 | 1.06 | 1.70 | % | extracted core |
| FLAG's crossings of vdd/2 from the release step on: exactly one (hyst_release_edges) | 1 | 1 | 1 |  | extracted core |
| Channel B's trip while channel A's rail steps +-150 mV about its trip at 20 MHz, less the one with A still, at the rail (crosstalk_trip_shift) | -0.143 | -0.0990 to -0.0955 | -0.0955 | mV | extracted core |
| FLAG2's crossings of vdd/2 with VSENSE2 held 5 mV above its trip while FLAG toggles at 20 MHz (crosstalk_flag2_crossings) | 0 | 0 | 0 |  | extracted core |
| Channel B's fast-mode delay at 50 mV overdrive, TAP2 15, slower edge, channel A on and idle (b_delay_fast) | 2.53 | 2.53 | 3.17 | ns | extracted core |
| Channel B's low-power delay at 50 mV overdrive, TAP2 15, slower edge, channel A on and idle (b_delay_lp) | 8.05 | 8.05 | 9.45 | ns | extracted core |
| Channel B's offset with its string, mean and 3 sigma of 50 samples, tt 1.08 V (b_offset) | -8.88 | -8.88 to 8.52 | 8.52 | mV | extracted core |
| Channel B's right flag decisions at 16 TAP2 codes, 10 mV either side of each trip point (b_function) | 32 | 32 | 32 |  | extracted core |
| Channel B's fast-mode release delay, 100 mV below the trip to 50 mV above the release threshold, HYST 1 (b_hyst_release_fast) | 2.61 | 2.61 | 3.25 | ns | extracted core |
| FLAG2's crossings of vdd/2 from the release step on: exactly one (b_hyst_release_edges) | 1 | 1 | 1 |  | extracted core |
| Fast-mode supply power with both channels on, worse flag state (power_fast_two) | 1040 | 1040 | 1040 | uW | extracted core |
| Low-power supply power with both channels on, worse flag state (power_lp_two) | 159 | 159 | 159 | uW | extracted core |
| Integrated .noise at a channel's VREF plate over sqrt(kT/C), 1 Hz to 100 GHz (vref_filter_noise) | 0.969 | 1.10 | 1.25 |  | schematic |
| Channel B's share of VDDA current with EN2 at 0 (its decode cells left out) (en2_off_current) | 0.00217 | 0.0143 | 1.49 | uA | extracted core |
| FLAG2 with EN2 at 0, VSENSE2 at 0 V, with and without IBIAS, greatest level, share of VDDA (en2_off_flag2) | < 0.01 | < 0.01 | < 0.01 | % | extracted core |
| Channel B's fast-mode delay at 50 mV for a droop 1 us after EN2 rises (en2_settle_fast) | 2.11 | 2.11 | 2.53 | ns | extracted core |
| FLAG2 with EN2 at 1 and IBIAS absent, from 1 us after VDDA, least level, share of VDDA (b_noibias) | 100 | 100 | 100 | % | extracted core |
| FLAG without IBIAS after power-up, least level, share of VDDA (modes_noibias) | 100 | 100 | 100 | % | extracted core |
| FLAG 2 us after IBIAS starts, rail 50 mV above the trip, share of VDDA (modes_startup_flag0) | < 0.01 | < 0.01 | < 0.01 | % | extracted core |
| FLAG 2 us after IBIAS starts, rail 50 mV below the trip, share of VDDA (modes_startup_flag1) | 100 | 100 | 100 | % | extracted core |
| FLAG with VSENSE at 0 V, share of VDDA (modes_vsense_zero) | 100 | 100 | 100 | % | extracted core |
| FLAG with VSENSE at vsense_max, share of VDDA (modes_vsense_max) | < 0.01 | < 0.01 | < 0.01 | % | extracted core |
| Fast-mode delay, droop from vsense_max to 50 mV below the trip (modes_droop_fast) | 1.81 | 2.05 | 2.41 | ns | extracted core |
| Low-power delay, droop from vsense_max to 50 mV below the trip (modes_droop_lp) | 7.00 | 7.90 | 9.57 | ns | extracted core |
| FLAG crossings of vdd/2 while SPEED changes both ways, rail 50 mV either side of the trip (modes_speed_crossings) | 0 | 0 | 0 |  | extracted core |
| Delay at 50 mV overdrive, the stated settling time after SPEED changes to fast, slower edge (modes_settle_fast) | 1.79 | 2.08 to 2.89 | 3.76 | ns | extracted core |
| Delay at 50 mV overdrive, the stated settling time after SPEED changes to low power, slower edge (modes_settle_lp) | 3.56 | 3.99 to 5.69 | 6.96 | ns | extracted core |
| Rail points of the clamp loop under 45 degrees of phase margin at a 0 dB crossing, or under 10 dB of gain margin where the phase reaches -180 degrees (of its bound at 10 GHz where it does not) (stability_short) | 0 | 0 | 0 |  | schematic |
| Clamp loop gain margin, -\|T\| where the phase reaches -180 degrees (its bound at 10 GHz where it does not), worst rail point (stability_gm) | 15.4 | 16.1 to 20.2 | 22.2 | dB | schematic |
| FLAG crossings of vdd/2 on 20 mV idle-side rail steps at the worst rail point (stability_flag_crossings) | 0 | 0 | 0 |  | schematic |
| Saturation margin of the pair and tail, ss 105 C 1.08 V, at the trip point and 100 mV either side (headroom_hot) | 42.3 | - | 133 | mV | schematic |
| Input-referred trip of bias, preamp and buffer, no mismatch (stage-2 ratio and buffer threshold) (balance_offset) | -0.461 | -0.228 to 0.190 | 0.421 | mV | schematic |
| Fast-mode delay at 50 mV overdrive at every tap, slower edge (taps_typical) | 2.25 | 2.25 to 2.51 | 2.51 | ns | extracted core |
| Fast-mode delay at 50 mV overdrive at every tap at the slow corner, slower edge (taps_corners) | 2.92 | - | 3.14 | ns | extracted core |
| Fast-mode delay at 50 mV overdrive at the three slowest taps of ss_hot, slower edge (taps_slowest) | 2.05 | - | 2.74 | ns | extracted core |
| Low-power delay at 50 mV overdrive at every tap, slower edge (taps_lp) | 7.36 | 7.36 to 8.00 | 9.15 | ns | extracted core |
| VTAP 1 ns after the rail step, each compensated trip node selected (T0, T3, ..., T15) (node_step_error) | -1.49 | 0.246 to 0.888 | 1.92 | % | extracted core |
| Model's input sigma of the pair (offset budget's pair share) (model_offset_pair) | 0.452 | 0.453 | 0.454 | mV | model |
| Model delay, fast, TAP 15, 50 mV | 2.06 | 2.42 | 2.94 | ns | model |
| Transistor delay that the model bench runs, same point | 2.03 | 2.47 | 3.07 | ns | extracted core |
| Model offset, mean and 3 sigma, fast, TAP 15 | 9.96 | 10.4 | 11.7 | mV | model |
| Model input noise, fast, 1 kHz to 1 GHz, from .noise | 0.617 | 0.886 | 1.81 | mV | model |

## Curves

The long curves come from the model (droop/model.py), whose parameters are block runs of the string
and mux, the bias, the extracted core and the buffer at each corner. At a few points the
transistors were run as well (`make model-points`, benches/points.sp on the extracted core). All
six plots were made by docs/plots.py from one `make datasheet` run on the cells of commit fc492f4
(model at every corner, offset at tt, hysteresis loop and transistor points), and the delay
against TAP from `make taps` on the same cells; the script and its output are committed together.

![delay against overdrive](plots/delay_overdrive.png)

In fast mode the model is within 1 % of the transistors at TAP 0 and TAP 15 at 50 mV and 9 % high
at TAP 7, 10 to 22 % high at 20 mV and 14 to 19 % low at 200 mV. In low-power mode it reads 9 to
17 % high at 20 mV and 41 to 55 % high at 50 and 200 mV, because it charges OUT2 with its
small-signal capacitance (about 40 fF, from the .ac admittance of OUT2) while the transistors slew
it as if it held about 26 fF (an estimate from the transient of an earlier points run at TAP 15,
50 mV, taking the load's current at balance). The model's low-power curves are therefore an upper
bound, and the transistor points are the figures to use. The model's string run carries the
speed-up plate and the compensated nodes as the netlists place them. Delays in ns at tt:

| mode, TAP | 20 mV transistors | 20 mV model | 50 mV transistors | 50 mV model | 200 mV transistors | 200 mV model |
|---|---|---|---|---|---|---|
| fast, 0 | 3.53 | 4.02 | 2.28 | 2.29 | 1.42 | 1.15 |
| fast, 7 | 3.90 | 4.76 | 2.56 | 2.78 | 1.48 | 1.27 |
| fast, 15 | 3.94 | 4.35 | 2.51 | 2.50 | 1.43 | 1.17 |
| low power, 0 | 12.2 | 14.3 | 7.40 | 11.0 | 5.99 | 9.30 |
| low power, 7 | 12.9 | 15.1 | 7.75 | 11.6 | 6.12 | 9.46 |
| low power, 15 | 13.8 | 15.0 | 8.07 | 11.4 | 6.09 | 9.32 |

![trip point against tap](plots/trip_tap.png)

The model's mean trip error stays within 1.3 mV at every tap over the six corners, and its 3 sigma
spread at the rail is 6.8 to 7.5 mV at TAP 0 and 9.6 to 10.5 mV at TAP 15. The spread grows with the tap code because the ratio falls from
0.44 at TAP 0 to 0.32 at TAP 15, which refers the same input offset to a larger rail figure.

![offset histogram](plots/offset_histogram.png)

The 50 fixed-seed samples of the offset bench at tt and 1.08 V, in each mode, with the string
included: -9.95 to +9.99 mV (mean and 3 sigma), against the specification's +-24 mV.

![noise density](plots/noise_density.png)

The noise density is referred to the rail at TAP 15 from .noise of the extracted core at OUT2,
with the pair's gate driven from an ideal source (the model's stage run). Above about 100 MHz the
stage's gain falls and the input-referred density rises, which dominates the 1 kHz to 1 GHz
integral. ngspice's devices are silent in transient, so this is an estimate from .noise.

Model against the noise bench. In the CI run of commit 94de6e8, fast mode, TAP 15, the model gives
0.619 to 1.81 mV and the noise bench 0.636 to 1.97 mV over the six corners, the model 1 to 8 %
under the bench at each corner (most at ss_hot, 1.81 against 1.97 mV; rows of the electrical
table).
Both take .noise of the same extracted core at OUT2 from 1 kHz to 1 GHz at 100 points a decade,
with the same bias and VREF network. The bench drives the pair's gate from the string through the
selected mux switch; the model drives it from an ideal source, divides by the DC tap ratio, and
raises the input density by |1 + j 2 pi f R_on Cgg| for the pole that the switch's on-resistance
makes with the pair's gate capacitance, then adds the tap's own noise in power.

That pole was found by tracing the older model, which left it out and read 0.643 to 1.25 mV
against the bench's 0.671 to 1.94 mV. The trace ran the bench's deck at TAP 15, fast mode, at 20
points a decade, on the cells with the hysteresis taps before the mux's gate drivers, three ways
that differ only in what drives the pair's gate (rail-referred, mV):

| pair's gate driven by | ss_hot | tt |
|---|---|---|
| the rail times the tap ratio, ideal source (the model's stage term) | 1.20 | 0.825 |
| the same behind a noiseless resistor equal to the switch's on-resistance | 2.02 | 0.949 |
| string and mux (the noise bench) | 1.98 | 0.975 |
| the older model, stage term and tap noise in power | 1.25 | 0.865 |

The switch (1.02 kOhm at ss_hot, 446 Ohm at tt, from the model's string run) into the pair's
gate (about 0.3 pF) is a pole near 0.5 GHz at ss_hot and 1.1 GHz at tt, so at 1 GHz the rail
reaches the gate at 0.518 of the tap ratio at ss_hot and 0.806 at tt (.ac of the bench's deck),
and the bench divides the top decade's noise by that smaller gain. The tap's own noise moved the
model's figure by under 0.05 mV. At 200 points a decade the same decks gave 1.71 mV (bench) and
1.08 mV (ideal source) at ss_hot, and 0.873 and 0.749 mV at tt: at 20 points a decade ngspice's
integrated total read 10 to 16 % high, because the density rises steeply in the top decade, which
is why both now take 100 points a decade. Not traced: the string's and the mux's own noise apart,
the other taps and low-power mode.

## Model

The model reads as its equations. The delay is

    t = t_mux + t_1 + t_mirror + t_2 + t_buf
    t_1 = (C1 / g1) * ln(1 + g1 * dV1 / i1),   i1 = gm1 * (Vod - kick) limited by the tail
    C1 = C_OUT1 + Cgd * gm1 * R_on * (dD / dOUT1)

where t_mux and Vod come from the string and mux's step response read at the moment OUT1 reaches
the trip (found by iteration), dV1 is OUT1's travel from its idle level to the trip (DC transfer
of the extracted core), C_OUT1 is OUT1's capacitance from its admittance at 1 GHz, g1 = gm1 / A1,
t_mirror is half the mirror pole's time constant, t_2 is stage 2's current ramp into OUT2 up to
its load current, and t_buf is the buffer's delay at OUT2's slope (a transient table). The offset
sigma adds the pair's and the load's threshold and current-factor mismatch (the kit's mismatch
coefficients over the devices' gate areas, the load referred through gm_load / gm1), stage 2
through A1 and the string's ratio error (nodal sensitivities of the unit resistors), and divides
by the tap ratio. The noise integrates the preamplifier's input noise density raised by the pole
that the selected switch's on-resistance makes with the pair's gate, |1 + j 2 pi f R_on Cgg|, and
adds the tap's own noise in power (see the noise density above).

The row model_delay holds the model to the transistors at 50 mV, TAP 15, fast mode, at every
corner. The model bench runs its block runs and the transistor delay itself, on the same netlist.

## Sizing departures

Every transistor is sized from the gm/ID tables (droop.size holds the netlists to its table). Two
depart from the specification's rule of a pair near gm/ID 10 and lower mirrors, both for headroom
at 1.08 V, slow and cold with the tap near 0.35 V:

- The input pair is at gm/ID 13.6 (L 0.5 um) in the sizing table; in the circuit, fast mode, its
  operating point gives 11.8 at tt, 14.1 at ss_cold and 10.1 to 10.3 at the hot corners (the model
  bench's operating points). At gm/ID 10 its VSG would be 0.62 V instead of 0.56 V (ss_cold table), which leaves
  the tail 0.11 V against its vdsat of 0.113 V, in triode at the trip point. droop.size refuses
  that sizing (tests/test_size.py, test_refuses_pair_gm_id_10).
- The tail is at gm/ID 18.5 (L 1 um) so that its vdsat stays near 0.11 V at ss_cold. At gm/ID 8
  droop.size refuses it (test_refuses_tail_gm_id_8).

With them the pair and tail keep 47.5 mV of saturation margin at ss_cold and 42.3 mV at ss_hot,
both 1.08 V, fast mode (headroom bench, rows headroom and headroom_hot).

## Known limits

- The droop-edge and release hand-overs can still undo a marginal decision on a slow noisy rail:
  with HYST 1 in fast mode the chatter bench's 20 mV/us ramp with 3 mV rms of noise (seed 7)
  gives two extra FLAG edges at tt (row chatter_extra_edges_slow, a listed miss; 0 at ss_hot), and
  the windowed sweep over three seeds, two ramps and two noise levels gives extra edges in 4 of
  12 cases at ss_hot (cells of a257b05, docs/crossings.md). The rail's noise reverses the preamplifier's input within
  the loop's delay (FLAG to the new tap's select: 0.7 to 1.3 ns at ss_hot; then the mux, VTAP and
  the preamplifier) before the tap shift holds the decision. Four attempts are recorded in
  docs/failures.md; the last, a kick in the core that held every case, drew current at DC.
- FLAG2 reads 1 while channel B's mirror starts after EN2 rises, for up to 45 ns in fast mode and
  329 ns in low power (en2 bench); a clock generator that must not see it can ignore FLAG2 for
  1 us after setting EN2, the settling time its delay rows are stated at.
- Each rail pin carries 11.8 pF of cmim plates into its string (Every trip code).
- The fast-mode noise and the 2 ns delay are stretch rows and are missed (1.29 mV and 3.07 ns at
  ss_hot).
