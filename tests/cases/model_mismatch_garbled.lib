* a mismatch file with its PMOS Vth coefficient missing
.param sg13g2_lv_nmos_delvto_mm = 0.004
.param sg13g2_lv_nmos_factuo_mm = 0.005
.param sg13g2_lv_pmos_factuo_mm = 0.0033
