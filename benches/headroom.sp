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
XB    VDDA 0 IBIAS FAST FASTB VBP bias
XP    VDDA 0 INT INR VBP OUT2 preamp

.control
* ngspice variables carry numbers from one operating point to the next
op
let vsm = v(vsm)
set vsm = "$&vsm"
* below
let vg = 1.00*0.35/1.10
set vg = "$&vg"
alter vint dc = $vg
op
let mm = @n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss]
let md = @n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let mm = 1e3*mm
set below = "$&mm"
echo "below: INT $vg V, least margin $below mV"
* trip
let vg = 1.10*0.35/1.10
set vg = "$&vg"
alter vint dc = $vg
op
let mm = @n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss]
let md = @n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let mm = 1e3*mm
set trip = "$&mm"
echo "trip: INT $vg V, least margin $trip mV"
* above
let vg = 1.20*0.35/1.10
set vg = "$&vg"
alter vint dc = $vg
op
let mm = @n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss]
let md = @n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let mm = 1e3*mm
set above = "$&mm"
echo "above: INT $vg V, least margin $above mV"
* idle15
let vg = $vsm*0.35/1.10
set vg = "$&vg"
alter vint dc = $vg
op
let mm = @n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss]
let md = @n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let mm = 1e3*mm
set idle15 = "$&mm"
echo "idle15: INT $vg V, least margin $idle15 mV"
* idle0
let vg = $vsm*0.35/0.80
set vg = "$&vg"
alter vint dc = $vg
op
let mm = @n.xp.xmpa1.nsg13_lv_pmos[vds] - @n.xp.xmpa1.nsg13_lv_pmos[vdss]
let md = @n.xp.xmpa2.nsg13_lv_pmos[vds] - @n.xp.xmpa2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb1.nsg13_lv_pmos[vds] - @n.xp.xmpb1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmpb2.nsg13_lv_pmos[vds] - @n.xp.xmpb2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt1.nsg13_lv_pmos[vds] - @n.xp.xmt1.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt2.nsg13_lv_pmos[vds] - @n.xp.xmt2.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt3.nsg13_lv_pmos[vds] - @n.xp.xmt3.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt4.nsg13_lv_pmos[vds] - @n.xp.xmt4.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt5.nsg13_lv_pmos[vds] - @n.xp.xmt5.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt6.nsg13_lv_pmos[vds] - @n.xp.xmt6.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt7.nsg13_lv_pmos[vds] - @n.xp.xmt7.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let md = @n.xp.xmt8.nsg13_lv_pmos[vds] - @n.xp.xmt8.nsg13_lv_pmos[vdss]
let mm = (mm + md - abs(mm - md))/2
let mm = 1e3*mm
set idle0 = "$&mm"
echo "idle0: INT $vg V, least margin $idle0 mV"
let a = $below
let b = $trip
let c = $above
let margin_mv = (a + b - abs(a - b))/2
let margin_mv = (margin_mv + c - abs(margin_mv - c))/2
let a = $idle15
let b = $idle0
let idle_margin_mv = (a + b - abs(a - b))/2
print margin_mv
print idle_margin_mv
.endc
.end
