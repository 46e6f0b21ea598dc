* olodac_ctrl through d_cosim, with its output drivers

.subckt ctrl clk rst_n ready code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ hold slew0 slew1 slew2
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7
+ drive_p8 drive_p9 drive_p10 drive_p11 drive_p12 drive_p13 drive_p14 drive_p15
+ drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7
+ drive_n8 drive_n9 drive_n10 drive_n11 drive_n12 drive_n13 drive_n14 drive_n15
+ drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset refresh pin_hold vss

* inputs
ainputs [ slew2 slew1 slew0 hold code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready rst_n clk ]
+ [ d_slew2 d_slew1 d_slew0 d_hold d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready d_rst_n d_clk ] input_bridge
.model input_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p

* logic, bit order of olodac_ctrl_cosim
alogic [ d_slew2 d_slew1 d_slew0 d_hold d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready d_rst_n d_clk ]
+ [ d_pin_hold d_refresh d_fb_reset d_drive_n20 d_drive_n19 d_drive_n18 d_drive_n17 d_drive_n16 d_drive_n15 d_drive_n14 d_drive_n13 d_drive_n12 d_drive_n11 d_drive_n10 d_drive_n9 d_drive_n8 d_drive_n7 d_drive_n6 d_drive_n5 d_drive_n4 d_drive_n3 d_drive_n2 d_drive_n1 d_drive_n0 d_drive_p20 d_drive_p19 d_drive_p18 d_drive_p17 d_drive_p16 d_drive_p15 d_drive_p14 d_drive_p13 d_drive_p12 d_drive_p11 d_drive_p10 d_drive_p9 d_drive_p8 d_drive_p7 d_drive_p6 d_drive_p5 d_drive_p4 d_drive_p3 d_drive_p2 d_drive_p1 d_drive_p0 ] olodac_logic
.model olodac_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/olodac_ctrl.vvp"] delay=10p

* outputs at DVDD level
aoutputs [ d_pin_hold d_refresh d_fb_reset d_drive_n20 d_drive_n19 d_drive_n18 d_drive_n17 d_drive_n16 d_drive_n15 d_drive_n14 d_drive_n13 d_drive_n12 d_drive_n11 d_drive_n10 d_drive_n9 d_drive_n8 d_drive_n7 d_drive_n6 d_drive_n5 d_drive_n4 d_drive_n3 d_drive_n2 d_drive_n1 d_drive_n0 d_drive_p20 d_drive_p19 d_drive_p18 d_drive_p17 d_drive_p16 d_drive_p15 d_drive_p14 d_drive_p13 d_drive_p12 d_drive_p11 d_drive_p10 d_drive_p9 d_drive_p8 d_drive_p7 d_drive_p6 d_drive_p5 d_drive_p4 d_drive_p3 d_drive_p2 d_drive_p1 d_drive_p0 ]
+ [ b_pin_hold b_refresh b_fb_reset b_drive_n20 b_drive_n19 b_drive_n18 b_drive_n17 b_drive_n16 b_drive_n15 b_drive_n14 b_drive_n13 b_drive_n12 b_drive_n11 b_drive_n10 b_drive_n9 b_drive_n8 b_drive_n7 b_drive_n6 b_drive_n5 b_drive_n4 b_drive_n3 b_drive_n2 b_drive_n1 b_drive_n0 b_drive_p20 b_drive_p19 b_drive_p18 b_drive_p17 b_drive_p16 b_drive_p15 b_drive_p14 b_drive_p13 b_drive_p12 b_drive_p11 b_drive_p10 b_drive_p9 b_drive_p8 b_drive_p7 b_drive_p6 b_drive_p5 b_drive_p4 b_drive_p3 b_drive_p2 b_drive_p1 b_drive_p0 ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n

* output resistance of a small logic driver
xr_drive_p0 b_drive_p0 drive_p0 vss rppd w=0.5u l=1.75u ; about 1 kOhm
xr_drive_p1 b_drive_p1 drive_p1 vss rppd w=0.5u l=1.75u
xr_drive_p2 b_drive_p2 drive_p2 vss rppd w=0.5u l=1.75u
xr_drive_p3 b_drive_p3 drive_p3 vss rppd w=0.5u l=1.75u
xr_drive_p4 b_drive_p4 drive_p4 vss rppd w=0.5u l=1.75u
xr_drive_p5 b_drive_p5 drive_p5 vss rppd w=0.5u l=1.75u
xr_drive_p6 b_drive_p6 drive_p6 vss rppd w=0.5u l=1.75u
xr_drive_p7 b_drive_p7 drive_p7 vss rppd w=0.5u l=1.75u
xr_drive_p8 b_drive_p8 drive_p8 vss rppd w=0.5u l=1.75u
xr_drive_p9 b_drive_p9 drive_p9 vss rppd w=0.5u l=1.75u
xr_drive_p10 b_drive_p10 drive_p10 vss rppd w=0.5u l=1.75u
xr_drive_p11 b_drive_p11 drive_p11 vss rppd w=0.5u l=1.75u
xr_drive_p12 b_drive_p12 drive_p12 vss rppd w=0.5u l=1.75u
xr_drive_p13 b_drive_p13 drive_p13 vss rppd w=0.5u l=1.75u
xr_drive_p14 b_drive_p14 drive_p14 vss rppd w=0.5u l=1.75u
xr_drive_p15 b_drive_p15 drive_p15 vss rppd w=0.5u l=1.75u
xr_drive_p16 b_drive_p16 drive_p16 vss rppd w=0.5u l=1.75u
xr_drive_p17 b_drive_p17 drive_p17 vss rppd w=0.5u l=1.75u
xr_drive_p18 b_drive_p18 drive_p18 vss rppd w=0.5u l=1.75u
xr_drive_p19 b_drive_p19 drive_p19 vss rppd w=0.5u l=1.75u
xr_drive_p20 b_drive_p20 drive_p20 vss rppd w=0.5u l=1.75u
xr_drive_n0 b_drive_n0 drive_n0 vss rppd w=0.5u l=1.75u
xr_drive_n1 b_drive_n1 drive_n1 vss rppd w=0.5u l=1.75u
xr_drive_n2 b_drive_n2 drive_n2 vss rppd w=0.5u l=1.75u
xr_drive_n3 b_drive_n3 drive_n3 vss rppd w=0.5u l=1.75u
xr_drive_n4 b_drive_n4 drive_n4 vss rppd w=0.5u l=1.75u
xr_drive_n5 b_drive_n5 drive_n5 vss rppd w=0.5u l=1.75u
xr_drive_n6 b_drive_n6 drive_n6 vss rppd w=0.5u l=1.75u
xr_drive_n7 b_drive_n7 drive_n7 vss rppd w=0.5u l=1.75u
xr_drive_n8 b_drive_n8 drive_n8 vss rppd w=0.5u l=1.75u
xr_drive_n9 b_drive_n9 drive_n9 vss rppd w=0.5u l=1.75u
xr_drive_n10 b_drive_n10 drive_n10 vss rppd w=0.5u l=1.75u
xr_drive_n11 b_drive_n11 drive_n11 vss rppd w=0.5u l=1.75u
xr_drive_n12 b_drive_n12 drive_n12 vss rppd w=0.5u l=1.75u
xr_drive_n13 b_drive_n13 drive_n13 vss rppd w=0.5u l=1.75u
xr_drive_n14 b_drive_n14 drive_n14 vss rppd w=0.5u l=1.75u
xr_drive_n15 b_drive_n15 drive_n15 vss rppd w=0.5u l=1.75u
xr_drive_n16 b_drive_n16 drive_n16 vss rppd w=0.5u l=1.75u
xr_drive_n17 b_drive_n17 drive_n17 vss rppd w=0.5u l=1.75u
xr_drive_n18 b_drive_n18 drive_n18 vss rppd w=0.5u l=1.75u
xr_drive_n19 b_drive_n19 drive_n19 vss rppd w=0.5u l=1.75u
xr_drive_n20 b_drive_n20 drive_n20 vss rppd w=0.5u l=1.75u
xr_fb_reset b_fb_reset fb_reset vss rppd w=0.5u l=1.75u
xr_refresh b_refresh refresh vss rppd w=0.5u l=1.75u
xr_pin_hold b_pin_hold pin_hold vss rppd w=0.5u l=1.75u

.ends ctrl
