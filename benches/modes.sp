* modes: FLAG without IBIAS, after IBIAS starts, at both ends of the rail and on a droop from its top, TAP 15
* Run 1, droop: the rail rests at vsense_max (FLAG 0) and falls in 100 ps to
* 50 mV below the 1.10 V trip point (FLAG 1); droop_ns is FLAG rising, timed
* as in delay from the fall's midpoint to vdd/2.
* Run 2: the rail rests at vsense_max, goes to 0 V and back; vmax_flag_pct
* (the worse of both rests) and zero_flag_pct are FLAG, in % of VDDA, at the
* end of each hold.
* Run 3, IBIAS absent: VDDA rises from 0 in 100 ns with the bench current
* at 0 and the rail at vsense_max; noibias_up_ns is the time from VDDA up to
* FLAG's last entry above 90% of it, noibias_flag_pct FLAG's least level from
* 1 us after VDDA is up to the end (4 us), noibias_pass 1 if above 90%.
* Runs 4 and 5, IBIAS after VDDA: as run 3, the bench current stepping to
* 5 uA 1 us after VDDA is up, the rail 50 mV above and 50 mV below the trip.
* up_above_ns and up_below_ns: from IBIAS's start to FLAG's last entry into
* the band within 10% of the rail the rail calls for (0 if it never leaves
* it); up_above_flag_pct and up_below_flag_pct: FLAG 2 us after the start.
* The runs alter the sources of detector.inc. A failed run or probe prints
* no figure, and the deck exits 1.
.include $ROOT/benches/tap15.inc

VSRC  RAIL 0 {vsense_max}
* steps by truncation error at trtol 1, as in step.inc: the droop run at most 2 ns, the others
* (levels at the ends of holds) at most 20 ns
* At ss_cold the operating point of run 4 (VDDA and IBIAS at 0, the rail at 1.15 V)
* converges only by ngspice's transient fallback, with KLU and with Sparse alike (signoff
* notes it): every node is unpowered there, and the fallback ramps the rail's source from 0
.option trtol=1

.control
set nfail = 0
define most(a, b) (a + b + abs(a - b))/2
* levels from the netlist: VSIN is vdd*(1-fast)
op
let vddv = v(vdda)
let vmax = v(rail)
let sinv = v(sin)
let ibv = @ib[dc]
let half = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
let tw = 100n + 300n*sinv/vddv
set vddv = "$&vddv"
set vmax = "$&vmax"
set sinv = "$&sinv"
set ibv = "$&ibv"
set half = "$&half"
set lo = "$&lo"
set hi = "$&hi"
set tw = "$&tw"

* RUN 1: DROOP FROM THE TOP, STEPS AS IN DELAY
let t1 = 50n
let t1e = t1 + 0.1n
let tend = t1 + $tw
set t1 = "$&t1"
set t1e = "$&t1e"
set tend = "$&tend"
alter @vsrc[pwl] = [ 0 $vmax $t1 $vmax $t1e 1.05 ]
* at most 2 ns (0.5 ns before): tt and ss_hot, both modes, gave droop_ns within 4 ps (2.1231 to
* 2.1221 ns at tt, fast; 9.2405 to 9.2366 ns at ss_hot, low power), 190 steps against 404
tran 20p $tend 0 2n
let mid = ($vmax + 1.05)/2
set mid = "$&mid"
meas tran r1_tpd TRIG v(vsense) VAL=$mid FALL=1 TARG v(flag) VAL=$half RISE=1
let tq = $t1 - 1n
meas tran r1_top FIND v(flag) AT=$&tq
let tq = $tend - 1n
meas tran r1_low FIND v(flag) AT=$&tq
if (r1_top < $lo) & (r1_low > $hi)
  let droop_ns = 1e9*r1_tpd
end
set figs = ( droop_ns )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* RUN 2: RAIL AT VSENSE_MAX, AT 0 V AND BACK
let t1 = 50n
let t1e = t1 + 10n
let t2 = t1 + $tw
let t2e = t2 + 10n
let tend = t2 + 2*$tw
set t1 = "$&t1"
set t1e = "$&t1e"
set t2 = "$&t2"
set t2e = "$&t2e"
set tend = "$&tend"
alter @vsrc[pwl] = [ 0 $vmax $t1 $vmax $t1e 0 $t2 0 $t2e $vmax ]
* at most 20 ns (5 ns before): tt and ss_hot, both modes, gave the same FLAG levels (within
* 1e-11 %), 2,250 steps against 3,630 in runs 2 to 5 at tt, fast
tran 0.1n $tend 0 20n
let tq = $t1 - 1n
meas tran r2_top FIND v(flag) AT=$&tq
let tq = $t2 - 1n
meas tran r2_zero FIND v(flag) AT=$&tq
let tq = $tend - 1n
meas tran r2_back FIND v(flag) AT=$&tq
let vmax_flag_pct = 100*most(r2_top, r2_back)/$vddv
let zero_flag_pct = 100*r2_zero/$vddv
set figs = ( vmax_flag_pct zero_flag_pct )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* RUN 3: IBIAS ABSENT FROM POWER-UP
alter @vdd[pwl] = [ 0 0 100n $vddv ]
alter @vsin[pwl] = [ 0 0 100n $sinv ]
alter @vsrc[pwl] = [ 0 $vmax 1 $vmax ]
alter @ib[dc] = 0
* at most 20 ns (5 ns before), as run 2
tran 1n 4u 0 20n
meas tran r3_min MIN v(flag) FROM=1.1u TO=4u
meas tran r3_ib MAX v(ibias) FROM=0 TO=4u
meas tran r3_vdd0 FIND v(vdda) AT=0
meas tran r3_vdd FIND v(vdda) AT=1.1u
let bad = (v(flag) lt $hi) * (time ge 100n)
let tlast = vecmax(bad*time)
* VDDA from 0, and IBIAS's diode gate near 0 V without its current
if (r3_ib < 0.2) & (r3_vdd0 < 0.01) & (r3_vdd > 0.99*$vddv)
  let noibias_flag_pct = 100*r3_min/$vddv
  let noibias_pass = noibias_flag_pct gt 90
  if tlast < 100n
    let noibias_up_ns = 0
  else
    if r3_min > $hi
      meas tran r3_in WHEN v(flag)=$hi RISE=LAST
      let noibias_up_ns = 1e9*(r3_in - 100n)
    end
  end
end
set figs = ( noibias_up_ns noibias_flag_pct noibias_pass )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* RUNS 4 AND 5: IBIAS 1 US AFTER VDDA, RAIL 50 MV ABOVE, THEN BELOW
let tib = 1.1u
let tibe = tib + 10n
let tend = tib + 2u
set tib = "$&tib"
set tibe = "$&tibe"
set tend = "$&tend"
alter @ib[pwl] = [ 0 0 $tib 0 $tibe $ibv ]

alter @vsrc[pwl] = [ 0 1.15 1 1.15 ]
* at most 20 ns (5 ns before), as run 2
tran 1n $tend 0 20n
let tq = $tib - 10n
meas tran r4_ib0 FIND v(ibias) AT=$&tq
meas tran r4_vdd0 FIND v(vdda) AT=0
meas tran r4_ib1 FIND v(ibias) AT=$tend
meas tran r4_end FIND v(flag) AT=$tend
let bad = (v(flag) gt $lo) * (time ge $tib)
let tlast = vecmax(bad*time)
if (r4_ib0 < 0.2) & (r4_ib1 > 0.3) & (r4_vdd0 < 0.01)
  let up_above_flag_pct = 100*r4_end/$vddv
  if tlast < $tib
    let up_above_ns = 0
  else
    if r4_end < $lo
      meas tran r4_in WHEN v(flag)=$lo FALL=LAST
      let up_above_ns = 1e9*(r4_in - $tib)
    end
  end
end
set figs = ( up_above_ns up_above_flag_pct )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

alter @vsrc[pwl] = [ 0 1.05 1 1.05 ]
* at most 20 ns (5 ns before), as run 2
tran 1n $tend 0 20n
let tq = $tib - 10n
meas tran r5_ib0 FIND v(ibias) AT=$&tq
meas tran r5_vdd0 FIND v(vdda) AT=0
meas tran r5_ib1 FIND v(ibias) AT=$tend
meas tran r5_end FIND v(flag) AT=$tend
let bad = (v(flag) lt $hi) * (time ge $tib)
let tlast = vecmax(bad*time)
if (r5_ib0 < 0.2) & (r5_ib1 > 0.3) & (r5_vdd0 < 0.01)
  let up_below_flag_pct = 100*r5_end/$vddv
  if tlast < $tib
    let up_below_ns = 0
  else
    if r5_end > $hi
      meas tran r5_in WHEN v(flag)=$hi RISE=LAST
      let up_below_ns = 1e9*(r5_in - $tib)
    end
  end
end
set figs = ( up_below_ns up_below_flag_pct )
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
