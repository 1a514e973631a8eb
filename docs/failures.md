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

## VREF kick
- Seen: with 3 pF on VREF the pair's kick moved VREF by 5 mV; with 10 pF by 3.6 mV at the moment
  FLAG switches (delay bench, tt, fast mode, stand-in string), against a target of 1.6 mV.
- Cause: VCS follows the steered pair by 30 to 40 mV and OUT1 swings by about 0.6 V; the INR
  devices' Cgs and Cgd carry both into VREF, about 35 fC in all.
- Fix: open. A larger cmim, or a limit on OUT1's swing, is weighed with the corner runs.

## A headroom figure that passed when its probe failed
- Seen: a first headroom deck started its minimum at 1 V and compared strings in an `if`; the
  comparison and the device probes failed with errors and the deck still printed 1000 mV.
- Cause: ngspice's control language goes on after a failed statement.
- Fix: the deck starts its minimum from the first probe itself, so a failed probe leaves the
  figure unprinted and the run fails; the cases are written out, not compared as strings.
