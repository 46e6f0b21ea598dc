* fixed code through logic-level drivers

.subckt static_code
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7
+ drive_p8 drive_p9 drive_p10 drive_p11 drive_p12 drive_p13 drive_p14 drive_p15
+ drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7
+ drive_n8 drive_n9 drive_n10 drive_n11 drive_n12 drive_n13 drive_n14 drive_n15
+ drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ vss code=512 apply=1u

* reset pattern until apply, then the code on P and its complement on N
v_p0 b_p0 vss pwl(0 {(floor(512/64) > 0 ? dvdd : 0)} {apply} {(floor(512/64) > 0 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 0 ? dvdd : 0)})
v_p1 b_p1 vss pwl(0 {(floor(512/64) > 1 ? dvdd : 0)} {apply} {(floor(512/64) > 1 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 1 ? dvdd : 0)})
v_p2 b_p2 vss pwl(0 {(floor(512/64) > 2 ? dvdd : 0)} {apply} {(floor(512/64) > 2 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 2 ? dvdd : 0)})
v_p3 b_p3 vss pwl(0 {(floor(512/64) > 3 ? dvdd : 0)} {apply} {(floor(512/64) > 3 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 3 ? dvdd : 0)})
v_p4 b_p4 vss pwl(0 {(floor(512/64) > 4 ? dvdd : 0)} {apply} {(floor(512/64) > 4 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 4 ? dvdd : 0)})
v_p5 b_p5 vss pwl(0 {(floor(512/64) > 5 ? dvdd : 0)} {apply} {(floor(512/64) > 5 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 5 ? dvdd : 0)})
v_p6 b_p6 vss pwl(0 {(floor(512/64) > 6 ? dvdd : 0)} {apply} {(floor(512/64) > 6 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 6 ? dvdd : 0)})
v_p7 b_p7 vss pwl(0 {(floor(512/64) > 7 ? dvdd : 0)} {apply} {(floor(512/64) > 7 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 7 ? dvdd : 0)})
v_p8 b_p8 vss pwl(0 {(floor(512/64) > 8 ? dvdd : 0)} {apply} {(floor(512/64) > 8 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 8 ? dvdd : 0)})
v_p9 b_p9 vss pwl(0 {(floor(512/64) > 9 ? dvdd : 0)} {apply} {(floor(512/64) > 9 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 9 ? dvdd : 0)})
v_p10 b_p10 vss pwl(0 {(floor(512/64) > 10 ? dvdd : 0)} {apply} {(floor(512/64) > 10 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 10 ? dvdd : 0)})
v_p11 b_p11 vss pwl(0 {(floor(512/64) > 11 ? dvdd : 0)} {apply} {(floor(512/64) > 11 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 11 ? dvdd : 0)})
v_p12 b_p12 vss pwl(0 {(floor(512/64) > 12 ? dvdd : 0)} {apply} {(floor(512/64) > 12 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 12 ? dvdd : 0)})
v_p13 b_p13 vss pwl(0 {(floor(512/64) > 13 ? dvdd : 0)} {apply} {(floor(512/64) > 13 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 13 ? dvdd : 0)})
v_p14 b_p14 vss pwl(0 {(floor(512/64) > 14 ? dvdd : 0)} {apply} {(floor(512/64) > 14 ? dvdd : 0)} {apply+1n} {(floor(code/64) > 14 ? dvdd : 0)})
v_p15 b_p15 vss pwl(0 {((floor(512/32) - 2*floor(512/64)) * dvdd)} {apply} {((floor(512/32) - 2*floor(512/64)) * dvdd)} {apply+1n} {((floor(code/32) - 2*floor(code/64)) * dvdd)})
v_p16 b_p16 vss pwl(0 {((floor(512/16) - 2*floor(512/32)) * dvdd)} {apply} {((floor(512/16) - 2*floor(512/32)) * dvdd)} {apply+1n} {((floor(code/16) - 2*floor(code/32)) * dvdd)})
v_p17 b_p17 vss pwl(0 {((floor(512/8) - 2*floor(512/16)) * dvdd)} {apply} {((floor(512/8) - 2*floor(512/16)) * dvdd)} {apply+1n} {((floor(code/8) - 2*floor(code/16)) * dvdd)})
v_p18 b_p18 vss pwl(0 {((floor(512/4) - 2*floor(512/8)) * dvdd)} {apply} {((floor(512/4) - 2*floor(512/8)) * dvdd)} {apply+1n} {((floor(code/4) - 2*floor(code/8)) * dvdd)})
v_p19 b_p19 vss pwl(0 {((floor(512/2) - 2*floor(512/4)) * dvdd)} {apply} {((floor(512/2) - 2*floor(512/4)) * dvdd)} {apply+1n} {((floor(code/2) - 2*floor(code/4)) * dvdd)})
v_p20 b_p20 vss pwl(0 {((floor(512/1) - 2*floor(512/2)) * dvdd)} {apply} {((floor(512/1) - 2*floor(512/2)) * dvdd)} {apply+1n} {((floor(code/1) - 2*floor(code/2)) * dvdd)})
v_n0 b_n0 vss pwl(0 {(floor(512/64) > 0 ? dvdd : 0)} {apply} {(floor(512/64) > 0 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 0 ? dvdd : 0)})
v_n1 b_n1 vss pwl(0 {(floor(512/64) > 1 ? dvdd : 0)} {apply} {(floor(512/64) > 1 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 1 ? dvdd : 0)})
v_n2 b_n2 vss pwl(0 {(floor(512/64) > 2 ? dvdd : 0)} {apply} {(floor(512/64) > 2 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 2 ? dvdd : 0)})
v_n3 b_n3 vss pwl(0 {(floor(512/64) > 3 ? dvdd : 0)} {apply} {(floor(512/64) > 3 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 3 ? dvdd : 0)})
v_n4 b_n4 vss pwl(0 {(floor(512/64) > 4 ? dvdd : 0)} {apply} {(floor(512/64) > 4 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 4 ? dvdd : 0)})
v_n5 b_n5 vss pwl(0 {(floor(512/64) > 5 ? dvdd : 0)} {apply} {(floor(512/64) > 5 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 5 ? dvdd : 0)})
v_n6 b_n6 vss pwl(0 {(floor(512/64) > 6 ? dvdd : 0)} {apply} {(floor(512/64) > 6 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 6 ? dvdd : 0)})
v_n7 b_n7 vss pwl(0 {(floor(512/64) > 7 ? dvdd : 0)} {apply} {(floor(512/64) > 7 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 7 ? dvdd : 0)})
v_n8 b_n8 vss pwl(0 {(floor(512/64) > 8 ? dvdd : 0)} {apply} {(floor(512/64) > 8 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 8 ? dvdd : 0)})
v_n9 b_n9 vss pwl(0 {(floor(512/64) > 9 ? dvdd : 0)} {apply} {(floor(512/64) > 9 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 9 ? dvdd : 0)})
v_n10 b_n10 vss pwl(0 {(floor(512/64) > 10 ? dvdd : 0)} {apply} {(floor(512/64) > 10 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 10 ? dvdd : 0)})
v_n11 b_n11 vss pwl(0 {(floor(512/64) > 11 ? dvdd : 0)} {apply} {(floor(512/64) > 11 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 11 ? dvdd : 0)})
v_n12 b_n12 vss pwl(0 {(floor(512/64) > 12 ? dvdd : 0)} {apply} {(floor(512/64) > 12 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 12 ? dvdd : 0)})
v_n13 b_n13 vss pwl(0 {(floor(512/64) > 13 ? dvdd : 0)} {apply} {(floor(512/64) > 13 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 13 ? dvdd : 0)})
v_n14 b_n14 vss pwl(0 {(floor(512/64) > 14 ? dvdd : 0)} {apply} {(floor(512/64) > 14 ? dvdd : 0)} {apply+1n} {(floor((1023-code)/64) > 14 ? dvdd : 0)})
v_n15 b_n15 vss pwl(0 {((floor(512/32) - 2*floor(512/64)) * dvdd)} {apply} {((floor(512/32) - 2*floor(512/64)) * dvdd)} {apply+1n} {((floor((1023-code)/32) - 2*floor((1023-code)/64)) * dvdd)})
v_n16 b_n16 vss pwl(0 {((floor(512/16) - 2*floor(512/32)) * dvdd)} {apply} {((floor(512/16) - 2*floor(512/32)) * dvdd)} {apply+1n} {((floor((1023-code)/16) - 2*floor((1023-code)/32)) * dvdd)})
v_n17 b_n17 vss pwl(0 {((floor(512/8) - 2*floor(512/16)) * dvdd)} {apply} {((floor(512/8) - 2*floor(512/16)) * dvdd)} {apply+1n} {((floor((1023-code)/8) - 2*floor((1023-code)/16)) * dvdd)})
v_n18 b_n18 vss pwl(0 {((floor(512/4) - 2*floor(512/8)) * dvdd)} {apply} {((floor(512/4) - 2*floor(512/8)) * dvdd)} {apply+1n} {((floor((1023-code)/4) - 2*floor((1023-code)/8)) * dvdd)})
v_n19 b_n19 vss pwl(0 {((floor(512/2) - 2*floor(512/4)) * dvdd)} {apply} {((floor(512/2) - 2*floor(512/4)) * dvdd)} {apply+1n} {((floor((1023-code)/2) - 2*floor((1023-code)/4)) * dvdd)})
v_n20 b_n20 vss pwl(0 {((floor(512/1) - 2*floor(512/2)) * dvdd)} {apply} {((floor(512/1) - 2*floor(512/2)) * dvdd)} {apply+1n} {((floor((1023-code)/1) - 2*floor((1023-code)/2)) * dvdd)})

* output resistance of a small logic driver, about 1 kOhm
xr_p0 b_p0 drive_p0 vss rppd w=0.5u l=1.75u
xr_p1 b_p1 drive_p1 vss rppd w=0.5u l=1.75u
xr_p2 b_p2 drive_p2 vss rppd w=0.5u l=1.75u
xr_p3 b_p3 drive_p3 vss rppd w=0.5u l=1.75u
xr_p4 b_p4 drive_p4 vss rppd w=0.5u l=1.75u
xr_p5 b_p5 drive_p5 vss rppd w=0.5u l=1.75u
xr_p6 b_p6 drive_p6 vss rppd w=0.5u l=1.75u
xr_p7 b_p7 drive_p7 vss rppd w=0.5u l=1.75u
xr_p8 b_p8 drive_p8 vss rppd w=0.5u l=1.75u
xr_p9 b_p9 drive_p9 vss rppd w=0.5u l=1.75u
xr_p10 b_p10 drive_p10 vss rppd w=0.5u l=1.75u
xr_p11 b_p11 drive_p11 vss rppd w=0.5u l=1.75u
xr_p12 b_p12 drive_p12 vss rppd w=0.5u l=1.75u
xr_p13 b_p13 drive_p13 vss rppd w=0.5u l=1.75u
xr_p14 b_p14 drive_p14 vss rppd w=0.5u l=1.75u
xr_p15 b_p15 drive_p15 vss rppd w=0.5u l=1.75u
xr_p16 b_p16 drive_p16 vss rppd w=0.5u l=1.75u
xr_p17 b_p17 drive_p17 vss rppd w=0.5u l=1.75u
xr_p18 b_p18 drive_p18 vss rppd w=0.5u l=1.75u
xr_p19 b_p19 drive_p19 vss rppd w=0.5u l=1.75u
xr_p20 b_p20 drive_p20 vss rppd w=0.5u l=1.75u
xr_n0 b_n0 drive_n0 vss rppd w=0.5u l=1.75u
xr_n1 b_n1 drive_n1 vss rppd w=0.5u l=1.75u
xr_n2 b_n2 drive_n2 vss rppd w=0.5u l=1.75u
xr_n3 b_n3 drive_n3 vss rppd w=0.5u l=1.75u
xr_n4 b_n4 drive_n4 vss rppd w=0.5u l=1.75u
xr_n5 b_n5 drive_n5 vss rppd w=0.5u l=1.75u
xr_n6 b_n6 drive_n6 vss rppd w=0.5u l=1.75u
xr_n7 b_n7 drive_n7 vss rppd w=0.5u l=1.75u
xr_n8 b_n8 drive_n8 vss rppd w=0.5u l=1.75u
xr_n9 b_n9 drive_n9 vss rppd w=0.5u l=1.75u
xr_n10 b_n10 drive_n10 vss rppd w=0.5u l=1.75u
xr_n11 b_n11 drive_n11 vss rppd w=0.5u l=1.75u
xr_n12 b_n12 drive_n12 vss rppd w=0.5u l=1.75u
xr_n13 b_n13 drive_n13 vss rppd w=0.5u l=1.75u
xr_n14 b_n14 drive_n14 vss rppd w=0.5u l=1.75u
xr_n15 b_n15 drive_n15 vss rppd w=0.5u l=1.75u
xr_n16 b_n16 drive_n16 vss rppd w=0.5u l=1.75u
xr_n17 b_n17 drive_n17 vss rppd w=0.5u l=1.75u
xr_n18 b_n18 drive_n18 vss rppd w=0.5u l=1.75u
xr_n19 b_n19 drive_n19 vss rppd w=0.5u l=1.75u
xr_n20 b_n20 drive_n20 vss rppd w=0.5u l=1.75u

.ends static_code
