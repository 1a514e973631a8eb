* core: preamp and buffer, the drawn block
.subckt core VDDA VSS INT INR VBP VBP2 FLAG
XPRE VDDA VSS INT INR VBP VBP2 OUT2 OUT2 preamp
XBUF VDDA VSS OUT2 FLAG buffer
.ends core
