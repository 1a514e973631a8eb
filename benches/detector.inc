* detector.inc: channel A under test with the sources of sources.inc, channel B off, shared by
* the benches. TAP[3:0] from kit inverters, whose inputs TIN0..TIN3 the including deck drives
* (the complement of each TAP bit); FLAG into 50 fF. The deck drives node RAIL, which reaches
* VSENSE through 10 Ohm.
.include $ROOT/benches/sources.inc

RSRC  RAIL VSENSE 10
XIT0 TAP0 TIN0 VDDA 0 sg13g2_inv_1
XIT1 TAP1 TIN1 VDDA 0 sg13g2_inv_1
XIT2 TAP2 TIN2 VDDA 0 sg13g2_inv_1
XIT3 TAP3 TIN3 VDDA 0 sg13g2_inv_1

* CHANNEL B OFF
* EN2 at 0 and TAP2 at 15 from kit inverters, VSENSE2 at vsense_max through 10 Ohm
VE2IN E2IN 0 {vdd}
XIE2 EN2 E2IN VDDA 0 sg13g2_inv_1
VU2IN U2IN 0 0
XIU0 TAP2_0 U2IN VDDA 0 sg13g2_inv_1
XIU1 TAP2_1 U2IN VDDA 0 sg13g2_inv_1
XIU2 TAP2_2 U2IN VDDA 0 sg13g2_inv_1
XIU3 TAP2_3 U2IN VDDA 0 sg13g2_inv_1
VRAIL2 RAIL2 0 {vsense_max}
RSRC2 RAIL2 VSENSE2 10

XDUT VDDA 0 VSENSE VREF IBIAS TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 SPEED FLAG
+    VSENSE2 TAP2_0 TAP2_1 TAP2_2 TAP2_3 EN2 FLAG2 droop_detector
CL   FLAG 0 50f
CL2  FLAG2 0 50f
