* sources.inc: the macro and the bench's shared sources, included by detector.inc and detector_b.inc
* VDDA from {vdd}; VREF 0.35 V through 2 kOhm; IBIAS 5 uA fed from VDDA; SPEED ({fast}) and
* HYST[1:0] from kit inverters, whose inputs HIN0 and HIN1 the including deck drives (the
* complement of each HYST bit).
.include $ROOT/cells/droop_detector.sp

VDD   VDDA 0 {vdd}
VREFS REFS 0 0.35
RREF  REFS VREF 2k
IB    VDDA IBIAS 5u

VSIN  SIN 0 {vdd*(1-fast)}
XIS  SPEED SIN VDDA 0 sg13g2_inv_1
XIH0 HYST0 HIN0 VDDA 0 sg13g2_inv_1
XIH1 HYST1 HIN1 VDDA 0 sg13g2_inv_1
