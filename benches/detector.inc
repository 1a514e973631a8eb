* detector.inc: the detector with the bench's sources, shared by the benches
* VDDA from {vdd}; VREF 0.35 V through 2 kOhm; IBIAS 5 uA fed from VDDA;
* TAP[3:0], HYST[1:0] and SPEED ({fast}) from kit inverters, whose inputs
* TIN0..TIN3 and HIN0, HIN1 the including deck drives (the complement of the
* TAP and HYST bits); FLAG into 50 fF.
* The deck drives node RAIL, which reaches VSENSE through 10 Ohm.
.include $ROOT/cells/droop_detector.sp

VDD   VDDA 0 {vdd}
RSRC  RAIL VSENSE 10
VREFS REFS 0 0.35
RREF  REFS VREF 2k
IB    VDDA IBIAS 5u

VSIN  SIN 0 {vdd*(1-fast)}
XIT0 TAP0 TIN0 VDDA 0 sg13g2_inv_1
XIT1 TAP1 TIN1 VDDA 0 sg13g2_inv_1
XIT2 TAP2 TIN2 VDDA 0 sg13g2_inv_1
XIT3 TAP3 TIN3 VDDA 0 sg13g2_inv_1
XIH0 HYST0 HIN0 VDDA 0 sg13g2_inv_1
XIH1 HYST1 HIN1 VDDA 0 sg13g2_inv_1
XIS  SPEED SIN VDDA 0 sg13g2_inv_1

XDUT VDDA 0 VSENSE VREF IBIAS TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 SPEED FLAG droop_detector
CL   FLAG 0 50f
