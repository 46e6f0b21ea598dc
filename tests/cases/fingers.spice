* dac_core fingers, typed in the form of a Magic extraction
.subckt dac_core drive_p0 sum_p vss dvdd
X0 pre_p0 drive_p0 vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 vss drive_p0 pre_p0 vss sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 pre_p0 drive_p0 dvdd dvdd sg13_lv_pmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0
X3 vss vref vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X4 sum_p bot_p0 cap_cmim l=4u w=4u
Cw0 bot_p0 sum_p 0.51f
.ends dac_core
