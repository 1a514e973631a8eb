* a netlist without the preamp: the model must refuse it
.subckt buffer VDDA VSS IN OUT
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 MID IN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends
