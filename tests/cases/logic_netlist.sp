* tap_decode cut to six inverters and four nands, with a continuation line and a capacitor;
* TAP2 and SEL2 are channel A's bit 2, TAP2_3 and SEL2_18 channel B's buses
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt tap_decode TAP0 HYST1 FLAG SPEED TAP2 TAP2_3 EN2 FLAG2 SEL0 SEL2 SEL18 SEL2_18 SEL2_0 FASTB FAST2B ON2B VDDA VSS
XFASTB FASTB SPEED VDDA VSS sg13g2_inv_1
XN1 N1 TAP0
+ VDDA VSS sg13g2_inv_1
XN2 N2 TAP2_3 VDDA VSS sg13g2_inv_1
XSEL0 SEL0 N1 VDDA VSS sg13g2_inv_1
XSEL2 SEL2 TAP2 N2 VDDA VSS sg13g2_nand2_1
XSEL18 SEL18 HYST1 FLAG VDDA VSS sg13g2_nand2_1
XSEL2_18 SEL2_18 HYST1 FLAG2 VDDA VSS sg13g2_nand2_1
XSEL2_0 SEL2_0 N2 VDDA VSS sg13g2_inv_1
XFAST2B FAST2B SPEED EN2 VDDA VSS sg13g2_nand2_1
XON2B ON2B EN2 VDDA VSS sg13g2_inv_1
C1 N1 VSS 1f
.ends tap_decode
