* far node case for the bridge sizing, typed in the form of a Magic extraction
.subckt dac_core sum_p sum_n far_p far_n bot_p18 bot_n18 vss
X1 far_p bot_p18 cap_cmim l=4u w=4u
X2 far_p sum_p cap_cmim l=4.1u w=4.1u
Cw1 bot_p18 far_p 2.0e-15
Cw2 far_p vss 4.0f
Cw3 sum_p far_p 0.3e-1x5
Cw4 far_n vss 12e-15
Cw5 far_n sum_n 0.5f
Cw6 sum_p vss 3.5e-13
.ends dac_core
