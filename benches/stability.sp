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
* positive at low frequency for negative feedback. The phase is followed
* continuously from 1 kHz.
* Phase margin: 180 - |phase| at each crossing of |T| through 0 dB (180 +
* phase for a lagging loop), the worst crossing the point's; the phase at
* 1 kHz must lie within 90 degrees of 0 there.
* Gain margin: -|T| in dB where the phase reaches -180 degrees (or any odd
* multiple of 180), the least over such crossings (the first, at every point
* of the twelve corner and mode runs of 10 GHz below); where the phase
* reaches none below the sweep's top, -|T| in dB there is a lower bound on
* it. Where the phase at 1 kHz lies beyond 90 degrees of 0 (positive
* feedback; |T| at 1 kHz from -137 to -103 dB at the eight such points of
* those runs) and |T| stays under 0 dB, -max |T| in dB bounds the gain
* margin at any phase.
* The top is 10 GHz: the kit's devices are quasi-static PSP without gate
* resistance, so above a few GHz T is only the ratio of the loop's coupling
* capacitances (ff_hot_lo, low power, 1.105 V: -40.70 dB at 10 GHz, the
* phase -168.8 degrees; -40.75 dB at 77 GHz, where it passes -180).
* A point where |T| crosses 0 dB is short under 45 degrees of phase margin,
* or under 10 dB of gain margin if its phase reaches -180 degrees; a point
* where it does not is short under 10 dB of gain margin or of its bound.
* Figures: n_cross and n_flat count the points that cross and that do not,
* n_short the short ones; pm_deg is the worst phase margin, at pm_rail_v and
* pm_freq_hz; gm_db the worst gain margin or bound that is judged, at
* gm_rail_v and gm_freq_hz, gm_is_bound 1 where that figure is a bound;
* gm_points counts the points judged on a gain margin, gm_bound_points those
* judged on a bound, lf_reversed_points those with the phase reversed at
* 1 kHz; lf_gain_db is the highest |T| at 1 kHz, at lf_gain_rail_v, and has
* no limit; worst_rail_v is the lowest phase margin's rail (the lowest gain
* margin's if none crosses). A point whose runs fail, whose results are not
* its own, or which gives no margin figure leaves every sweep figure
* unprinted.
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
set ngm = 0
set nbound = 0
set nlfp = 0
set pm_min = 0
set pm_rail = 0
set pm_f = 0
set gm_min = 0
set gm_rail = 0
set gm_f = 0
set gm_bnd = 0
set lf_max = 0
set lf_rail = 0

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
  set pmok = 0
  set gmok = 0
  set ncr = 0
  set npc = 0
  set gm1 = "none"
  set isb = 0
  set lfpos = 0
  if $ok > 0
    let tl = -({$p1}.v1 - i(vprb))/(1 + {$p1}.v1 - i(vprb))
    let fr = real(frequency)
    let n = length(tl)
    let dbv = db(tl)
    let phd = cph(tl)*180/pi
    * low-frequency loop gain, no margin
    let lf = dbv[0]
    set lf = "$&lf"
    if ($k eq 0) | ($lf > $lf_max)
      set lf_max = $lf
      set lf_rail = $rail
    end
    * positive feedback at 1 kHz: allowed only under 0 dB
    if abs(phd[0]) >= 90
      set lfpos = 1
    end
    * gain crossings: 180 - |phase| interpolated in dB between the points
    * either side; 1e6 where no crossing lies between two points
    let above = dbv ge 0
    let cr = abs(above[1,n-1] - above[0,n-2])
    let ncr = mean(cr)*(n-1)
    set ncr = "$&ncr"
    if ($ncr > 0.5) & ($lfpos eq 0)
      let da = dbv[0,n-2]
      let dd = dbv[1,n-1] - da
      let x = -da*dd/(dd*dd + 1 - cr)
      let pa = phd[0,n-2]
      let pmv = 180 - abs(pa + x*(phd[1,n-1] - pa))
      let pms = cr*pmv + (1 - cr)*1e6
      let pm = vecmin(pms)
      if pm > -1e6
        set pm = "$&pm"
        let ip = vecmin(vector(n-1) + 1e9*(pms gt pm))
        set ip = "$&ip"
        let ipp = $ip + 1
        set ipp = "$&ipp"
        let xp = x[$ip]
        let fp = fr[$ip]*exp(xp*ln(fr[$ipp]/fr[$ip]))
        set fp = "$&fp"
        set pmok = 1
      end
    end
    if $lfpos eq 0
      * phase crossings of -180 degrees (any odd multiple of 180): -|T| in
      * dB there, interpolated in phase, the least of them; else the bound
      * at the sweep's top
      let q = floor((phd + 180)/360)
      let pc = abs(q[1,n-1] - q[0,n-2]) gt 0
      let npc = mean(pc)*(n-1)
      set npc = "$&npc"
      if $npc > 0.5
        let pa = phd[0,n-2]
        let tgt = 360*most(q[0,n-2], q[1,n-1]) - 180
        let xg = (tgt - pa)/(phd[1,n-1] - pa + 1 - pc)
        let da = dbv[0,n-2]
        let gms = pc*(-da - xg*(dbv[1,n-1] - da)) + (1 - pc)*1e6
        let gm = vecmin(gms)
        let ig = vecmin(vector(n-1) + 1e9*(gms gt gm))
        set ig = "$&ig"
        let igp = $ig + 1
        set igp = "$&igp"
        let xq = xg[$ig]
        let fg = fr[$ig]*exp(xq*ln(fr[$igp]/fr[$ig]))
        * the first crossing's, for the log
        let i1 = vecmin(vector(n-1) + 1e9*(1 - pc))
        set i1 = "$&i1"
        let gm1 = gms[$i1]
        set gm1 = "$&gm1"
      else
        let gm = -dbv[n-1]
        let fg = fr[n-1]
        set isb = 1
      end
    else
      * phase reversed at 1 kHz: -max |T| bounds the gain margin at any
      * phase, as |T| stays under 0 dB
      let gm = -vecmax(dbv)
      let ig = vecmin(vector(n) + 1e9*(dbv lt vecmax(dbv)))
      set ig = "$&ig"
      let fg = fr[$ig]
      set isb = 1
    end
    if gm > -1e6
      set gm = "$&gm"
      set fg = "$&fg"
      set gmok = 1
    end
  end
  set ok = 0
  if ($pmok > 0) & ($gmok > 0)
    * crosses 0 dB: judged on its phase margin, and on its gain margin
    * where the phase reaches -180 degrees
    set short = 0
    if ($ncross eq 0) | ($pm < $pm_min)
      set pm_min = $pm
      set pm_rail = $rail
      set pm_f = $fp
    end
    if $pm < 45
      set short = 1
    end
    if $isb eq 0
      if (($ngm + $nbound) eq 0) | ($gm < $gm_min)
        set gm_min = $gm
        set gm_rail = $rail
        set gm_f = $fg
        set gm_bnd = 0
      end
      if $gm < 10
        set short = 1
      end
      let nn = $ngm + 1
      set ngm = "$&nn"
    end
    let nn = $nshort + $short
    set nshort = "$&nn"
    let nn = $ncross + 1
    set ncross = "$&nn"
    set ok = 1
  end
  if ($pmok eq 0) & ($gmok > 0) & ($ncr < 0.5)
    * stays under 0 dB: judged on its gain margin or its bound
    if (($ngm + $nbound) eq 0) | ($gm < $gm_min)
      set gm_min = $gm
      set gm_rail = $rail
      set gm_f = $fg
      set gm_bnd = $isb
    end
    if $gm < 10
      let nn = $nshort + 1
      set nshort = "$&nn"
    end
    if $isb > 0
      let nn = $nbound + 1
      set nbound = "$&nn"
    else
      let nn = $ngm + 1
      set ngm = "$&nn"
    end
    let nn = $nlfp + $lfpos
    set nlfp = "$&nn"
    let nn = $nflat + 1
    set nflat = "$&nn"
    set ok = 1
  end
  if $ok > 0
    if $pmok > 0
      echo "rail $rail: T(1 kHz) $lf dB, pm $pm deg at $fp Hz, gm $gm dB at $fg Hz, bound $isb, phase crossings $npc, first gm $gm1"
    else
      echo "rail $rail: T(1 kHz) $lf dB, no crossing, gm $gm dB at $fg Hz, bound $isb, phase crossings $npc, first gm $gm1, reversed $lfpos"
    end
  else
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
  let gm_points = $ngm
  let gm_bound_points = $nbound
  let lf_reversed_points = $nlfp
  let lf_gain_db = $lf_max
  let lf_gain_rail_v = $lf_rail
  print n_cross
  print n_flat
  print n_short
  print gm_points
  print gm_bound_points
  print lf_reversed_points
  print lf_gain_db
  print lf_gain_rail_v
  if $ncross > 0
    let pm_deg = $pm_min
    let pm_rail_v = $pm_rail
    let pm_freq_hz = $pm_f
    let worst_rail_v = $pm_rail
    print pm_deg
    print pm_rail_v
    print pm_freq_hz
  end
  if ($ngm + $nbound) > 0
    let gm_db = $gm_min
    let gm_rail_v = $gm_rail
    let gm_freq_hz = $gm_f
    let gm_is_bound = $gm_bnd
    print gm_db
    print gm_rail_v
    print gm_freq_hz
    print gm_is_bound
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
