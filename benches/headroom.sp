* headroom: saturation margin |VDS| - vdss of the input pair and its tail
* The preamp and bias, driven directly (the DC point of the schematic), with
* INT at the TAP 15 ratio 0.35/1.10 of the rail at the trip point and 100 mV
* either side of it; INR at VREF 0.35 V. margin_mv is the least margin of the
* four pair devices and eight tail units over those three points;
* idle_margin_mv the least with the rail at vsense_max, TAP 15 and TAP 0.
* PSP reports vds and vdss of the PMOS as positive magnitudes.

VDD   VDDA 0 {vdd}
IB    VDDA IBIAS 5u
VF    FAST 0 {vdd*fast}
VFB   FASTB 0 {vdd*(1-fast)}
VINT  INT 0 0.35
VINR  INR 0 0.35
VS    VSM 0 {vsense_max}
XB    VDDA 0 IBIAS FAST FASTB VBP VBP2 bias
XP    VDDA 0 INT INR VBP VBP2 OUT2 OUT2 preamp

.control
* each sweep point is an operating point; the saved PSP outputs are vectors over it.
* Each device's least margin gets a fresh name, so a failed probe leaves the
* figure undefined rather than stale.
define least(a, b) (a + b - abs(a - b))/2
save vsm @n.xp.xmpa1.nsg13_lv_pmos[vds] @n.xp.xmpa1.nsg13_lv_pmos[vdss] @n.xp.xmpa2.nsg13_lv_pmos[vds] @n.xp.xmpa2.nsg13_lv_pmos[vdss] @n.xp.xmpb1.nsg13_lv_pmos[vds] @n.xp.xmpb1.nsg13_lv_pmos[vdss] @n.xp.xmpb2.nsg13_lv_pmos[vds] @n.xp.xmpb2.nsg13_lv_pmos[vdss]
save @n.xp.xmt1.nsg13_lv_pmos[vds] @n.xp.xmt1.nsg13_lv_pmos[vdss] @n.xp.xmt2.nsg13_lv_pmos[vds] @n.xp.xmt2.nsg13_lv_pmos[vdss] @n.xp.xmt3.nsg13_lv_pmos[vds] @n.xp.xmt3.nsg13_lv_pmos[vdss] @n.xp.xmt4.nsg13_lv_pmos[vds] @n.xp.xmt4.nsg13_lv_pmos[vdss] @n.xp.xmt5.nsg13_lv_pmos[vds] @n.xp.xmt5.nsg13_lv_pmos[vdss] @n.xp.xmt6.nsg13_lv_pmos[vds] @n.xp.xmt6.nsg13_lv_pmos[vdss] @n.xp.xmt7.nsg13_lv_pmos[vds] @n.xp.xmt7.nsg13_lv_pmos[vdss] @n.xp.xmt8.nsg13_lv_pmos[vds] @n.xp.xmt8.nsg13_lv_pmos[vdss]
op
let ilo = v(vsm)*0.35/1.10
let ihi = v(vsm)*0.35/0.80
let istep = ihi - ilo
set ilo = "$&ilo"
set ihi = "$&ihi"
set istep = "$&istep"
* INT at the rail's 1.00, 1.10 and 1.20 V through the TAP 15 ratio
dc vint 0.3181818 0.3818182 0.0318182
let m1 = vecmin(@n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss])
let m2 = vecmin(@n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss])
let m3 = vecmin(@n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss])
let m4 = vecmin(@n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss])
let m5 = vecmin(@n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss])
let m6 = vecmin(@n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss])
let m7 = vecmin(@n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss])
let m8 = vecmin(@n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss])
let m9 = vecmin(@n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss])
let m10 = vecmin(@n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss])
let m11 = vecmin(@n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss])
let m12 = vecmin(@n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss])
let margin_mv = 1e3*least(m1, least(m2, least(m3, least(m4, least(m5, least(m6, least(m7, least(m8, least(m9, least(m10, least(m11, m12)))))))))))
set margin_mv = "$&margin_mv"
* INT at vsense_max through the TAP 15 and TAP 0 ratios
dc vint $ilo $ihi $istep
let m1 = vecmin(@n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss])
let m2 = vecmin(@n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss])
let m3 = vecmin(@n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss])
let m4 = vecmin(@n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss])
let m5 = vecmin(@n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss])
let m6 = vecmin(@n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss])
let m7 = vecmin(@n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss])
let m8 = vecmin(@n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss])
let m9 = vecmin(@n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss])
let m10 = vecmin(@n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss])
let m11 = vecmin(@n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss])
let m12 = vecmin(@n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss])
let idle_margin_mv = 1e3*least(m1, least(m2, least(m3, least(m4, least(m5, least(m6, least(m7, least(m8, least(m9, least(m10, least(m11, m12)))))))))))
set idle_margin_mv = "$&idle_margin_mv"
let margin_mv = $margin_mv
let idle_margin_mv = $idle_margin_mv
print margin_mv
print idle_margin_mv
.endc
.end
