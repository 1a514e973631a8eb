* tap15.inc: the detector at TAP 15 with the bench's sources, shared by the benches
* VDDA from {vdd}; VREF 0.35 V through 2 kOhm; IBIAS 5 uA fed from VDDA;
* TAP 15 and SPEED ({fast}) from kit inverters; FLAG into 50 fF. The bench
* drives node RAIL, which reaches VSENSE through 10 Ohm.
.include $ROOT/cells/droop_detector.sp

VDD   VDDA 0 {vdd}
RSRC  RAIL VSENSE 10
VREFS REFS 0 0.35
RREF  REFS VREF 2k
IB    VDDA IBIAS 5u

VTIN  TIN 0 0
VSIN  SIN 0 {vdd*(1-fast)}
XIT0 TAP0 TIN VDDA 0 sg13g2_inv_1
XIT1 TAP1 TIN VDDA 0 sg13g2_inv_1
XIT2 TAP2 TIN VDDA 0 sg13g2_inv_1
XIT3 TAP3 TIN VDDA 0 sg13g2_inv_1
XIS  SPEED SIN VDDA 0 sg13g2_inv_1

XDUT VDDA 0 VSENSE VREF IBIAS TAP0 TAP1 TAP2 TAP3 SPEED FLAG droop_detector
CL   FLAG 0 50f
