* string: tap string current and DC ratios at vsense_max, VTAP step at TAP 15
* Copy 1, DC: VSENSE at vsense_max through 10 Ohm. i_ua is the current drawn;
* t15_error_ppm (signed) and worst_error_ppm (largest |.| of the 19 taps) are
* the ratio errors T[k]/VSENSE against 0.35/(0.80+0.02k).
* Copy 2, step: the rail falls 50 mV (1.20 to 1.15 V) in 100 ps through
* 10 Ohm; the tap mux selects T15 onto VTAP, loaded by 330 fF for the pair
* (XMPA1 + XMPA2 cgg 320 fF at tt, fast mode, and 10 fF of core wire).
* step_error_pct is the VTAP step 2 ns after the edge against the DC ratio
* times the rail step. A failed measurement prints no figure and exits 1.

* COPY 1: DC
VSRC  RAIL 0 {vsense_max}
RSRC  RAIL VSENSE 10
XDC   VSENSE 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 tap_string

* COPY 2: STEP
VDD   VDDA 0 {vdd}
VSTP  RAILS 0 PWL(0 1.20 5n 1.20 5.1n 1.15)
RSTP  RAILS VSS2 10
XST   VSS2 0 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 tap_string
XMUX  S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 0 0
+     VTAP VDDA 0 tap_mux
CPAIR VTAP 0 330f

.control
op
let vs = v(vsense)
let i_ua = -1e6*i(vsrc)
let e = vector(19)
let e[0]  = 1e6*(v(t0)/vs*0.80/0.35 - 1)
let e[1]  = 1e6*(v(t1)/vs*0.82/0.35 - 1)
let e[2]  = 1e6*(v(t2)/vs*0.84/0.35 - 1)
let e[3]  = 1e6*(v(t3)/vs*0.86/0.35 - 1)
let e[4]  = 1e6*(v(t4)/vs*0.88/0.35 - 1)
let e[5]  = 1e6*(v(t5)/vs*0.90/0.35 - 1)
let e[6]  = 1e6*(v(t6)/vs*0.92/0.35 - 1)
let e[7]  = 1e6*(v(t7)/vs*0.94/0.35 - 1)
let e[8]  = 1e6*(v(t8)/vs*0.96/0.35 - 1)
let e[9]  = 1e6*(v(t9)/vs*0.98/0.35 - 1)
let e[10] = 1e6*(v(t10)/vs*1.00/0.35 - 1)
let e[11] = 1e6*(v(t11)/vs*1.02/0.35 - 1)
let e[12] = 1e6*(v(t12)/vs*1.04/0.35 - 1)
let e[13] = 1e6*(v(t13)/vs*1.06/0.35 - 1)
let e[14] = 1e6*(v(t14)/vs*1.08/0.35 - 1)
let e[15] = 1e6*(v(t15)/vs*1.10/0.35 - 1)
let e[16] = 1e6*(v(t16)/vs*1.12/0.35 - 1)
let e[17] = 1e6*(v(t17)/vs*1.14/0.35 - 1)
let e[18] = 1e6*(v(t18)/vs*1.16/0.35 - 1)
let t15_error_ppm = e[15]
let worst_error_ppm = vecmax(abs(e))
let ratio = v(vtap)/v(vss2)
echo "tap errors, ppm, T0 to T18: $&e"
set keep = ( i_ua t15_error_ppm worst_error_ppm )
foreach f $keep
  if $f > -1e30
    print $f
  else
    echo "$f failed"
    quit 1
  end
end

tran 10p 10n 0 10p
meas tran vt0 FIND v(vtap) AT=4.9n
meas tran vtq FIND v(vtap) AT=7.1n
meas tran vs0 FIND v(vss2) AT=4.9n
meas tran vsq FIND v(vss2) AT=7.1n
let step_error_pct = 100*((vtq - vt0)/(op1.ratio*(vsq - vs0)) - 1)
if step_error_pct > -1e30
  print step_error_pct
else
  echo "step_error_pct failed"
  quit 1
end
.endc
.end
