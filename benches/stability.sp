* stability: loop gain of the idle clamp loop OUT1 -> stage 2 -> OUT2 -> CG -> OUT1, TAP 15
* SWEEP: bias, preamp and buffer driven directly (the schematic's DC point),
* with the drawn core's OUT2 wiring and FLAG into 50 fF; INR at VREF
* 0.35 V, INT at the TAP 15 ratio 0.35/1.10 of the rail, the rail in 5 mV
* steps from 1.00 V to vsense_max. The loop is broken between OUT2 and the
* clamp gates by the 0 V probe VPRB, with IINJ injecting current into OUT2
* (Middlebrook's double injection, both sides loaded). Run 1 drives VPRB
* (1 V AC), run 2 IINJ (1 A AC); with V1 = v(OUT2) of run 1 and I2 the
* current OUT2 -> CG of run 2,
*   T = -(V1 + I2)/(1 + V1 + I2),
* positive at low frequency for negative feedback. Where |T| crosses 1, the
* phase margin is 180 + arg T there (phase followed from 1 kHz, which must
* lie within 90 degrees of 0); where it never does, the gain margin is
* -max |T| in dB, a bound on the margin at any phase. pm_deg and gm_db are
* the worst of each kind, n_cross and n_flat their counts, n_short the
* points under their own rule (45 degrees where T crosses, 10 dB where not), pm_rail_v and
* gm_rail_v their rails, worst_rail_v the lowest phase margin's rail (the
* lowest gain margin's if none crosses). A point whose runs fail, or whose
* results are not its own, leaves every sweep figure unprinted.
* STEP: the detector of tap15.inc at the worst rail, a 20 mV rail step away
* from the trip point on the side where FLAG rests there (toward it within
* 20 mV of vsense_max) and back, 100 ps edges. step_overshoot_mv and
* step_overshoot_pct: OUT2's largest overshoot past its settled level, of
* the two steps, in mV and in % of its own step (out2_step_mv);
* step_flag_crossings counts FLAG's crossings of vdd/2.

* SWEEP CIRCUIT
VDDS   VDDAS 0 {vdd}
IB2    VDDAS IBIAS2 5u
VF     FASTS 0 {vdd*fast}
VFB    FASTBS 0 {vdd*(1-fast)}
VINT   INT 0 0.35
VINR   INR 0 0.35
VS     VSM 0 {vsense_max}
XB     VDDAS 0 IBIAS2 FASTS FASTBS VBPS VBP2S bias
XP     VDDAS 0 INT INR VBPS VBP2S CG OUT2 preamp
XBUF   VDDAS 0 OUT2 FLAGS buffer
* OUT2's wiring in the drawn core (capacitance extraction of layout/core.py)
CWOUT2 OUT2 0 14f
CLS    FLAGS 0 50f
VPRB   CG OUT2 DC 0 AC 0
IINJ   0 OUT2 DC 0 AC 0

* STEP CIRCUIT: the detector joins the netlist for the step only, so that
* the 130 operating points of the sweep stay small
.param withstep=0
.if (withstep == 1)
.include $ROOT/benches/tap15.inc
VSRC   RAIL 0 1.10
.endif

.control
define most(a, b) (a + b + abs(a - b))/2
op
let vsm = v(vsm)
let vddv = v(vddas)
let nk = floor((vsm - 1.00)/5m + 1e-3)
* hold after each step as in delay: 100 ns fast, 400 ns low power
let tw = 100n + 300n*v(fastbs)/vddv
set vsm = "$&vsm"
set vddv = "$&vddv"
set tw = "$&tw"
let nk1 = nk + 1
set nk1 = "$&nk1"
set k = 0
set ncross = 0
set nflat = 0
set nbad = 0
set nshort = 0
set pm_min = 0
set gm_min = 0
set pm_rail = 0
set gm_rail = 0

* SWEEP
repeat $nk1
  let rail = 1.00 + $k*5m
  let vi = rail*0.35/1.10
  set rail = "$&rail"
  set vi = "$&vi"
  alter vint dc = $vi
  destroy all
  alter @vprb[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 10g
  set ok1 = 0
  if @iinj[acmag] eq 0
    if vecmin(mag(v(cg) - v(out2))) > 0.999999
      let v1 = v(out2)
      set p1 = "$curplot"
      set ok1 = 1
    end
  end
  alter @vprb[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 10g
  set ok = 0
  * a failed run 2 would leave run 1's plot current, where the probe carries 1 V
  if $ok1 > 0
    if @vprb[acmag] eq 0
      if @iinj[acmag] eq 1
        if (vecmax(mag(v(cg) - v(out2))) < 1e-9) & (vecmin(mag(v(out2))) > 0)
          set ok = 1
        end
      end
    end
  end
  if $ok > 0
    set ok = 0
    let tl = -({$p1}.v1 - i(vprb))/(1 + {$p1}.v1 - i(vprb))
    let n = length(tl)
    let dbv = db(tl)
    let phd = cph(tl)*180/pi
    let above = dbv ge 0
    let cr = abs(above[1,n-1] - above[0,n-2])
    let ncr = mean(cr)*(n-1)
    if ncr > 0.5
      if abs(phd[0]) < 90
        let da = dbv[0,n-2]
        let dd = dbv[1,n-1] - da
        let x = -da*dd/(dd*dd + 1 - cr)
        let pa = phd[0,n-2]
        let pmv = 180 + pa + x*(phd[1,n-1] - pa)
        let pm = vecmin(cr*pmv + (1 - cr)*1e6)
        if pm > -1e6
          set pm = "$&pm"
          if ($ncross eq 0) | ($pm < $pm_min)
            set pm_min = $pm
            set pm_rail = $rail
          end
          if $pm < 45
            let nn = $nshort + 1
            set nshort = "$&nn"
          end
          let nn = $ncross + 1
          set ncross = "$&nn"
          set ok = 1
        end
      end
    else
      let gm = -vecmax(dbv)
      if gm > -1e6
        set gm = "$&gm"
        if ($nflat eq 0) | ($gm < $gm_min)
          set gm_min = $gm
          set gm_rail = $rail
        end
        if $gm < 10
          let nn = $nshort + 1
          set nshort = "$&nn"
        end
        let nn = $nflat + 1
        set nflat = "$&nn"
        set ok = 1
      end
    end
  end
  if $ok eq 0
    echo "rail $rail: no margin figure"
    let nn = $nbad + 1
    set nbad = "$&nn"
  end
  let kk = $k + 1
  set k = "$&kk"
end

let npoints = $ncross + $nflat + $nbad
if ($nbad eq 0) & (npoints eq $nk1)
  let n_cross = $ncross
  let n_flat = $nflat
  let n_short = $nshort
  print n_cross
  print n_flat
  print n_short
  if $ncross > 0
    let pm_deg = $pm_min
    let pm_rail_v = $pm_rail
    let worst_rail_v = $pm_rail
    print pm_deg
    print pm_rail_v
  end
  if $nflat > 0
    let gm_db = $gm_min
    let gm_rail_v = $gm_rail
    print gm_db
    print gm_rail_v
    if $ncross eq 0
      let worst_rail_v = $gm_rail
    end
  end
  print worst_rail_v
  set vw = "$&worst_rail_v"
else
  echo "sweep failed at $nbad points"
  quit 1
end

* STEP AT THE WORST RAIL
* away from the trip on the side where the detector rests there (FLAG 1:
* below it), toward it within 20 mV of vsense_max
alterparam withstep=1
reset
alter vsrc dc = $vw
op
let dir = 1 - 2*(v(flag) gt $vddv/2)
if $vw + 0.02 > $vsm
  let dir = -1
end
let v2 = $vw + 0.02*dir
set v2 = "$&v2"
let t1 = 50n
let t1e = t1 + 0.1n
let t2 = t1 + $tw
let t2e = t2 + 0.1n
let tend = t2 + $tw
set t1 = "$&t1"
set t1e = "$&t1e"
set t2 = "$&t2"
set t2e = "$&t2e"
set tend = "$&tend"
alter @vsrc[pwl] = [ 0 $vw $t1 $vw $t1e $v2 $t2 $v2 $t2e $vw ]
tran 0.1n $tend 0 0.2n
let tq = $t1 - 1n
meas tran o_a FIND v(xdut.xcore.out2) AT=$&tq
let tq = $t2 - 1n
meas tran o_b FIND v(xdut.xcore.out2) AT=$&tq
let tq = $tend - 1n
meas tran o_c FIND v(xdut.xcore.out2) AT=$&tq
meas tran o_max1 MAX v(xdut.xcore.out2) FROM=$t1 TO=$t2
meas tran o_min1 MIN v(xdut.xcore.out2) FROM=$t1 TO=$t2
meas tran o_max2 MAX v(xdut.xcore.out2) FROM=$t2 TO=$tend
meas tran o_min2 MIN v(xdut.xcore.out2) FROM=$t2 TO=$tend
meas tran r_a FIND v(rail) AT=$t1
meas tran r_b FIND v(rail) AT=$t2
* overshoot: past the settled level, in the step's direction
let s1 = o_b - o_a
let s2 = o_c - o_b
let ov1 = (s1 ge 0)*(o_max1 - o_b) + (s1 lt 0)*(o_b - o_min1)
let ov2 = (s2 ge 0)*(o_max2 - o_c) + (s2 lt 0)*(o_c - o_min2)
let up = v(flag) gt $vddv/2
let np = length(up)
let fc = mean(abs(up[1,np-1] - up[0,np-2]))*(np-1)
if (abs(r_a - $vw) < 1m) & (abs(r_b - $v2) < 1m)
  let step_rail_v = $v2
  let out2_step_mv = 1e3*most(abs(s1), abs(s2))
  let step_overshoot_mv = 1e3*most(ov1, ov2)
  let step_overshoot_pct = 100*most(ov1/abs(s1), ov2/abs(s2))
  let step_flag_crossings = fc
end
set figs = ( step_rail_v out2_step_mv step_overshoot_mv step_overshoot_pct step_flag_crossings )
set sfail = 0
foreach f $figs
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    set sfail = 1
  end
end
if $sfail > 0
  quit 1
end
.endc
.end
