* balance: input-referred trip of bias, preamp and buffer, string and mux left out
* INR at VREF 0.35 V; a DC sweep of INT finds where FLAG crosses vdd/2.
* offset_mv is that INT less 0.35 V: the residual of stage 2's current ratio
* against the mirror, and of the buffer's threshold, at the preamp's input.
* FLAG must be 1 below the sweep's range and 0 above it.
VDD   VDDA 0 {vdd}
IB    VDDA IBIAS 5u
VF    FAST 0 {vdd*fast}
VFB   FASTB 0 {vdd*(1-fast)}
VINT  INT 0 0.35
VINR  INR 0 0.35
XB    VDDA 0 IBIAS FAST FASTB VBP VBP2 bias
XC    VDDA 0 INT INR VBP VBP2 FLAG core
CL    FLAG 0 50f

.dc VINT 0.345 0.355 20u
.meas dc vsw WHEN v(flag)={vdd/2} FALL=1
.meas dc flo FIND v(flag) AT=0.345
.meas dc fhi FIND v(flag) AT=0.355
.meas dc offset_mv PARAM='(flo > 0.9*vdd) && (fhi < 0.1*vdd) ? 1e3*(vsw - 0.35) : 1000'
.end
