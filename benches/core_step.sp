* core_step: FLAG delay of the core alone on the falling-rail step at TAP 15
* INT steps from VREF + 31.8 mV to VREF - 15.9 mV, the image through the 0.318
* tap ratio of the rail stepping from 100 mV above the 1.10 V trip point to
* 50 mV below it, from a 2 kOhm source with a 100 ps edge. INR sits at 0.35 V
* through 2 kOhm with the macro's 20 pF of cmim; IBIAS 5 uA; SPEED from {fast}
* through FAST and FASTB; FLAG into 50 fF. tpd_ns runs from the step's
* midpoint to FLAG crossing vdd/2; a FLAG not low before the step and high
* at the end sets it to 1000 ns.
.include $ROOT/cells/bias.sp

.param vref=0.35
.param vhi={vref + 0.0318}
.param vlo={vref - 0.0159}
.param t1=20n
.param tw={100n + 300n*(1-fast)}

VDD   VDDA 0 {vdd}
IB    VDDA IBIAS 5u
VF    FAST 0 {vdd*fast}
VFB   FASTB 0 {vdd*(1-fast)}

VSTEP TAPS 0 PWL(0 {vhi} {t1} {vhi} {t1+0.1n} {vlo})
RTAP  TAPS INT 2k
VREFS REFS 0 {vref}
RREF  REFS INR 2k
XCR1  INR 0 cap_cmim w=58u l=58u
XCR2  INR 0 cap_cmim w=58u l=58u
XCR3  INR 0 cap_cmim w=58u l=58u
XCR4  INR 0 cap_cmim w=58u l=58u

XB    VDDA 0 IBIAS FAST FASTB VBP VBP2 bias
XDUT  VDDA 0 INT INR VBP VBP2 FLAG core
CL    FLAG 0 50f

.option method=gear reltol=1e-4
.tran 20p {t1+tw} 0 50p

.meas tran tpd    TRIG v(taps) VAL={(vhi+vlo)/2} FALL=1 TARG v(flag) VAL={vdd/2} TD={t1} RISE=1
.meas tran f0     FIND v(flag) AT={t1-1n}
.meas tran f1     FIND v(flag) AT={t1+tw-1n}
.meas tran vdda   FIND v(vdda) AT=1n
.meas tran flag_ok PARAM='(f0 < 0.1*vdda) && (f1 > 0.9*vdda) ? 1 : 0'
.meas tran tpd_ns PARAM='flag_ok > 0.5 ? 1e9*tpd : 1000'
.end
