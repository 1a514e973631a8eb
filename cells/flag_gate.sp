* flag_gate: channel B's flag, held at 0 while EN2 is 0
.subckt flag_gate VDDA VSS IN EN OUT

* NAND
* IN on the device next to the output node, so its edge does not wait for
* the series node to discharge; 1.5 um each so the pair pulls down as 0.75 um
XMN1 X  IN N1   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN2 N1 EN VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1 X  IN VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1
XMP2 X  EN VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1

* 50 fF, as the buffer's second inverter
XMN3 OUT X VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3 OUT X VDDA VDDA sg13_lv_pmos w=3u   l=0.13u ng=1
.ends flag_gate
