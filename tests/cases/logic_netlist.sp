* tap_decode cut to three inverters, with a continuation line and a capacitor
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt tap_decode TAP0 SPEED SEL0 FASTB VDDA VSS
XFASTB FASTB SPEED VDDA VSS sg13g2_inv_1
XN1 N1 TAP0
+ VDDA VSS sg13g2_inv_1
XSEL0 SEL0 N1 VDDA VSS sg13g2_inv_1
C1 N1 VSS 1f
.ends tap_decode
