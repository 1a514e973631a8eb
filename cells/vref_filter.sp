* vref_filter: a channel's VREF decoupling behind its own rppd from the pin
.subckt vref_filter VREF VREFC VSS

* 5 kOhm (260 Ohm/sq, heads included): the other channel's decision kick
* reaches this plate through two RC sections instead of one shared node
XR VREF VREFC VSS rppd w=1u l=19u b=0

* Stage 1 swings OUT1 and VCS; the INR devices' Cgd and Cgs couple that into
* VREF. At the moment FLAG switches, fast mode, VREF had moved 5 mV with 3 pF
* and 2.2 to 2.7 mV with 10 pF over the four corners (delay bench); 20 pF in
* four equal plates brings it under 1.6 mV, a tenth of the 15.9 mV tap drive
* at 50 mV of rail overdrive.
XC1 VREFC VSS cap_cmim w=58u l=58u
XC2 VREFC VSS cap_cmim w=58u l=58u
XC3 VREFC VSS cap_cmim w=58u l=58u
XC4 VREFC VSS cap_cmim w=58u l=58u
.ends vref_filter
