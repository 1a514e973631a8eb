* modes_speed: SPEED changed in use, FLAG held and the delay tsettle after a change, TAP 15
* The parameter fast is SPEED's first level; each run drives the pin's kit
* inverter to the other mode and back, with 100 ps edges.
* Runs 1 and 2, hold: the rail rests 50 mV above (FLAG 0), then 50 mV below
* (FLAG 1) the 1.10 V trip point; SPEED changes at 50 ns and back 1 us later.
* wrong_crossings counts FLAG's crossings of vdd/2 in both runs;
* excursion_pct is FLAG's largest move toward the wrong rail, % of VDDA.
* Run 3, settling: the rail rests 100 mV above the trip, SPEED changes, and
* tsettle later the rail falls in 100 ps to 50 mV below it (FLAG rises); it
* then moves slowly to 100 mV below, SPEED changes back, and tsettle later
* the rail rises to 50 mV above (FLAG falls). Each edge is timed as in
* delay, from the step's midpoint to vdd/2, and printed under the mode that
* SPEED has just changed to: tpd_to_fast_ns, tpd_to_lp_ns.
* The runs alter the sources of detector.inc. A failed run or probe prints
* no figure, and the deck exits 1.
.include $ROOT/benches/tap15.inc

.param tsettle=20n
VSRC  RAIL 0 1.15
VTS   TSET 0 {tsettle}
* steps by truncation error at trtol 1, as in step.inc: the settling run at most 0.5 ns,
* the hold runs (levels and crossings over 2 us) at most 20 ns. The settling run keeps 0.5 ns:
* its low-power edge, 20 ns after SPEED changes, read 8 ps later at 1 ns and 25 ps at 2 ns
* (tt, fast first)
.option trtol=1

.control
set nfail = 0
define most(a, b) (a + b + abs(a - b))/2
* levels from the netlist: VSIN is vdd*(1-fast), SPEED its complement
op
let vddv = v(vdda)
let sin0 = v(sin)
let sin1 = vddv - sin0
let spd0 = v(speed)
let spd1 = vddv - spd0
let ts = v(tset)
let half = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
* low power first: the first change goes to fast mode
let lpfirst = spd0 lt half
set vddv = "$&vddv"
set sin0 = "$&sin0"
set sin1 = "$&sin1"
set spd0 = "$&spd0"
set spd1 = "$&spd1"
set half = "$&half"
set lo = "$&lo"
set hi = "$&hi"
set lpfirst = "$&lpfirst"
set ts = "$&ts"

* RUNS 1 AND 2: HOLD, 50 MV ABOVE AND BELOW
let ta = 50n
let tae = ta + 0.1n
let tb = ta + 1u
let tbe = tb + 0.1n
let tend = tb + 1u
set ta = "$&ta"
set tae = "$&tae"
set tb = "$&tb"
set tbe = "$&tbe"
set tend = "$&tend"
alter @vsin[pwl] = [ 0 $sin0 $ta $sin0 $tae $sin1 $tb $sin1 $tbe $sin0 ]
let tqa = $ta - 1n
let tqb = $tb - 1n
let tqe = $tend - 1n
set tqa = "$&tqa"
set tqb = "$&tqb"
set tqe = "$&tqe"

alter @vsrc[dc] = 1.15
* at most 20 ns (5 ns before): tt and ss_hot, both modes, gave the same crossings (0) and
* excursion_pct (0.001 and 0.00083 %), 2,020 steps against 2,590 a run
tran 0.2n $tend 0 20n
meas tran h1_sa FIND v(speed) AT=$tqa
meas tran h1_sb FIND v(speed) AT=$tqb
meas tran h1_se FIND v(speed) AT=$tqe
meas tran h1_max MAX v(flag)
let up = v(flag) gt $half
let np = length(up)
let h1_cross = mean(abs(up[1,np-1] - up[0,np-2]))*(np-1)
let h1_exc = h1_max
set h1_ok = 0
if (abs(h1_sa - $spd0) < $lo) & (abs(h1_sb - $spd1) < $lo) & (abs(h1_se - $spd0) < $lo)
  if (up[0] < 0.5) & (up[np-1] < 0.5)
    set h1_cross = "$&h1_cross"
    set h1_exc = "$&h1_exc"
    set h1_ok = 1
  end
end

alter @vsrc[dc] = 1.05
* at most 20 ns (5 ns before), as run 1
tran 0.2n $tend 0 20n
meas tran h2_sa FIND v(speed) AT=$tqa
meas tran h2_sb FIND v(speed) AT=$tqb
meas tran h2_se FIND v(speed) AT=$tqe
meas tran h2_min MIN v(flag)
let up = v(flag) gt $half
let np = length(up)
let h2_cross = mean(abs(up[1,np-1] - up[0,np-2]))*(np-1)
let h2_exc = $vddv - h2_min
set h2_ok = 0
if (abs(h2_sa - $spd0) < $lo) & (abs(h2_sb - $spd1) < $lo) & (abs(h2_se - $spd0) < $lo)
  if (up[0] > 0.5) & (up[np-1] > 0.5)
    set h2_cross = "$&h2_cross"
    set h2_exc = "$&h2_exc"
    set h2_ok = 1
  end
end

* a run that starts or ends on the wrong side, or whose SPEED did not move, gives no figure
if ($h1_ok > 0) & ($h2_ok > 0)
  let wrong_crossings = $h1_cross + $h2_cross
  let excursion_pct = 100*most($h1_exc, $h2_exc)/$vddv
end
set figs = ( wrong_crossings excursion_pct )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* RUN 3: SETTLING, A 50 MV STEP TSETTLE AFTER EACH CHANGE
* hold after each step as in delay: 100 ns fast, 400 ns low power
let tw1 = 100n + 300n*(1 - $lpfirst)
let tw2 = 100n + 300n*$lpfirst
let ta = 50n
let tae = ta + 0.1n
let t1 = ta + $ts
let t1e = t1 + 0.1n
let t1m = t1 + 0.5*tw1
let t1n = t1 + 0.75*tw1
let tb = t1 + tw1
let tbe = tb + 0.1n
let t2 = tb + $ts
let t2e = t2 + 0.1n
let tend = t2 + tw2
set ta = "$&ta"
set tae = "$&tae"
set t1 = "$&t1"
set t1e = "$&t1e"
set t1m = "$&t1m"
set t1n = "$&t1n"
set tb = "$&tb"
set tbe = "$&tbe"
set t2 = "$&t2"
set t2e = "$&t2e"
set tend = "$&tend"
alter @vsin[pwl] = [ 0 $sin0 $ta $sin0 $tae $sin1 $tb $sin1 $tbe $sin0 ]
alter @vsrc[pwl] = [ 0 1.20 $t1 1.20 $t1e 1.05 $t1m 1.05 $t1n 1.00 $t2 1.00 $t2e 1.15 ]
tran 20p $tend 0 0.5n
let tq = $t1 - 1n
meas tran s_f0 FIND v(flag) AT=$&tq
meas tran s_s0 FIND v(speed) AT=$&tq
let tq = $t2 - 1n
meas tran s_f1 FIND v(flag) AT=$&tq
meas tran s_s1 FIND v(speed) AT=$&tq
let tq = $tend - 1n
meas tran s_f2 FIND v(flag) AT=$&tq
meas tran s_rise TRIG v(vsense) VAL=1.125 FALL=1 TD=$t1 TARG v(flag) VAL=$half RISE=1 TD=$t1
meas tran s_fall TRIG v(vsense) VAL=1.075 RISE=1 TD=$t2 TARG v(flag) VAL=$half FALL=1 TD=$t2
* SPEED at the first step is the first change's level, at the second the start's
if (abs(s_s0 - $spd1) < $lo) & (abs(s_s1 - $spd0) < $lo)
  if (s_f0 < $lo) & (s_f1 > $hi) & (s_f2 < $lo)
    if $lpfirst > 0.5
      let tpd_to_fast_ns = 1e9*s_rise
      let tpd_to_lp_ns = 1e9*s_fall
    else
      let tpd_to_lp_ns = 1e9*s_rise
      let tpd_to_fast_ns = 1e9*s_fall
    end
  end
end
let tsettle_ns = 1e9*$ts
set figs = ( tsettle_ns tpd_to_fast_ns tpd_to_lp_ns )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

if $nfail > 0
  quit 1
end
.endc
.end
