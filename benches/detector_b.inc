* detector_b.inc: channel B under test with the sources of sources.inc, on the nodes that
* detector.inc gives channel A, so that the same steps and probes serve: the deck drives RAIL
* (VSENSE2 through 10 Ohm at node VSENSE) and TIN0..TIN3 (the complement of each TAP2 bit), and
* FLAG2 is node FLAG into 50 fF. EN2 at 1 from a kit inverter whose input VE2IN the deck may
* alter. Channel A is on at TAP 15: the deck drives its rail RAILA (VSENSE through 10 Ohm at
* node VSENSEA), and its FLAG is node FLAGA into 50 fF.
.include $ROOT/benches/sources.inc

RSRC  RAIL VSENSE 10
XIT0 TAP0 TIN0 VDDA 0 sg13g2_inv_1
XIT1 TAP1 TIN1 VDDA 0 sg13g2_inv_1
XIT2 TAP2 TIN2 VDDA 0 sg13g2_inv_1
XIT3 TAP3 TIN3 VDDA 0 sg13g2_inv_1
VE2IN E2IN 0 0
XIE2 EN2 E2IN VDDA 0 sg13g2_inv_1

* CHANNEL A ON, TAP 15
VAIN AIN 0 0
XIA0 TAPA0 AIN VDDA 0 sg13g2_inv_1
XIA1 TAPA1 AIN VDDA 0 sg13g2_inv_1
XIA2 TAPA2 AIN VDDA 0 sg13g2_inv_1
XIA3 TAPA3 AIN VDDA 0 sg13g2_inv_1
RSRCA RAILA VSENSEA 10

XDUT VDDA 0 VSENSEA VREF IBIAS TAPA0 TAPA1 TAPA2 TAPA3 HYST0 HYST1 SPEED FLAGA
+    VSENSE TAP0 TAP1 TAP2 TAP3 EN2 FLAG droop_detector
CLA  FLAGA 0 50f
CL   FLAG 0 50f
