* noise: rail-referred input noise of the detector at its trip point, 1 kHz to 1 GHz
* A DC sweep finds the trip point (FLAG at vdd/2), a finer one places the
* rail on it, and .noise at OUT2 (the preamp's output) refers the noise to the
* rail source. vn_mv is the integrated input noise; a trip point that is not
* found leaves vn_mv unmeasured and the run fails.
.include $ROOT/benches/tap15.inc

VSRC  RAIL 0 DC 1.10 AC 1
* ngspice 45 runs no .noise with KLU, the configuration's solver: Sparse here
.option sparse
* 1 TOhm from every node to ground (about 1 pA at 1 V): the operating point at ss_cold found
* no solution by gmin or source stepping without it (CI run of fc492f4)
.option rshunt=1e12

.control
op
let half = v(vdda)/2
set half = "$&half"
dc vsrc 1.04 1.16 0.25m
meas dc vt1 when v(flag)=$half fall=1
set vt1 = "$&vt1"
let lo = vt1 - 0.5m
let hi = vt1 + 0.5m
set lo = "$&lo"
set hi = "$&hi"
dc vsrc $lo $hi 2u
meas dc vt when v(flag)=$half fall=1
set vt = "$&vt"
alter vsrc dc = $vt
noise v(xdut.xcore.out2) vsrc dec 100 1k 1G
* the integrated-noise plot is the current one after noise
let vn_mv = 1e3*inoise_total
let vtrip_v = $vt
print vtrip_v
print vn_mv
.endc
.end
