* static drive lines and reset line

* reset line, set for each configuration
vreset reset_src 0 dc 0
xr_reset reset_src fb_reset 0 rppd w=0.5u l=1.75u

* static drive lines, set for each configuration
vdrive_p0 level_p0 0 dc 0
vdrive_p1 level_p1 0 dc 0
vdrive_p2 level_p2 0 dc 0
vdrive_p3 level_p3 0 dc 0
vdrive_p4 level_p4 0 dc 0
vdrive_p5 level_p5 0 dc 0
vdrive_p6 level_p6 0 dc 0
vdrive_p7 level_p7 0 dc 0
vdrive_p8 level_p8 0 dc 0
vdrive_p9 level_p9 0 dc 0
vdrive_p10 level_p10 0 dc 0
vdrive_p11 level_p11 0 dc 0
vdrive_p12 level_p12 0 dc 0
vdrive_p13 level_p13 0 dc 0
vdrive_p14 level_p14 0 dc 0
vdrive_p15 level_p15 0 dc 0
vdrive_p16 level_p16 0 dc 0
vdrive_p17 level_p17 0 dc 0
vdrive_p18 level_p18 0 dc 0
vdrive_p19 level_p19 0 dc 0
vdrive_p20 level_p20 0 dc 0
vdrive_n0 level_n0 0 dc 0
vdrive_n1 level_n1 0 dc 0
vdrive_n2 level_n2 0 dc 0
vdrive_n3 level_n3 0 dc 0
vdrive_n4 level_n4 0 dc 0
vdrive_n5 level_n5 0 dc 0
vdrive_n6 level_n6 0 dc 0
vdrive_n7 level_n7 0 dc 0
vdrive_n8 level_n8 0 dc 0
vdrive_n9 level_n9 0 dc 0
vdrive_n10 level_n10 0 dc 0
vdrive_n11 level_n11 0 dc 0
vdrive_n12 level_n12 0 dc 0
vdrive_n13 level_n13 0 dc 0
vdrive_n14 level_n14 0 dc 0
vdrive_n15 level_n15 0 dc 0
vdrive_n16 level_n16 0 dc 0
vdrive_n17 level_n17 0 dc 0
vdrive_n18 level_n18 0 dc 0
vdrive_n19 level_n19 0 dc 0
vdrive_n20 level_n20 0 dc 0

* logic driver resistance, about 1 kOhm
xr_p0 level_p0 drive_p0 0 rppd w=0.5u l=1.75u
xr_p1 level_p1 drive_p1 0 rppd w=0.5u l=1.75u
xr_p2 level_p2 drive_p2 0 rppd w=0.5u l=1.75u
xr_p3 level_p3 drive_p3 0 rppd w=0.5u l=1.75u
xr_p4 level_p4 drive_p4 0 rppd w=0.5u l=1.75u
xr_p5 level_p5 drive_p5 0 rppd w=0.5u l=1.75u
xr_p6 level_p6 drive_p6 0 rppd w=0.5u l=1.75u
xr_p7 level_p7 drive_p7 0 rppd w=0.5u l=1.75u
xr_p8 level_p8 drive_p8 0 rppd w=0.5u l=1.75u
xr_p9 level_p9 drive_p9 0 rppd w=0.5u l=1.75u
xr_p10 level_p10 drive_p10 0 rppd w=0.5u l=1.75u
xr_p11 level_p11 drive_p11 0 rppd w=0.5u l=1.75u
xr_p12 level_p12 drive_p12 0 rppd w=0.5u l=1.75u
xr_p13 level_p13 drive_p13 0 rppd w=0.5u l=1.75u
xr_p14 level_p14 drive_p14 0 rppd w=0.5u l=1.75u
xr_p15 level_p15 drive_p15 0 rppd w=0.5u l=1.75u
xr_p16 level_p16 drive_p16 0 rppd w=0.5u l=1.75u
xr_p17 level_p17 drive_p17 0 rppd w=0.5u l=1.75u
xr_p18 level_p18 drive_p18 0 rppd w=0.5u l=1.75u
xr_p19 level_p19 drive_p19 0 rppd w=0.5u l=1.75u
xr_p20 level_p20 drive_p20 0 rppd w=0.5u l=1.75u
xr_n0 level_n0 drive_n0 0 rppd w=0.5u l=1.75u
xr_n1 level_n1 drive_n1 0 rppd w=0.5u l=1.75u
xr_n2 level_n2 drive_n2 0 rppd w=0.5u l=1.75u
xr_n3 level_n3 drive_n3 0 rppd w=0.5u l=1.75u
xr_n4 level_n4 drive_n4 0 rppd w=0.5u l=1.75u
xr_n5 level_n5 drive_n5 0 rppd w=0.5u l=1.75u
xr_n6 level_n6 drive_n6 0 rppd w=0.5u l=1.75u
xr_n7 level_n7 drive_n7 0 rppd w=0.5u l=1.75u
xr_n8 level_n8 drive_n8 0 rppd w=0.5u l=1.75u
xr_n9 level_n9 drive_n9 0 rppd w=0.5u l=1.75u
xr_n10 level_n10 drive_n10 0 rppd w=0.5u l=1.75u
xr_n11 level_n11 drive_n11 0 rppd w=0.5u l=1.75u
xr_n12 level_n12 drive_n12 0 rppd w=0.5u l=1.75u
xr_n13 level_n13 drive_n13 0 rppd w=0.5u l=1.75u
xr_n14 level_n14 drive_n14 0 rppd w=0.5u l=1.75u
xr_n15 level_n15 drive_n15 0 rppd w=0.5u l=1.75u
xr_n16 level_n16 drive_n16 0 rppd w=0.5u l=1.75u
xr_n17 level_n17 drive_n17 0 rppd w=0.5u l=1.75u
xr_n18 level_n18 drive_n18 0 rppd w=0.5u l=1.75u
xr_n19 level_n19 drive_n19 0 rppd w=0.5u l=1.75u
xr_n20 level_n20 drive_n20 0 rppd w=0.5u l=1.75u

