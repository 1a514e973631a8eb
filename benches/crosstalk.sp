* crosstalk: channel B's trip while channel A's rail steps +-150 mV about its trip at 20 MHz
* TAP and TAP2 15. Channel A's rail rests 150 mV above its trip (A still), and from t2 on
* steps between 150 mV below and 150 mV above it every 25 ns with 100 ps edges (FLAG toggles).
* Channel B's rail ramps from 4 mV above its 1.10 V trip to 4 mV below and back at 16 mV/us,
* once with A still and once with A toggling; a ramp's trip is the mean of the rail levels
* where FLAG2 first rises on the way down and first falls on the way up, which cancels the
* lag of the ramp to first order. trip_shift_mv is the toggling ramp's trip less the still
* one's, at the rail. Then channel B's rail holds 5 mV above the nominal trip for 0.4 us
* while A toggles: flag2_crossings counts FLAG2's crossings of vdd/2 there, plus one if FLAG2
* ends the hold above vdd/2. a_edges counts FLAG's crossings while A toggles, two a period;
* extra_edges counts FLAG2's crossings in the ramps beyond one rise and one fall each.
* A measurement that fails prints no figure and the deck exits 1.
.include $ROOT/benches/tap15_b.inc

.param tr=0.5u
.param t1=0.2u
.param t2={t1 + 2*tr + 0.2u}
.param t3={t2 + 2*tr}
.param th={t3 + 0.1u}
.param tend={th + 0.4u}
VRAILA RAILA 0 PULSE(1.25 0.95 {t2} 0.1n 0.1n {25n - 0.1n} 50n)
VSRC   RAIL  0 PWL(0 1.104 {t1} 1.104 {t1 + tr} 1.096 {t1 + 2*tr} 1.104
+                  {t2} 1.104 {t2 + tr} 1.096 {t3} 1.104 {th} 1.105 {tend} 1.105)

* window marks for the control block
VW1 W1 0 {t1}
VW2 W2 0 {t2}
VW3 W3 0 {t3}
VWH WH 0 {th}
VWE WE 0 {tend}
VWR WR 0 {tr}

* steps by truncation error up to 1 ns: the ramps move 16 uV in that time, and channel A's
* edges are breakpoints
.option method=gear reltol=1e-4 trtol=1
.tran 50p {tend} 0 1n

.control
set nfail = 0
run
let half = v(vdda)[0]/2
let w1 = v(w1)[0]
let w2 = v(w2)[0]
let w3 = v(w3)[0]
let wh = v(wh)[0]
let we = v(we)[0]
let m1 = w1 + v(wr)[0]
let m2 = w2 + v(wr)[0]
set half = "$&half"
set w1 = "$&w1"
set w2 = "$&w2"
set w3 = "$&w3"
set wh = "$&wh"
set we = "$&we"
set m1 = "$&m1"
set m2 = "$&m2"

* RAMPS
meas tran dn1 FIND v(vsense) WHEN v(flag)=$half RISE=1 FROM=$w1 TO=$m1
meas tran up1 FIND v(vsense) WHEN v(flag)=$half FALL=1 FROM=$m1 TO=$w2
meas tran dn2 FIND v(vsense) WHEN v(flag)=$half RISE=1 FROM=$w2 TO=$m2
meas tran up2 FIND v(vsense) WHEN v(flag)=$half FALL=1 FROM=$m2 TO=$w3
let trip_still_mv = 1e3*((dn1 + up1)/2 - 1.10)
let trip_toggling_mv = 1e3*((dn2 + up2)/2 - 1.10)
let trip_shift_mv = trip_toggling_mv - trip_still_mv

* EDGES
let np = length(time)
let t = time[1,np-1]
let hi = v(flag) gt $half
let ed = abs(hi[1,np-1] - hi[0,np-2])
let hia = v(flaga) gt $half
let eda = abs(hia[1,np-1] - hia[0,np-2])
let ramps = ((t ge $w1) & (t lt $m1 + v(wr)[0])) | ((t ge $w2) & (t lt $w3))
let extra_edges = floor(mean(ed*ramps)*(np-1) + 0.5) - 4
let hold = (t ge $wh) & (t le $we)
meas tran f2end FIND v(flag) AT=$we
let flag2_crossings = floor(mean(ed*hold)*(np-1) + 0.5) + (f2end gt $half)
let toggling = (t ge $w2) & (t le $we)
let a_edges = floor(mean(eda*toggling)*(np-1) + 0.5)
let a_expected = 2*floor(($we - $w2)/50n + 0.5)
let a_toggles_ok = abs(a_edges - a_expected) le 1

set figs = ( trip_still_mv trip_toggling_mv trip_shift_mv extra_edges flag2_crossings a_edges a_toggles_ok )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end
if a_toggles_ok < 0.5
  echo "channel A did not toggle: $&a_edges edges, $&a_expected expected"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
if $nfail > 0
  quit 1
end
.endc
.end
