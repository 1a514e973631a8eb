* en2: channel B off and on by EN2, and without IBIAS, TAP2 15, channel A on at TAP 15
* Run 1, off: EN2 at 0, VSENSE2 at 0 V, VDDA rising from 0 in 100 ns with IBIAS; run 2 the
* same without IBIAS. off_flag2_pct is FLAG2's greatest level from 1 us after VDDA is up to
* the end (3 us), in % of VDDA, the worse of both runs.
* Run 3, no IBIAS: EN2 at 1, VSENSE2 at vsense_max, VDDA rising from 0 without IBIAS;
* noibias_flag2_pct is FLAG2's least level from 1 us after VDDA is up to the end (4 us).
* Run 4, EN2 rising: VDDA and IBIAS up, EN2 at 0 and VSENSE2 100 mV above the 1.10 V trip;
* EN2 rises at te and the rail steps to 50 mV below the trip at te + ts (the settling time
* stated for EN2). valid_ns is the time from EN2 rising to FLAG2's last entry below 10% of
* VDDA before the step (FLAG2 reads 1 while channel B's mirror starts); settle_ns is FLAG2
* rising, from the step's midpoint to vdd/2, 1000 if FLAG2 is not below 10% just before the
* step or not above 90% at the end. Channel A's rail rests at 1.20 V throughout.
* A failed run or probe prints no figure, and the deck exits 1.
.include $ROOT/benches/tap15_b.inc
VRAILA RAILA 0 1.20
VSRC   RAIL  0 {vsense_max}
* steps by truncation error at trtol 1: the power-up runs (levels over 3 and 4 us) at most 20 ns,
* the EN2 run (a delay) at most 2 ns
.option trtol=1

.control
set nfail = 0
define most(a, b) (a + b + abs(a - b))/2
op
let vddv = v(vdda)
let vmax = v(rail)
let sinv = v(sin)
let ibv = @ib[dc]
let half = 0.5*vddv
let lo = 0.1*vddv
let hi = 0.9*vddv
set vddv = "$&vddv"
set vmax = "$&vmax"
set sinv = "$&sinv"
set ibv = "$&ibv"
set half = "$&half"
set lo = "$&lo"
set hi = "$&hi"

* RUNS 1 AND 2: EN2 AT 0, VSENSE2 AT 0 V, WITH AND WITHOUT IBIAS
alter @vdd[pwl] = [ 0 0 100n $vddv ]
alter @vsin[pwl] = [ 0 0 100n $sinv ]
alter @vraila[pwl] = [ 0 0 100n 1.20 ]
alter @ve2in[pwl] = [ 0 0 100n $vddv ]
alter @vsrc[pwl] = [ 0 0 1 0 ]
* at most 20 ns (5 ns before): tt and ss_hot, both modes, gave the same off_flag2_pct and
* noibias_flag2_pct (5.3e-6 and 100 % at tt), 1,560 steps against 2,980 in runs 1 to 3 at tt, fast
tran 1n 3u 0 20n
meas tran r1_max MAX v(flag) FROM=1.1u TO=3u
meas tran r1_vdd FIND v(vdda) AT=1.1u
meas tran r1_en2 MAX v(en2) FROM=1.1u TO=3u
let r1_ok = (r1_vdd gt 0.99*$vddv) and (r1_en2 lt $lo)
set r1_ok = "$&r1_ok"
set r1_max = "$&r1_max"
alter @ib[dc] = 0
* at most 20 ns (5 ns before), as run 1
tran 1n 3u 0 20n
meas tran r2_max MAX v(flag) FROM=1.1u TO=3u
meas tran r2_vdd FIND v(vdda) AT=1.1u
meas tran r2_en2 MAX v(en2) FROM=1.1u TO=3u
meas tran r2_ib MAX v(ibias) FROM=0 TO=3u
if ($r1_ok > 0.5) & (r2_vdd > 0.99*$vddv) & (r2_en2 < $lo) & (r2_ib < 0.2)
  let off_flag2_pct = 100*most($r1_max, r2_max)/$vddv
end
set figs = ( off_flag2_pct )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* RUN 3: EN2 AT 1, IBIAS ABSENT FROM POWER-UP
alter @ve2in[pwl] = [ 0 0 1 0 ]
alter @vsrc[pwl] = [ 0 $vmax 1 $vmax ]
* at most 20 ns (5 ns before), as run 1
tran 1n 4u 0 20n
meas tran r3_min MIN v(flag) FROM=1.1u TO=4u
meas tran r3_vdd FIND v(vdda) AT=1.1u
meas tran r3_en2 MIN v(en2) FROM=1.1u TO=4u
meas tran r3_ib MAX v(ibias) FROM=0 TO=4u
if (r3_vdd > 0.99*$vddv) & (r3_en2 > $hi) & (r3_ib < 0.2)
  let noibias_flag2_pct = 100*r3_min/$vddv
end
set figs = ( noibias_flag2_pct )
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* RUN 4: EN2 RISING, DROOP TS LATER
let te = 200n
let tee = te + 0.1n
let ts = 1u
let t1 = te + ts
let t1e = t1 + 0.1n
let tend = t1 + 100n + 300n*$sinv/$vddv
set te = "$&te"
set tee = "$&tee"
set ts = "$&ts"
set t1 = "$&t1"
set t1e = "$&t1e"
set tend = "$&tend"
alter @vdd[pwl] = [ 0 $vddv 1 $vddv ]
alter @vsin[pwl] = [ 0 $sinv 1 $sinv ]
alter @vraila[pwl] = [ 0 1.20 1 1.20 ]
alter @ib[dc] = $ibv
alter @ve2in[pwl] = [ 0 $vddv $te $vddv $tee 0 ]
alter @vsrc[pwl] = [ 0 1.20 $t1 1.20 $t1e 1.05 ]
* at most 2 ns (0.5 ns before): tt and ss_hot, both modes, gave settle_ns within 2.3 ps (2.1524
* ns at tt, fast, and 2.6237 ns at ss_hot, fast, within 0.1 ps), 1,015 steps against 2,925
tran 20p $tend 0 2n
let tq = $t1 - 1n
meas tran r4_pre FIND v(flag) AT=$&tq
let tq = $tend - 1n
meas tran r4_end FIND v(flag) AT=$&tq
meas tran r4_tpd TRIG v(vsense) VAL=1.125 FALL=1 TD=$te TARG v(flag) VAL=$half RISE=1 TD=$t1
let bad = (v(flag) gt $lo) * (time ge $te) * (time lt $t1)
let tlast = vecmax(bad*time)
if (r4_pre < $lo) & (r4_end > $hi)
  let settle_ns = 1e9*r4_tpd
  let valid_ns = 1e9*(tlast - $te)
else
  let settle_ns = 1000
  let valid_ns = 1e9*(tlast - $te)
end
set figs = ( settle_ns valid_ns )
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
