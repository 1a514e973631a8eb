* core: preamp and buffer, the drawn block
.subckt core VDDA VSS INT INR VBP VBP2 FLAG
XPRE VDDA VSS INT INR VBP VBP2 OUT2 OUT2 preamp
XBUF VDDA VSS OUT2 FLAG buffer

* ESTIMATED WIRE LOADS
* dropped once the core is drawn and extracted
CWOUT2 OUT2 VSS 5f
CWINT  INT  VSS 10f
CWINR  INR  VSS 10f
.ends core
