* tap_decode cut to three inverters and a nand, with a continuation line and a capacitor
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt tap_decode TAP0 HYST1 FLAG SPEED SEL0 SEL18 FASTB VDDA VSS
XFASTB FASTB SPEED VDDA VSS sg13g2_inv_1
XN1 N1 TAP0
+ VDDA VSS sg13g2_inv_1
XSEL0 SEL0 N1 VDDA VSS sg13g2_inv_1
XSEL18 SEL18 HYST1 FLAG VDDA VSS sg13g2_nand2_1
C1 N1 VSS 1f
.ends tap_decode
