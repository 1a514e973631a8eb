Design review: cases from a second reading of the plan
======================================================

Cases found by reading the plan and the specification, each checked here with the shortest
simulation that shows it, and kept as a row of the project's own review (docs/review.md).

1. Input pair out of saturation at idle with a plain mirror load
----------------------------------------------------------------

At ss, -40 C, 1.08 V, TAP 15 and the rail at 1.20 V (VTAP 0.382 V, 100 mV above the trip
point) the pair splits its current unequally, and a plain NMOS mirror cannot take the
difference: OUT1 rises until the OUT1-side device leaves saturation. The case held for the
plan. The preamp now has a PMOS clamp from OUT1 to the mirror diode, gated by OUT2, which
conducts only while the detector idles and is off at the trip point. With the clamp 8 um wide
and its n-well on its source, the operating point at that corner leaves the OUT1-side device
49 mV and the tail 41 mV of margin in fast mode. droop.size checks the tail and both pair
devices with INT at 0.382, 0.35 and 0.318 V against INR at 0.35 V, in both modes, and refuses
a margin under 30 mV; its test feeds it the first clamp's rise and sees the refusal. The
headroom bench measures the same three points on the kit devices.

2. Settling time after a change of SPEED
----------------------------------------

SPEED may change in use. Eight times the tail current lifts the pair's common source by about
0.1 V; the pair's gate capacitance couples part of that into VTAP, which recovers through the
tap's resistance and capacitance over about 100 ns, while VBP and its cmim settle too. A 50 mV
droop soon after the change may then take longer than the fast-mode limit. The case holds for
the plan as a risk: it is not simulated yet. The pin table states a settling time after a SPEED
change, and the modes bench, when built, applies the 50 mV delay step that long after each
change and holds it to the new mode's delay limit; until then it stands in the pending list.
