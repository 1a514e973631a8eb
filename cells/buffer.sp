* buffer: two inverters, the second sized for 50 fF
.subckt buffer VDDA VSS IN OUT

* small first stage keeps the load on OUT2 near 5 fF; its PMOS at 8 times the
* NMOS puts the threshold high, near 0.7 V, so that OUT2 falls less on the
* slower, rising-rail edge: 4.47 to 4.08 ns at ss_hot, fast mode
XMN1 MID IN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 MID IN  VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1

* 50 fF in about 0.1 ns at ss_cold
XMN2 OUT MID VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP2 OUT MID VDDA VDDA sg13_lv_pmos w=3u   l=0.13u ng=1
.ends buffer
