* buffer: two inverters, the second sized for 50 fF
.subckt buffer VDDA VSS IN OUT

* small first stage keeps the load on OUT2 near 5 fF. Its PMOS at 4 times the
* NMOS puts the threshold near OUT2's level at balance (0.42 to 0.67 V), so the
* preamp's finite gain leaves the trip within 0.5 mV at the input: with 4 um
* (8 times) it sat 0.67 mV low at ff 1.08 V 105 C, and 1 um slowed the
* rising-rail edge from 3.10 to 3.17 ns at ss_hot, fast mode (DC sweeps of INT
* on bias, preamp and buffer, and the delay bench, recorded in docs/failures.md)
XMN1 MID IN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 MID IN  VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1

* 50 fF in about 0.1 ns at ss_cold
XMN2 OUT MID VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP2 OUT MID VDDA VDDA sg13_lv_pmos w=3u   l=0.13u ng=1
.ends buffer
