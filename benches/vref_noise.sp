* vref_noise: noise of a channel's VREF filter at its plate, against kT/C
* The filter fed from 0.35 V through the bench's 2 kOhm; .noise at the plate from 1 kHz to
* 100 GHz holds all but 0.06 % of the kT/C of its 20 pF. kt_c_ratio is the integrated noise over
* sqrt(kT/C) with C the plates' capacitance from an .ac run (1 if the rppd and the bench's
* resistor make their thermal noise, 0 if they are silent). The band starts at 1 kHz, as the
* noise bench's, above the rppd's flicker corner and 3 decades under the 1.1 MHz pole.
VREFS REFS 0 DC 0.35 AC 1
RREF  REFS VREF 2k
XVF   VREF VREFC 0 vref_filter

* the simulation temperature, for kT
BTC   TC 0 V=temper

* ngspice 45 runs no .noise with KLU, the configuration's solver: Sparse here
.option sparse

.control
ac lin 1 1k 1k
let y = i(vrefs)
let c_f = abs(imag(y))/(2*pi*1e3)
let tk = 273.15 + real(v(tc))
set c_f = "$&c_f"
set tk = "$&tk"
noise v(vrefc) vrefs dec 20 1k 100G
let vn_uv = 1e6*onoise_total
let c_f = $c_f
let kt_c_uv = 1e6*sqrt(1.380649e-23*$tk/c_f)
let kt_c_ratio = vn_uv/kt_c_uv
print c_f vn_uv kt_c_uv kt_c_ratio
.endc
.end
