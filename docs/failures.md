# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that made them.

## Stage-2 VGS drift at short L
- Seen: with the stage-2 NMOS at L 0.13 um, sized from the tables so that its VGS equalled the
  mirror diode's at 80 uA, the match drifted by 70 mV between tt and ss_cold, 2.6 mV referred to
  the input (operating points of preamp and bias at both corners).
- Cause: a short and a long device have different threshold and mobility corners; "equal VGS"
  held only at the corner it was sized at.
- Fix: stage 2 is one load half (W 4.05 um, L 1 um, equal density), so its VGS follows the
  diode's at every corner and in both modes. Its gate adds about 35 fF to OUT1.

## Pair in triode at idle with a plain mirror load
- Seen: at ss_cold, 1.08 V, TAP 15 and the rail 100 mV above the trip (VTAP 0.382 V), the pair
  splits 63/97 uA; the mirror can sink only the diode side's share, so OUT1 rises until the
  OUT1-side pair device leaves saturation.
- Cause: a plain current-mirror load has no path for the excess current of the steered pair.
- Fix: a PMOS clamp XMC from OUT1 to D, gated by OUT2: it conducts while OUT2 is low (idle),
  returns the excess to the diode, and is off at the trip point.

## First clamp too weak
- Seen: the first clamp (W 4 um, L 0.13 um, n-well on VDDA) passed 22 uA and let OUT1 rise
  0.186 V above D: the OUT1-side pair device had -3 mV of saturation margin (operating point of
  preamp and bias, ss_cold, 1.08 V, VTAP 0.382 V, fast mode).
- Cause: body effect (n-well 0.3 V above its source) and too little width for 26 uA at the
  VSG that OUT2's low level gives it.
- Fix: W 8 um with the n-well on its own source: OUT1 0.133 V above D and 49 mV of margin at
  the same point; the rising-rail delay at tt grew from 3.42 to 3.54 ns (delay bench, tt, fast
  mode, ideal-resistor stand-in for the string).

## Slow rising-rail edge at ss_hot, fast mode
- Seen: the delay bench (CI run of the first full sign-off) gave 5.42 ns at ss_hot, fast mode,
  on the rising-rail edge (FLAG falling), against 4 ns; the falling-rail edge took 2.86 ns.
- Cause: with FLAG at 1, OUT1 had fallen to 0.25 V, so the rising-rail decision had to lift it
  about 0.4 V back past D; then OUT2, which carries about 128 fF (an AC current into OUT2 at tt,
  balanced), mostly the drains and overlap of the two 98 um stage-2 load PMOS, fell slowly to the
  first inverter's threshold.
- Attempts (delay bench at ss_hot, fast mode, run by hand with the signoff header):
  1. a low clamp XMCN, NMOS from D to OUT1 gated by OUT2, which holds OUT1 near D while FLAG
     is 1: 4.59 ns at 2 um, 4.47 ns at 4 um (OUT1 rests at 0.49 V instead of 0.25 V);
  2. with it, the first inverter's threshold raised by its PMOS at 2, 4 and 6 um: 4.23, 4.08 and
     4.03 ns, while the falling-rail edge grew from 2.9 to 3.1 and 3.2 ns;
  3. the low clamp at 8 um with the 4 um inverter PMOS: 4.04 ns, no gain.
- Kept: low clamp 4 um, inverter PMOS 4 um (tt went from 3.50 to 2.52 ns); with VREF's
  decoupling raised to 20 pF (below) ss_hot gives 4.01 ns, the best figure. Still open: the
  stage-2 load's capacitance on OUT2 (a denser load on a bias of its own costs power that
  power_lp has no room for) is weighed with the corner work.

## gm/ID tables and narrow devices
- Seen: the tables, swept at W 10 um, give a current density that a 0.5 um NMOS (L 2 um) reaches
  only at 0.64 of, and a 4.05 um NMOS (L 1 um) at 0.84 of, at the same VGS (operating points of
  bias and core at ss_cold); the PMOS at 12 um a finger agree within 1%.
- Cause: narrow-width effects in the kit's model, absent at the sweep's width.
- Effect: mirror ratios hold (all units alike); the VGS that droop.size predicts for the narrow
  NMOS is low by 5 to 17 mV. Fix: open (sweeps at the cells' finger widths).

## VREF kick
- Seen: with 3 pF on VREF the pair's kick moved VREF by 5 mV; with 10 pF by 2.2 to 2.7 mV at
  the moment FLAG switches, fast mode, over the four corners (delay bench, CI run of the second
  full sign-off), against a target of 1.6 mV.
- Cause: VCS follows the steered pair by 30 to 40 mV and OUT1 swings by several hundred mV; the
  INR devices' Cgs and Cgd carry both into VREF.
- Fix: 20 pF in four plates: 1.19 to 1.43 mV in fast mode and under 0.85 mV in low-power mode
  (`signoff sim signoff/droop.toml delay`, all corners); the slowest fast-mode delay went from
  4.08 to 4.01 ns (ss_hot).

## A headroom figure that passed when its probe failed
- Seen: a first headroom deck started its minimum at 1 V and compared strings in an `if`; the
  comparison and the device probes failed with errors and the deck still printed 1000 mV.
- Cause: ngspice's control language goes on after a failed statement.
- Fix: the deck starts its minimum from the first probe itself, so a failed probe leaves the
  figure unprinted and the run fails; the cases are written out, not compared as strings.

## Pair out of saturation at hot, low supply
- Seen: the headroom bench in fast mode gave -64 mV at ss, 1.08 V, 105 C (and -82 mV at sf,
  -54 mV at ff 1.08 V 105 C, -42 mV at fs 1.32 V 105 C); balanced at ss_hot, VCS 0.860 V and D
  0.648 V left the pair 0.212 V against a vdss of 0.197 V.
- Cause: the NMOS mirror load at gm/ID 7 needs more VGS hot while the pair's VSG falls and its
  vdss grows; the gm/ID tables and droop.size's rule covered the cold corners only.
- Fix: the mirror load at gm/ID 10 (four 9.2 um, L 1 um, ng 2): D 0.501 V at ss_hot; least
  margin 41.9 mV at ss_hot and 45.3 mV at ss_cold, fast (`signoff sim` of the headroom bench);
  tables at ss and ff 105 C and droop.size's rule at ss_hot as well.

## FLAG held near mid-rail by the low clamp
- Seen: with the low clamp XMCN (NMOS from D to OUT1, gate on OUT2) and the wider load, low-power
  mode gave 290 ns at ff 1.08 V 105 C and FLAG never rose at fs 1.32 V 105 C on the falling-rail
  step (delay bench, scratch configuration with the crossings as corners); the first cut already
  took 47.7 ns at fs 1.32 V 105 C.
- Cause: as OUT2 rose, XMCN turned on and lifted OUT1 back towards D, which turned XMN2 on again.
  The loop settles OUT2 about one NMOS threshold above OUT1, near 0.6 V, where the buffer's raised
  threshold was never crossed at the fast-NMOS hot corners in low-power mode.
- Fix: XMCN removed. The rising-rail edge that it had sped up now starts from OUT1's floor, and
  stage 2's small load (below) keeps it at 3.10 ns at its slowest (ss, 105 C, bcs passives); the
  low-power delay is 5.5 to 8.3 ns over all thirteen corners and crossings (delay bench).

## Stage-2 load on the tail's bias
- Seen: the rising-rail edge missed 4 ns at ss_hot (4.01 ns) and at sf 1.08 V 105 C (4.33 ns).
- Cause: two 98 um tail units as stage 2's load put about 128 fF on OUT2.
- Fix: stage 2 at 40 uA fast on two 3.62 um, L 0.5 um PMOS copies of their own diode in bias,
  fed by 2.5 uA NMOS units (1 in low power, 8 fast): OUT2 carries 12 fF; low-power supply power
  fell from 93.6 to 90.3 uW at tt (power bench).

## Systematic offset from the buffer's threshold
- Seen: with the first inverter's PMOS at 4 um the trip point sat 0.67 mV (input-referred) below
  VREF at ff 1.08 V 105 C and fs 1.32 V 105 C (a DC sweep of INT on bias, preamp and buffer).
- Cause: OUT2 balances near 0.42 to 0.67 V while that inverter switched near 0.7 V, so the
  preamp had to move OUT2 by 0.2 V more at its finite gain.
- Fix: PMOS 2 um (4 times the NMOS): 0.47 mV or less at the four corners, 0.57 mV at fs
  1.32 V 105 C; 1 um gave 0.45 mV but slowed the rising-rail edge from 3.10 to 3.17 ns.

## Middle taps slower than TAP 15
- Seen: at 50 mV overdrive, fast mode, tt, TAP 7 takes 4.05 ns and TAPs 6 to 8 miss 4 ns, against
  2.37 ns at TAP 15 (taps bench, every tap at tt).
- Cause: only T0 and T15 are compensated by the string's cmim sections; a middle tap reaches
  VTAP through its own Thevenin resistance, up to about 3 kOhm, into the pair's gate and the mux's
  junctions (about 0.4 pF).
- Attempts (taps bench at tt and ss_hot, TAP 7 and 15, scratch copies of the cells):
  1. pair at L 0.25 um (W 48 um, half the gate area): TAP 7 3.30 ns at tt and 4.02 ns at ss_hot,
     but the headroom bench fell to 22 mV at ss_hot, fast (41.9 mV with L 0.5 um), under the
     30 mV rule of droop.size;
  2. the mux's NMOS halves at 2 um instead of 4 um: TAP 7 unchanged (4.06 ns at ss_hot), TAP 15
     slower (2.58 to 2.77 ns) from the higher on-resistance;
  3. pair at L 0.35 um, W 48 or 32 um: TAP 7 4.40 and 4.02 ns at ss_hot, headroom 29.6 and
     27.5 mV at ss_hot.
- Kept: the pair at L 0.5 um and the mux at 4 um. The every-tap delay is a stretch row of the
  project (taps_typical, taps_corners); headroom is binding and its rule is not eased for it.

## Clamp loop gain margin
- Seen: the stability bench puts the idle clamp loop's gain at -5.85 dB at its highest in fast
  mode at ss_hot (rail 1.115 V, 15 mV above the trip), -6.66 dB at tt and -7.50 dB at ff_cold,
  against the 10 dB margin of the row; low-power mode kept 12 dB or more in that run. The loop gain never
  reaches 0 dB, so no rail point has a phase margin, and the 20 mV step at the worst point
  leaves OUT2 with 5 to 8 % of overshoot and FLAG without a crossing.
- Cause: where the clamp XMC starts to conduct, OUT1 follows its gate almost as a source
  follower while stage 2 still has gain, so the loop gain is near stage 2's own.
- Attempts (stability bench at ss_hot, fast mode; headroom bench at ss_hot):
  1. XMC's drain on VSS instead of D: 3.7 dB, headroom 33 mV (worse: XMC saturated has more gain);
  2. XMC 16 um at L 0.25 um: 2.2 dB, headroom 42 mV;
  3. XMC 4 um at L 0.13 um: 8.6 dB, but headroom 10.6 mV at ss_hot, fast, under droop.size's
     30 mV rule.
- Kept: XMC 8 um, L 0.13 um, drain on D; the rows stability_gm and stability_short stand in the
  pending list with the best figure.
- Since: with ff 1.08 V 105 C a corner of the configuration, the CI run on a clean clone of
  commit e7d1dc9 gives 4.22 dB there in fast mode (30 rail points under 10 dB) and 3.43 dB in
  low-power mode (10 points; 10.5 dB or more at the other corners in low power); the worst
  20 mV step leaves OUT2 7.3 % of overshoot and FLAG without a crossing. Before the VBP2 leaker
  XMKP2 the low-power figure there was 1.97 dB (CI run of commit 8ceb831).

- Measured wrongly: the figure above was -max|T|, the loop's low-frequency gain, not a margin.
  At ff_hot_lo, low power, rail 1.105 V, |T| is -3.43 dB from 1 kHz to 1 MHz with its phase near
  0 degrees and falls to -40.7 dB at 10 GHz, where the phase reaches -169 degrees. The bench now
  takes the gain margin where the phase reaches -180 degrees (at the sweep's top as a stated
  bound where it never does) and the phase margin at each 0 dB crossing, and prints the
  low-frequency gain apart (lf_gain_db): no rail point falls short at any corner in either mode,
  and the worst gain margin is 15.4 dB at ff_hot_lo, fast, rail 1.32 V (stability bench at every
  corner, both modes). The circuit did not change.

## FLAG at 0 without IBIAS at ff, 105 C
- Seen: with IBIAS absent at ff 1.08 V 105 C the modes bench held FLAG at 0 in low-power mode
  (OUT2 pulled down by XMN2) with the OUT2 pull-up XMKU at 0.15/10 um; with XMKU at 0.2/5 um
  low-power mode passed, but fast mode kept FLAG at 0 from power-up to about 3 us.
- Cause: the bias units leak without IBIAS (about 10 nA each at ff 105 C, eight of them in fast
  mode, more while the IBIAS node still holds the charge that power-up coupled into it); that
  current through the PMOS diode held VBP 50 to 60 mV under VDDA, the tail then leaked 0.7 uA,
  OUT1 rose to 85 to 125 mV and XMN2 sank 0.8 uA, as much as XMKU sources. VBP, with about
  7 pF of tail gates on it, recovers only at that leakage current.
- Fix: XMKU at 0.2/5 um (trip shift under 0.2 mV, balance bench) and a VBP pull-up leaker XMKP
  (PMOS, gate on VSS) in bias that sources the units' leakage. In a power-up transient of bias
  and core at ff 1.08 V 105 C, fast, IBIAS absent, INT 0.42 V, FLAG rises for good 1.16 us after
  VDDA with XMKP at 0.15/10 um (the modes bench, whose window opens at 1.1 us, still failed) and
  0.71 us at 0.15/5 um, which was kept. Biased, it takes 0.60 uA fast and 0.42 uA low power at
  ff 105 C (8 % of the low-power diode current). A 0.15/10 um NMOS pull-down on IBIAS instead
  (0.75 us) took 1.3 uA of the 5 uA bias and was dropped.

## Trip shift from the VBP leaker at cold, 1.32 V, low power
- Seen: the CI run's balance bench gave 0.89 mV at ff_cold, low power, against the project's
  row balance_offset (+-0.5 mV at the pair's input); at the crossings 0.97 mV at fs 1.32 V
  -40 C and 0.65 mV at sf 1.08 V -40 C, low power (balance bench, sweeps/crossings.toml).
- Cause: XMKP (gate on VSS) is in triode with the whole supply as its gate drive; at cold and
  1.32 V it takes a larger share of the 5 uA low-power diode current, so the tail runs short
  against stage 2's load on VBP2. With XMKP left out the same corners give 0.35 and 0.39 mV
  (balance bench on a scratch copy), but FLAG then stays at 0 without IBIAS at ff 105 C.
- Attempts (balance bench at the six corners and the nine crossings, scratch copies of bias):
  1. XMKP's gate on IBIAS instead of VSS: 0.59 mV at ff_cold, low power;
  2. a matching leaker on VBP2 (PMOS 0.15 um, gate on VSS) at L 13 and 15 um: +0.53 and
     +0.59 mV at ff_cold, low power;
  3. the same at L 10 um: -0.46 to +0.42 mV over the six corners, but -0.61 mV at sf 1.32 V
     105 C, fast (VBP2's diode sits at a larger VSG than VBP's, so at hot the new leaker takes
     the larger share).
- Kept: XMKP2 at 0.15/10 um (cells/bias.sp); FLAG without IBIAS still rises 0.73 us after VDDA
  at ff 1.08 V 105 C, fast (modes bench). The crossing miss stands in signoff/pending
  (crossings:balance_offset).

## Planted fault judged on the layout drawn before it
- Seen: in the CI run of commit 8ceb831 the fault mirror_side (stage 1 inverted) left
  function_typical at 32 of 32, so the faults check failed.
- Cause: the patch changes cells/preamp.sp and layout/core.py, but the detector's benches take
  the core from build/layout/core.gds, which the sign-off's copy did not draw again.
- Fix: the fault entry builds the copy with `make layout` before its run. In a faults run of
  signoff/droop.toml on the fix (stopped before it ended), the patched core's function bench at
  tt, fast gave FLAG 0 with the rail 10 mV below each trip point and 1 with it 10 mV above.

## Model delay with stage 1's small-signal capacitance
- Seen: the first model took C1 from stage 1's unity-gain frequency at the trip point
  (gm1 / 2 pi f_u, 240 fF at tt, fast). Its delay at 50 mV, TAP 15 was 3.55 ns against 2.57 ns
  for the transistors, 38 % over (model bench, `signoff sim signoff/droop.toml model --corner
  tt`), with t_1 1.98 ns on the rising rail.
- Cause: at the trip point stage 2's gain multiplies XMN2's gate-drain capacitance onto OUT1.
  While OUT1 slews from its idle level, OUT2 rests at its rail and stage 2 does not follow, so
  that Miller capacitance is not there yet (the OUT1 ledger in preamp.sp holds 61 fF of devices
  and 23 fF of wiring).
- Fix: C1 is now OUT1's capacitance from its admittance at 1 GHz (Im Y / w, where stage 2's gain
  and the clamp loop have fallen away), the mean of the trip point and the edge's idle input:
  110 fF for the falling rail and 138 fF for the rising rail at tt. The model then gave 2.46 ns
  at tt (4.2 %) and 1.6 to 7.9 % over the six corners (`make datasheet`, model run).

## Model reading a slow tap too early
- Seen: the model read the tap's drive 2 ns after the rail step. TAP 7, whose step response is
  the slowest (72 % of its step at 2 ns), came out at 7.63 ns at tt, fast, against 4.14 ns for
  the transistors (taps bench, CI run of e7d1dc9).
- Cause: a middle tap is still rising while stage 1 slews, and at 2 ns it had passed the trip by
  only 3 mV of its 20 mV.
- Fix: the drive is read at the moment OUT1 reaches the trip (t_mux + t_1), found by iteration.
  TAP 7 now gives 4.94 ns at tt (19 % over); TAP 15, where the row model_delay is held, did not
  move. The datasheet shows transistor points at TAPs 0, 7 and 15 beside the curves.

## Concurrent core builds sharing the kit's temporary file
- Seen: with the pair_ninth faults added, the sign-off redrew three patched cores side by side
  (`make layout` as each fault's build), and mirror_side's build stopped in the kit's PCell
  library with FileNotFoundError for /tmp/via_stack_code_pre.py (CI run of ffa8036, faults check).
- Cause: the kit's PCell library writes a preprocessed module to a fixed name in the temporary
  folder, loads it and deletes it; a second KLayout loading at the same moment deletes the first
  one's file.
- Fix: `make layout` and `make layout-png` give each KLayout run its own TMPDIR. Four builds run
  at once in separate copies then all finished.

## Release hand-over kicking FLAG back
- Seen: with HYST 1, fast mode, ss_hot and the rail ramping up at 5 mV/us, FLAG fell at the
  release threshold, rose again 2.8 ns later and fell once more (hyst_width, three falling and
  three rising crossings where two of each are right).
- Cause: on a slow ramp OUT2 crawls through the buffer's threshold, so FLAG spends nanoseconds
  near mid-rail. When it passed the decode's threshold the old switch (T16, its NMOS gate on a
  fast-falling NOR output) turned off 0.15 ns before the new one (T15, on a slowly rising NOR
  output) turned on, and its channel charge pulled the floating VTAP 6.5 mV down for 0.4 ns:
  enough to turn the preamp back while it still sat at balance.
- Attempts (hand runs of that deck): a dummy NMOS on VTAP gated by SELB16 to SELB18 (1.5, 2 and
  3 um) removed the extra edges there, but SELB lags SEL by one gate, so VTAP still dipped 5 mV
  for 60 ps before the dummy caught up, a timing left to the synthesised decode.
- Fix: every NMOS switch gate is driven by two local inverters, the second with a 2 um PMOS and a
  0.15/1 um NMOS, so a switch turns on fast and off slowly and the new tap holds VTAP while the old
  one lets go (make before break).

## Droop hand-over kicking FLAG back at the other taps
- Seen: `make hysteresis` ran the width at every tap at tt: in fast mode 10 of 48 runs gave six
  crossings of FLAG instead of four (HYST 1 at TAP 2, 4, 6, 8, 10 and 12; HYST 2 at TAP 1, 4, 5
  and 8), where TAP 15, the only tap of the rows, gave four at every corner. Run again at
  ss_hot, ss_cold and ff_cold, TAP 2, HYST 1 failed the same way.
- Cause: the make-before-break drivers above turn a switch on in tens of ps and off over a
  nanosecond, so at the droop edge nothing cancelled the new switch's turn-on: its channel
  charge pushed VTAP 13 mV up for 0.3 ns (tt, TAP 2 to T3) while FLAG was at 0.8 V, and the
  preamplifier, still at balance on a 5 mV/us ramp, turned back. Where TAP + HYST changes one
  bit of the code the decode hands over fastest; TAP 15 (01111 to 10000 and beyond) changes
  several and had hidden it.
- Attempts (hand runs of the failing decks with the mux's devices changed): (1) slower turn-on
  (second inverter 0.15 um PMOS at L 0.13 to 1 um, NMOS at L 2 to 4 um) still gave six
  crossings at tt, TAP 2; with the slowest the droop edge held but the release failed, where
  the weak drivers' gates bootstrapped to 1.5 V and -0.5 V; (2) slow symmetric
  edges (0.15 um devices, both L 0.25 to 1 um) failed at tt, ss_hot and at TAP 15; (3) a dummy
  NMOS per switch on VTAP, source and drain joined, gated by the switch gate's complement SN
  one inverter earlier, with a strong symmetric second inverter: four crossings at tt, ss_hot,
  ss_cold and ff_cold for TAP 2 and at ss_hot and ss_cold for TAP 15, with dummies of 1, 1.5
  and 2 um.
- Fix: the third, with 1.5 um dummies. The unselected dummies load VTAP: with 2 um, delay_fast
  at ss_hot went from 3.34 to 3.48 ns and hyst_release_fast from 3.74 to 3.95 ns, so the
  dummy is kept under half the switch's width.

## Operating point with the hysteresis loop at ss_cold
- Seen: hyst_delay at ss_cold, fast mode, HYST 1 and 3 stopped at the operating point (gmin and
  source stepping failed, then the transient operating point).
- Cause: with HYST set the operating point must solve the positive loop FLAG -> decode -> mux ->
  VTAP, which has two solutions near the trip point.
- Attempt: `.nodeset v(flag)=0`, since every hysteresis bench starts with the rail above the trip
  point: that run then gave 2.43 ns droop and 3.27 ns release delay, but with the mux's gate
  drivers in, four of 36 runs over the six corners still failed there (ss_cold, and tt low power
  at HYST 2).
- Fix: the benches apply HYST 5 ns into the run (hyst15.inc), so the operating point is solved
  without the loop; HYST is a static pin, set before the rail moves.

## Hysteresis width read from a fast ramp
- Seen: at 20 mV/us, fast mode, HYST 3 the width came out 0.26 mV (tt) and 0.63 mV (ss_hot)
  short of 60 mV, against 0.13 and 0.01 mV at HYST 1; at 5 mV/us the ss_hot figure was 0.02 mV
  (hyst_width).
- Cause: the release at HYST 3 reads the rail through T18, which is not compensated, and its
  error grows with the ramp's rate; at HYST 0 both edges also lag a ramp (0.19, 0.56 and 1.45 mV
  of apparent width at 3, 10 and 30 mV/us, tt, low power).
- Fix: the width bench ramps at 5 mV/us through each threshold in both modes.

## FLAG loaded by the decode
- Seen: with FLAG fed back to the decode, seven kit cell inputs sat on it, 19.7 fF in the kit's
  typical Liberty beside the 50 fF that the delay rows assume.
- Fix: the mapper puts one sg13g2_buf_1 on FLAG (iopadmap in cells/tap_decode.py): 2.3 fF.


## CI over its 30 minutes
- Seen: with the hysteresis in, CI ran past 45 minutes on 8 cores: the droop sign-off's spec
  check alone took 2682 s (CI run of a61e464), the faults check about 19 minutes more (CI run of
  dacf58d).
- Cause: the detector grew from about 430 to 726 transistors (the hysteresis decode, the mux's
  gate drivers and dummy switches), and most transient benches stepped at the 50 ps largest step
  through holds of 100 to 400 ns; offset's DC sweep ran on ngspice's Sparse solver; the model's
  string run took 16 .noise analyses on all 16 copies at once; signoff runs a fault's rows on two
  of the eight cores, so the offset fault's 100 runs set the faults check's length.
- Attempts: a 0.2 ns largest step at trtol 7 read delays 15 to 33 ps low and left 8 of 50 resolve
  samples at ss_cold without an operating point; a 0.5 ns step in the stability bench's step run
  read its 33 uV overshoot as 56 uV (kept at 0.2 ns); offset's fine sweep from 2 mV below the
  coarse crossing left one of 100 samples to ngspice's transient fallback (it starts 5 mV below).
- Fix: steps by truncation error at trtol 1, at most 0.5 ns through edges and 5 ns on holds;
  KLU for every deck without .noise; each tap's noise on its own copy; the longest runs first.

## FLAG2 late without IBIAS
- Seen: with channel B on (EN2 at 1) and IBIAS absent, FLAG2 came to 1 only 1.1 us after VDDA
  was up at ff 1.08 V 105 C, fast mode, VSENSE2 at 1.32 V, against 0.7 us for FLAG with channel B
  off (en2 bench, run 3; modes bench, run 3).
- Cause: VDDA's rise couples onto the IBIAS diode's gate line, and with channel B on, its units
  double that charge: the line rose to 70 mV and leaked away through the diode over about 1 us,
  while every unit of both channels leaked into its PMOS diode and held VBP and VBP2 under VDDA.
  Channel B's tap sat at 0.42 V (VSENSE2 at 1.32 V), which holds stage 1 toward FLAG2 at 0 longer
  than channel A's 0.38 V.
- Fix: 2 pF of cmim on the IBIAS line in bias: it stays at 5 mV and FLAG2 is at 1 from 0.7 us.

## Channel B's off current read from an operating point
- Seen: en2_current's operating point with EN2 at 0 failed at ss_cold in both modes ("timestep
  too small", then NaN), and the figures of the first runs were empty.
- Cause: with EN2 at 0 the drains of channel B's mirror units float between two off switches,
  and at -40 C nothing but gmin holds them.
- Fix: the bench ramps its supplies, IBIAS and rail from 0 in 100 ns and averages the currents
  over the last 0.5 us of a 2 us transient.

## Crosstalk bench too long for CI
- Seen: the first crosstalk bench took 20 minutes a run at tt (6 mV/us ramps over +-6 mV and a
  1 us hold, channel A toggling for 9 us: 180 decisions of channel A).
- Cause: each of channel A's decisions needs a few hundred small steps of the whole macro.
- Fix: ramps over +-4 mV at 16 mV/us (the mean of the falling and rising crossings cancels the
  ramp's lag) and a 0.4 us hold, channel A toggling for 1.4 us: about 5 minutes a run at tt.

## Channel A's hand-over slowed by the two-channel decode
- Seen: with both channels' decode mapped as one flat module, chatter_extra_edges read 2 at
  ss_hot, fast mode, HYST 1 (chatter bench): on the release, SEL16 fell about 0.3 ns before SEL15
  rose, VTAP swung 4.5 mV toward FLAG = 1 for 0.3 ns while the preamplifier sat at its decision,
  and FLAG made a 0.2 ns runt pulse 2.8 ns after it fell.
- Cause: ABC shared logic between the two channels and mapped channel A's select differently
  (an a21oi_1 where the landed decode had an a21oi_2 driving SEL15's cone), so the skew between
  the falling and the rising select grew past what the mux's slow turn-off covers.
- Fix: rtl/tap_channel.sv holds one channel's decode and tap_decode places it twice; the mapper
  keeps the hierarchy through ABC and flattens after, so both channels get exactly the cells of
  the landed one-channel decode (their select cones compare equal, output by output). Chatter at
  ss_hot and tt, HYST 1: 0 extra edges again.

## Chatter bench blind to other noise draws
- Seen: the chatter bench had one noise seed (7), one ramp (60 mV/us) and one rms (2 mV), and
  gave 0 extra edges at HYST 1 at tt and ss_hot; runs outside the project's benches with
  another seed and ramp rate (fast mode, HYST 1) gave one extra rise and fall at tt with 2 mV
  rms and at ss_hot with 3 mV rms.
- Cause: whether the hand-over turns FLAG back depends on how far past its decision point the
  preamplifier is when the decode moves VTAP, which the noise just before the decision sets; one
  draw at one ramp samples a handful of decisions.
- Fix: the bench takes {seed}, {ramp} and {rms}; chatter_noise.inc holds a unit-rms waveform for
  each of seeds 7, 11 and 13; a second CI row (chatter_extra_edges_slow, 20 mV/us, 3 mV rms) and
  `make hysteresis` runs the three seeds at both ramps and both rms at every corner. To keep the
  20 mV/us runs short, the rail ramps at the stated rate only through +-5 rms about the live
  threshold and moves at 1 mV/ns in between (benches/chatter.sp): 0.81 us a run at 60 mV/us and
  2 mV rms, 3.14 us at 20 mV/us and 3 mV rms, against 2.77 us for the former 60 mV/us span.

## Hand-over undoes a marginal decision at ss_hot
- Seen: chatter bench, fast mode, HYST 1, on the cells of 80dce3b: 0 extra edges in all 12
  cases at tt, but at ss_hot 2 with seed 11 at 60 mV/us (2 and 3 mV rms) and 4 with seed 13 at
  20 mV/us and 2 mV rms (signoff sim runs in build/runs/h1_s11_13; the last deck rerun with
  VTAP, T15, T16, SEL15 and SEL16 saved). There, at the droop edge, FLAG crept up to 0.90 V of
  1.08 V with the rail 1 to 4 mV above the trip point and the noise carrying it back and forth;
  SEL15 fell about 0.5 ns before SEL16 rose, the floating VTAP rose 3.1 mV above T15, and FLAG
  fell 1.8 ns after rising and rose again 1.8 ns later. At the release, SEL16 turned off with
  T16 kicked 13 mV down and VTAP 7 mV below T15 for about 0.5 ns, 1 ns after FLAG had fallen:
  FLAG made a 1 ns runt to 0.84 V, and the decode handed VTAP to T16 and back once more. In
  the seed 11 run at 60 mV/us and 2 mV rms (deck rerun the same way), the rail dipped 1 mV below
  the trip for about 1 ns and went back 2.4 mV above it: FLAG rose to 0.60 V over 1.6 ns and
  fell back before SEL15 had moved, a runt just over vdd/2 that no hand-over could hold.
- Cause: at ss_hot the preamplifier leaves its decision point slowly, and the loop that adds the
  hysteresis (FLAG, decode, mux: about 2 ns) acts only after FLAG has crossed. A noise dip of
  1 ns can then carry FLAG across vdd/2 and back before it acts (seed 11), and when it acts the
  mux's break before make at the droop edge, and the switches' charge on VTAP and on the taps at
  both edges, reach the preamplifier while the marginal decision is still within the 6.3 mV
  between T15 and T16 that the hand-over is meant to add (seed 13).
- Fix: none yet; it belongs to the core, decode and mux cells. A listed miss of `make hysteresis`
  (docs/crossings.md, Chatter); the CI rows (seed 7) read 0 at tt and ss_hot.

## CI over its 30 minutes and its CPU aim with two channels
- Seen: with the second channel CI took 3044 s on 8 cores and 17,546 s of CPU on a clean clone
  of 1f1e001 (spec check 1985 s, faults check 961 s), against 1982 s and 7,405 s with one
  channel and the 30 minutes and 12,000 s it aims at.
- Cause: every detector bench simulates the whole macro, about 1,300 transistors against 640, and
  856 of them are the decode's kit cells; channel B's rows add about 4,500 s of runs (crosstalk
  and en2 the longest).
- Fix: none yet. Channel B's rows run at tt and their worst corner, every corner in make
  second-rail; the crosstalk bench was cut from 20 to about 6 minutes a run. Then the decode
  without SELB, the mux's PMOS halves on their own drivers (next note): 995 transistors, the
  decode's kit cells 552, and a run of delay or function at tt about a quarter shorter. With the
  taps rows over every code in both modes added, CI on a clean clone of d51ab71 took 2358 s and
  13,645 s of CPU. Still open: ci:wall_time and ci:cpu_time in signoff/pending.


## Compensated nodes that loaded the rail pin
- Seen: with seven compensated nodes each its own divider (plates from the node to VSENSE and to
  VSS only, 20 times the largest load at bcs), TAP 15 took 3.65 ns at ss_hot against 3.44 ns on
  the old chain, and modes_settle_fast 4.50 ns against 4 ns (taps and modes_speed benches): the
  VSENSE pin, behind the benches' 10 Ohm, settled with about 0.2 ns instead of 0.04 ns.
- Cause: an own divider takes its whole charge from the rail; seven of them put 23 pF of C_up on
  VSENSE, against about 4 pF for the old chain.
- Fix: neighbouring nodes share a section plate, which costs the rail little charge because the
  two nodes move nearly alike; the anchors shrink to what the 20-times rule still needs by nodal
  analysis (cells/tap_string.py). With 4.5 pF sections C_up is 11.7 pF.

## The selected load counted in every node's balance
- Seen: with the VTAP load (395 fF) counted in each node's balance, the rising edge came 0.19 ns
  later than with none (TAP 15 at ss_hot 3.67 against 3.48 ns, taps bench); the string alone
  (a 150 mV step through 10 Ohm, 395 fF on T15, ss_hot) left the unselected nodes 4 % long and
  T15 2.9 % long 300 ns after the step, decaying over microseconds.
- Cause: only one tap is selected, so the other six nodes step long by the load over their
  capacitance; that charge can leave the string only through its 56 kOhm top and 30 kOhm bottom
  sections, with the nodes' 63 pF to AC ground (anchors only): a time constant near 1 us, so the next edge of a
  bench starts from a tap that has drifted toward the previous step.
- Fix: the balance counts none of the load (LOAD_IN_BALANCE 0 in cells/tap_string.py); the
  selected node's short step is shared at once by its section plates and settles in a few ns.

## Fast-mode delay after a SPEED change over 4 ns with the new string
- Seen: modes_settle_fast 4.26 ns at ss_hot (modes_speed, SPEED fast to low power and back,
  rail step 20 ns later), against 3.9957 ns before; 4.17 ns with the IBIAS plate behind 20 kOhm,
  4.02 ns with no IBIAS plate at all.
- Cause: the old chain overshot T15 by about 2 mV for a few ns at each step, which sped the
  rising edge; the new nodes do not, and VTAP still reaches its tap through the selected switch
  and the pair's gate (about 0.3 ns at ss_hot), while the mirror has not settled 20 ns after
  SPEED.
- Fix: a 123 fF speed-up plate from each rail to its VTAP (cells/droop_detector.sp), below the
  175 fF at which VTAP would pass its tap's level, and the IBIAS plate behind 20 kOhm of rhigh
  (cells/bias.sp): modes_settle_fast 3.86 ns, TAP 15 3.17 ns at ss_hot.

## Tap mux without its PMOS halves turning FLAG back
- Seen: with the decode's SELB outputs dropped and the mux's PMOS halves removed (the NMOS half
  alone carries VTAP near a trip point), chatter_extra_edges read 2 at ss_hot, fast mode, HYST 1
  (chatter bench); tt read 0, and hyst_width at tt and ss_hot, HYST 1 gave four crossings.
- Cause: on the release the old switch's gate falls before the new one's rises, and VTAP floats
  between them: 0.32 ns at ss_hot with the decode re-mapped without SELB (SEL15 rises 0.28 ns
  after SEL16 falls; 102 cells against 150, the a21oi_2 in SEL15's cone now an a21oi_1), 0.21 ns
  with the old decode (a deck of the decode and channel A's mux alone, FLAG from a kit inv_2 into
  50 fF). Without the PMOS halves VTAP dipped 4.3 mV against the release step in that gap and FLAG
  rose again 2.6 ns after it fell. The old decode's cells with the PMOS halves removed failed the
  same way on the same deck (4.2 mV, FLAG rose again), so it is the PMOS halves, not the decode's
  new timing, that the hand-over needs.
- Attempts: ABC's delay target from 150 to 400 ps and its output load from 10 to 80 fF gave the
  same mapping, so the gap could not be narrowed from the mapper.
- Fix: the PMOS halves stay, each gated by its own SN (the complement that the mux's gate driver
  makes of SEL one inverter before the NMOS gate), not by the decode's SELB. On the same chatter
  deck VTAP dipped 3.7 mV and FLAG made one rise and one fall; chatter_extra_edges 0 at tt and
  ss_hot.

## Width bench's step collapsing at the release
- Seen: with the decode without SELB and the PMOS halves on SN, hyst_width at tt, low power,
  HYST 1 stopped with "timestep too small" at 8.03 us, trouble with node vref, as FLAG fell at
  the release (the other 11 of the row's 12 runs at tt and ss_cold gave four crossings).
- Cause: the solver at that instant, not the circuit: nothing in the mux switches yet (FLAG at
  0.82 V), and the same deck ran through with ngspice's Sparse solver, and with KLU at trtol 7,
  FLAG falling at 1.1208 V in both, as before the change.
- Attempts: Sparse (`.option sparse`) over the row's runs left the five ss_cold runs that ended
  without an operating point (node vref); KLU at trtol 7 over the row's 12 runs ran tt through but
  collapsed at ss_cold, fast, HYST 3 at the release (8.07 us, node vref); cshunt 10 aF on the
  failing run moved its collapse to node hyst0.
- Fix: rshunt 1 TOhm (1 pA at 1 V on every node) with KLU at trtol 1: all 12 runs at tt and
  ss_cold gave four crossings, width error 0.075 to 0.452 mV and trip shift 0 to 0.015 mV, the
  runs that had ended before within 1 uV of their figures.

## A bench left on the old mux ports
- Seen: in the CI run of fc492f4 the string bench gave no value at any corner ("Too many
  parameters for subcircuit type tap_mux"), so string_current failed.
- Cause: the decode lost its SELB outputs and the mux its SELB ports, and benches/string.sp, which
  places the mux alone with its select lines tied, still tied 19 SELB lines.
- Fix: benches/string.sp ties SEL only; every deck that names tap_mux or tap_decode was searched
  for the old ports.

## The noise bench's operating point at ss_cold
- Seen: in the same CI run the noise bench found no operating point at ss_cold (gmin and source
  stepping failed; noise is a stretch row, so it printed no figure there).
- Cause: not traced to a device; the same cells converge at the other corners, and hyst_width had
  met the same solver stop with the decode without SELB.
- Fix: 1 TOhm from every node to ground in that bench (rshunt, about 1 pA at 1 V), as hyst_width
  has: ss_cold gives 0.819 mV and tt 0.927 mV (signoff sim, noise bench).

## The slow noisy chatter case at tt after the decode change
- Seen: chatter_extra_edges_slow (seed 7, 20 mV/us, 3 mV rms, HYST 1, fast) read 0 at tt on the
  cells of 80dce3b and 2 on those of fc492f4 (CI run), 0 at ss_hot on both.
- Cause: the decision at the release is marginal on this ramp, and the rail's noise can reverse
  the preamplifier's input within the hysteresis loop's delay (design review, finding 21); which
  seed and corner it catches moves with every change of the loop's timing. Read at tt with the
  nodes saved (cells of d51ab71): a noise dip 4 ns earlier brought OUT2 up to the buffer's
  threshold just as VTAP came back 1 mV above VREF; OUT2 hovered at 0.62 to 0.67 V, FLAG made a
  0.68 V runt, the decode half followed it (SEL15 fell for 0.4 ns, SEL16 never rose) and VTAP
  floated +2.8 then -3.8 mV. At ss_hot (seed 13, 20 mV/us, 2 mV rms) FLAG fell to 0.22 V at the
  release and a 6 mV dip of the rail turned the preamplifier back 1.1 ns before the decode had
  moved VTAP.
- Fix: see "A marginal decision turned back inside the hysteresis loop" below.

## A marginal decision turned back inside the hysteresis loop
- Seen: chatter at HYST 1 on the windowed ramps: 2 extra edges at tt (seed 7, 20 mV/us, 3 mV
  rms) and in 4 of the 12 noise cases of make hysteresis at ss_hot.
- Cause: the hysteresis acts only when the decode has handed VTAP to T[TAP + HYST]. The decode
  alone at ss_hot (FLAG from a two-inverter buffer into 50 fF, every TAP and HYST 1 to 3)
  drops the old select 0.67 to 1.05 ns after FLAG's 50 % point and raises the new one 0.05 to
  0.49 ns later, with no other select above 25 mV; the rail's noise (1 ns corners) can reverse a
  marginal decision inside that time.
- Attempts: (1) a capacitor from the buffer's first inverter (it falls as FLAG rises) to OUT1,
  a MOS channel of 1 um by 1 um: 0 extra edges in the tt case, but the extraction gave the NMOS,
  whose source and drain are both OUT1, 27 um2 of junction (OUT1's n-well tie, design review
  finding 26); as a PMOS with its gate on OUT1, 0.5 by 0.5 um, the fast delay at ss_hot grew 0.10
  ns, modes_settle_fast read 3.996 ns, and the ss_hot sweep still missed in 5 of its 12 cases:
  the capacitor loads OUT1 at rest. (2) Slow turn-off of the mux's switches (the second gate
  inverter's NMOS 0.15/1 um), so that the old tap stays on until the new one is on: the switch
  overlap came, but the PMOS half and the dummy, on SN, turned at once and kicked VTAP 4 mV up at
  the droop edge; seed 13 at ss_hot and seed 7 at tt still gave 2 extra edges. (3) The decode
  with FLAG entering last (the static sum TAP + HYST, a 2:1 select a bit on FLAG, then the
  one-hot decode): at ss_hot, TAP 15, HYST 1, the new select rose 0.62 ns after the old one fell,
  against 0.34 ns, because the index's top bit fans out to 11 gates behind a buffer. All three
  reverted. (4) A decision kick in the core: for a few ns after each FLAG edge a stack of two
  small devices pushed OUT1 the way the decision went (11 to 35 uA down, 9 to 25 uA up), gated by
  FLAG and by KD, FLAG inverted late through a slow inverter, with the speed-up plate grown to
  10 x 10 um to pay for its OUT1 wiring. HYST 1 gave 0 extra edges in all 72 cases of the sweep
  at the six corners (cells of edf8772). But at DC KD is simply FLAG inverted, so near FLAG's
  midpoint both stacks conduct and push a current into OUT1 exactly where the DC benches place
  the trip: in the CI run of a0069f2 the noise bench's operating point found no solution by gmin
  or source stepping and its five runs were still in the transient fallback after 27 minutes,
  when the run was stopped. Reverted.
- Fix: none kept; chatter_extra_edges_slow stays on signoff/pending. The lever left is a kick
  whose window comes from a coupling capacitor onto a node held at its rail by a weak device, so
  that no stack conducts at DC. The 10 x 10 um plate was kept for its own sake (design review,
  finding 25).

## CI's CPU aim and the benches' largest steps
- Seen: CI's sign-off took 13,771 s of CPU against the 12,000 s aimed at. The taps bench, 76
  runs, stepped 636 times over 220 ns at tt, fast, and 1,820 times over 820 ns in low power: its
  holds at the 0.5 ns largest step. modes, modes_speed and en2 held their power-up and level runs
  at 5 ns over 2 to 4 us, en2 its 1 us EN2 wait at 0.5 ns.
- Cause: the largest step, not the truncation error, set the step count on the holds: at trtol 1
  the edges are stepped finely whatever the largest step (0.5, 1, 2 and 5 ns read TAP 15's fast
  delay at tt within 0.07 ps).
- Attempts: hyst_width at 10 ns instead of 5 ns collapsed at the release again (timestep too
  small at 8.11 us, node vref, ss_cold, low power, HYST 1; "Width bench's step collapsing at the
  release"). modes_speed's settling run at 1 and 2 ns read its low-power delay 8 and 25 ps later
  at tt. function at 20 ns took 3,103 steps against 3,191: its edges set its steps. crosstalk at
  2 ns instead of 1 ns gave the same figures with 13 % fewer steps but no shorter run: channel
  A's 60 edges set its time. All four kept as they were.
- Fix: the delay runs (step.inc, so delay, b_delay, taps, hyst_delay and b_hyst_delay; resolve;
  the droop runs of modes and en2) at most 2 ns, the level runs of modes, modes_speed and en2 at
  most 20 ns. At tt and each bench's nearest corner: fast delays within 1.4 ps, low-power ones
  within 10 ps, step errors within 0.06 %, counts and levels unchanged.
- Also seen: the delays carry the solver's step. A 0.1 ns largest step reads TAP 14's low-power
  delay at ss_hot 51 ps longer than 0.5 ns (9.270 against 9.219 ns) and TAP 0's fast delay 3.5
  ps longer (2.969 against 2.965 ns); VTAP's step error at TAP 0 moves 0.03 % between steps.
- Result: in the CI run of 2e829e7 those benches took 4,805 s against 5,654 s in the run of
  d51ab71, but the whole run took 14,419 s of CPU against 13,645 s: the benches whose decks and
  simulated cells had not changed ran about a fifth longer (stability 781 against 638 s, offset
  912 against 733 s), so the machine was slower that time. ci:cpu_time stays on signoff/pending.

## A chatter run that stopped and read as met
- Seen: in the sweep of the decision kick's cells (edf8772) at ff_hot_lo, seed 11, 60 mV/us,
  2 mV rms, HYST 1, the transient stopped at 565 ns on "timestep too small" at node vref, and the
  bench printed flag_edges 1 and extra_edges -1, which the row's "at most 0" would take as met.
- Cause: ngspice's step collapsed as in the width bench ("Width bench's step collapsing at the
  release"); and the bench counted FLAG's crossings over whatever part of the run there was, with
  a negative count meaning only that FLAG had not risen and fallen.
- Fix: rshunt 1 TOhm in the chatter bench, as in hyst_width (the same case then ran through: 0
  extra edges); and extra_edges reads 1000 when FLAG does not rise and fall at least once or the
  run ends before its stop time, so a run that cannot be read fails.
