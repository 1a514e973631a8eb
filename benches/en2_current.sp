* en2_current: channel B's share of VDDA current with EN2 at 0, TAP2 15, rails at vsense_max
* The macro's channel_b (string, mux, mirror, VREF filter, core and flag gate) on a supply of
* its own, VDDB at {vdd}; bias (the IBIAS diode and channel A's mirror) and the decode on
* VDDA, as droop_detector places them. The decode's channel-B cells stay on VDDA: their
* leakage is not in the figure. Channel A's FLAG into the decode is held at 0.
* off_ua is VDDB's current with EN2 at 0, on_ua the same with EN2 at 1, and vsense2_ua the
* current channel B's string draws from VSENSE2 with EN2 at 0, each averaged over the last
* 0.5 us of a 2 us run whose supplies, IBIAS and rail rise from 0 in 100 ns (the operating
* point with EN2 at 0 failed at ss_cold, with its mirror's switched drains floating).
.include $ROOT/cells/droop_detector.sp

VDD   VDDA 0 PWL(0 0 100n {vdd})
VDDB  VDDB 0 PWL(0 0 100n {vdd})
VREFS REFS 0 PWL(0 0 100n 0.35)
RREF  REFS VREF 2k
IB    VDDA IBIAS PWL(0 0 100n 5u)
VSNS  VSENSE2 0 PWL(0 0 100n {vsense_max})

* PINS
* TAP and TAP2 at 15, HYST 0, SPEED from {fast}, EN2 from VE2IN, all from kit inverters
VLO  LO 0 0
VHI  HI 0 PWL(0 0 100n {vdd})
VSIN SIN 0 PWL(0 0 100n {vdd*(1-fast)})
VE2IN E2IN 0 PWL(0 0 100n {vdd})
XIT0 TAP0 LO VDDA 0 sg13g2_inv_1
XIT1 TAP1 LO VDDA 0 sg13g2_inv_1
XIT2 TAP2 LO VDDA 0 sg13g2_inv_1
XIT3 TAP3 LO VDDA 0 sg13g2_inv_1
XIU0 TAP2_0 LO VDDA 0 sg13g2_inv_1
XIU1 TAP2_1 LO VDDA 0 sg13g2_inv_1
XIU2 TAP2_2 LO VDDA 0 sg13g2_inv_1
XIU3 TAP2_3 LO VDDA 0 sg13g2_inv_1
XIH0 HYST0 HI VDDA 0 sg13g2_inv_1
XIH1 HYST1 HI VDDA 0 sg13g2_inv_1
XIF  FLAG HI VDDA 0 sg13g2_inv_1
XIS  SPEED SIN VDDA 0 sg13g2_inv_1
XIE2 EN2 E2IN VDDA 0 sg13g2_inv_1

XBIAS VDDA 0 IBIAS FAST FASTB VBP VBP2 bias
XDEC TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 FLAG SPEED TAP2_0 TAP2_1 TAP2_2 TAP2_3 EN2 FLAG2
+    SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18
+    SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12 SEL2_13 SEL2_14 SEL2_15 SEL2_16 SEL2_17 SEL2_18
+    FAST FASTB FAST2 FAST2B ON2 ON2B VDDA 0 tap_decode
XCHB VDDB 0 VSENSE2 VREF IBIAS SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12 SEL2_13 SEL2_14 SEL2_15 SEL2_16 SEL2_17 SEL2_18
+    ON2 ON2B FAST2 FAST2B FLAG2 channel_b
CL2  FLAG2 0 50f

.option method=gear reltol=1e-4 trtol=1
.tran 1n 2u 0 5n

.control
set nfail = 0
run
meas tran ib_off AVG i(vddb) FROM=1.5u TO=2u
meas tran is_off AVG i(vsns) FROM=1.5u TO=2u
meas tran f2_off FIND v(flag2) AT=2u
set off = "$&ib_off"
set iso = "$&is_off"
set f2o = "$&f2_off"
alter @ve2in[pwl] = [ 0 0 1 0 ]
run
meas tran ib_on AVG i(vddb) FROM=1.5u TO=2u
let off_ua = -1e6*$off
let vsense2_ua = -1e6*$iso
let flag2_off = $f2o
let on_ua = -1e6*ib_on
set figs = ( off_ua on_ua vsense2_ua flag2_off )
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
