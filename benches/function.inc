* function.inc: 32 flag decisions of the channel on the bench's nodes (detector.inc, detector_b.inc),
* 16 taps, rail stepped 10 mV either side of each trip point, shared by function and b_function
* Phase k (length P) selects TAP k and holds the rail 60 mV above its trip
* point 0.80 + 0.02k V (FLAG 0), steps it to 10 mV below (FLAG must be 1 at
* the end of that hold) and then to 10 mV above (FLAG must be 0). The rail is
* a chain of sources: the TAP bits' binary weights of 20 mV plus one shape
* repeated every phase. A decision is right when FLAG is within 10% of the
* expected rail at the end of its hold.

.param p={100n + 400n*(1-fast)}
.param e=0.1n

* TAP bit b is 1 in the second half of every 2^(b+1) phases; the kit
* inverters of detector.inc drive the pins, so their inputs carry the complement.
VT0 TIN0 0 PULSE({vdd} 0 {1*p} {e} {e} {1*p-e} {2*p})
VT1 TIN1 0 PULSE({vdd} 0 {2*p} {e} {e} {2*p-e} {4*p})
VT2 TIN2 0 PULSE({vdd} 0 {4*p} {e} {e} {4*p-e} {8*p})
VT3 TIN3 0 PULSE({vdd} 0 {8*p} {e} {e} {8*p-e} {16*p})

* HYST 0: no hysteresis
VH0 HIN0 0 {vdd}
VH1 HIN1 0 {vdd}

* rail = 0.80 + 20 mV * TAP + shape (+60, -10, +10 mV), 100 ps edges
VR3 RAIL R2 PULSE(0 0.16 {8*p} {e} {e} {8*p-e} {16*p})
VR2 R2   R1 PULSE(0 0.08 {4*p} {e} {e} {4*p-e} {8*p})
VR1 R1   R0 PULSE(0 0.04 {2*p} {e} {e} {2*p-e} {4*p})
VR0 R0   RS PULSE(0 0.02 {1*p} {e} {e} {1*p-e} {2*p})
VSH RS   RB PWL(0 0.06 {e} 0.06 {0.2*p} 0.06 {0.2*p+e} -0.01 {0.6*p} -0.01 {0.6*p+e} 0.01 {p} 0.01 {p+e} 0.06) r={e}
VRB RB   0  0.80

.option method=gear reltol=1e-4
* max step 5 ns (0.1 ns, the print step, by default): the decisions are levels at the end
* of each hold, and the rail's 0.1 ns edges are breakpoints; 81,000 steps in low power at tt
* at 0.1 ns, 10,000 at 1 ns (trtol 1 took more steps than 7 in fast mode)
.tran 0.1n {16*p} 0 5n

.meas tran lo0 FIND v(flag) AT={(0+0.6)*p-1n}
.meas tran hi0 FIND v(flag) AT={(0+1)*p-1n}
.meas tran lo1 FIND v(flag) AT={(1+0.6)*p-1n}
.meas tran hi1 FIND v(flag) AT={(1+1)*p-1n}
.meas tran lo2 FIND v(flag) AT={(2+0.6)*p-1n}
.meas tran hi2 FIND v(flag) AT={(2+1)*p-1n}
.meas tran lo3 FIND v(flag) AT={(3+0.6)*p-1n}
.meas tran hi3 FIND v(flag) AT={(3+1)*p-1n}
.meas tran lo4 FIND v(flag) AT={(4+0.6)*p-1n}
.meas tran hi4 FIND v(flag) AT={(4+1)*p-1n}
.meas tran lo5 FIND v(flag) AT={(5+0.6)*p-1n}
.meas tran hi5 FIND v(flag) AT={(5+1)*p-1n}
.meas tran lo6 FIND v(flag) AT={(6+0.6)*p-1n}
.meas tran hi6 FIND v(flag) AT={(6+1)*p-1n}
.meas tran lo7 FIND v(flag) AT={(7+0.6)*p-1n}
.meas tran hi7 FIND v(flag) AT={(7+1)*p-1n}
.meas tran lo8 FIND v(flag) AT={(8+0.6)*p-1n}
.meas tran hi8 FIND v(flag) AT={(8+1)*p-1n}
.meas tran lo9 FIND v(flag) AT={(9+0.6)*p-1n}
.meas tran hi9 FIND v(flag) AT={(9+1)*p-1n}
.meas tran lo10 FIND v(flag) AT={(10+0.6)*p-1n}
.meas tran hi10 FIND v(flag) AT={(10+1)*p-1n}
.meas tran lo11 FIND v(flag) AT={(11+0.6)*p-1n}
.meas tran hi11 FIND v(flag) AT={(11+1)*p-1n}
.meas tran lo12 FIND v(flag) AT={(12+0.6)*p-1n}
.meas tran hi12 FIND v(flag) AT={(12+1)*p-1n}
.meas tran lo13 FIND v(flag) AT={(13+0.6)*p-1n}
.meas tran hi13 FIND v(flag) AT={(13+1)*p-1n}
.meas tran lo14 FIND v(flag) AT={(14+0.6)*p-1n}
.meas tran hi14 FIND v(flag) AT={(14+1)*p-1n}
.meas tran lo15 FIND v(flag) AT={(15+0.6)*p-1n}
.meas tran hi15 FIND v(flag) AT={(15+1)*p-1n}
.meas tran vdda FIND v(vdda) AT=1n
.meas tran correct PARAM='(lo0 > 0.9*vdda) + (hi0 < 0.1*vdda) + (lo1 > 0.9*vdda) + (hi1 < 0.1*vdda) + (lo2 > 0.9*vdda) + (hi2 < 0.1*vdda) + (lo3 > 0.9*vdda) + (hi3 < 0.1*vdda) + (lo4 > 0.9*vdda) + (hi4 < 0.1*vdda) + (lo5 > 0.9*vdda) + (hi5 < 0.1*vdda) + (lo6 > 0.9*vdda) + (hi6 < 0.1*vdda) + (lo7 > 0.9*vdda) + (hi7 < 0.1*vdda) + (lo8 > 0.9*vdda) + (hi8 < 0.1*vdda) + (lo9 > 0.9*vdda) + (hi9 < 0.1*vdda) + (lo10 > 0.9*vdda) + (hi10 < 0.1*vdda) + (lo11 > 0.9*vdda) + (hi11 < 0.1*vdda) + (lo12 > 0.9*vdda) + (hi12 < 0.1*vdda) + (lo13 > 0.9*vdda) + (hi13 < 0.1*vdda) + (lo14 > 0.9*vdda) + (hi14 < 0.1*vdda) + (lo15 > 0.9*vdda) + (hi15 < 0.1*vdda)'
