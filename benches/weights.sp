OLODAC array weights testbench
* Each drive line rises in turn through its own pre-driver and driver while
* both summing nodes are held at 1.65 V, and then falls in turn in the same
* order. The charge into each summing node over a line's window is that
* line's weight, and its first moment gives the line's delay.

.param t_first = 1u
.param t_step = 60n
.param t_fall = 3.6u
.csparam dvdd_level = {dvdd}

* supplies through their source impedance
vdvdd dvdd_src 0 pwl(0 0 100n {dvdd})
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 pwl(0 0 100n 1.0)
rvref vref_src vref_l 2
lvref vref_l vref 2n

* summing nodes and feedback plates held at the common mode
vsum_p sum_p 0 1.65
vsum_n sum_n 0 1.65
vcf_p cf_p 0 1.65
vcf_n cf_n 0 1.65

* drive inputs, 1 ns edges through 1 kOhm, P lines 0 to 20 then N lines 0 to 20,
* rising from t_first and falling from t_fall
vd_p0 src_p0 0 pwl(0 0 {t_first + 0*t_step} 0 {t_first + 0*t_step + 1n} {dvdd}
+ {t_fall + 0*t_step} {dvdd} {t_fall + 0*t_step + 1n} 0)
rd_p0 src_p0 drive_p0 1k
vd_p1 src_p1 0 pwl(0 0 {t_first + 1*t_step} 0 {t_first + 1*t_step + 1n} {dvdd}
+ {t_fall + 1*t_step} {dvdd} {t_fall + 1*t_step + 1n} 0)
rd_p1 src_p1 drive_p1 1k
vd_p2 src_p2 0 pwl(0 0 {t_first + 2*t_step} 0 {t_first + 2*t_step + 1n} {dvdd}
+ {t_fall + 2*t_step} {dvdd} {t_fall + 2*t_step + 1n} 0)
rd_p2 src_p2 drive_p2 1k
vd_p3 src_p3 0 pwl(0 0 {t_first + 3*t_step} 0 {t_first + 3*t_step + 1n} {dvdd}
+ {t_fall + 3*t_step} {dvdd} {t_fall + 3*t_step + 1n} 0)
rd_p3 src_p3 drive_p3 1k
vd_p4 src_p4 0 pwl(0 0 {t_first + 4*t_step} 0 {t_first + 4*t_step + 1n} {dvdd}
+ {t_fall + 4*t_step} {dvdd} {t_fall + 4*t_step + 1n} 0)
rd_p4 src_p4 drive_p4 1k
vd_p5 src_p5 0 pwl(0 0 {t_first + 5*t_step} 0 {t_first + 5*t_step + 1n} {dvdd}
+ {t_fall + 5*t_step} {dvdd} {t_fall + 5*t_step + 1n} 0)
rd_p5 src_p5 drive_p5 1k
vd_p6 src_p6 0 pwl(0 0 {t_first + 6*t_step} 0 {t_first + 6*t_step + 1n} {dvdd}
+ {t_fall + 6*t_step} {dvdd} {t_fall + 6*t_step + 1n} 0)
rd_p6 src_p6 drive_p6 1k
vd_p7 src_p7 0 pwl(0 0 {t_first + 7*t_step} 0 {t_first + 7*t_step + 1n} {dvdd}
+ {t_fall + 7*t_step} {dvdd} {t_fall + 7*t_step + 1n} 0)
rd_p7 src_p7 drive_p7 1k
vd_p8 src_p8 0 pwl(0 0 {t_first + 8*t_step} 0 {t_first + 8*t_step + 1n} {dvdd}
+ {t_fall + 8*t_step} {dvdd} {t_fall + 8*t_step + 1n} 0)
rd_p8 src_p8 drive_p8 1k
vd_p9 src_p9 0 pwl(0 0 {t_first + 9*t_step} 0 {t_first + 9*t_step + 1n} {dvdd}
+ {t_fall + 9*t_step} {dvdd} {t_fall + 9*t_step + 1n} 0)
rd_p9 src_p9 drive_p9 1k
vd_p10 src_p10 0 pwl(0 0 {t_first + 10*t_step} 0 {t_first + 10*t_step + 1n} {dvdd}
+ {t_fall + 10*t_step} {dvdd} {t_fall + 10*t_step + 1n} 0)
rd_p10 src_p10 drive_p10 1k
vd_p11 src_p11 0 pwl(0 0 {t_first + 11*t_step} 0 {t_first + 11*t_step + 1n} {dvdd}
+ {t_fall + 11*t_step} {dvdd} {t_fall + 11*t_step + 1n} 0)
rd_p11 src_p11 drive_p11 1k
vd_p12 src_p12 0 pwl(0 0 {t_first + 12*t_step} 0 {t_first + 12*t_step + 1n} {dvdd}
+ {t_fall + 12*t_step} {dvdd} {t_fall + 12*t_step + 1n} 0)
rd_p12 src_p12 drive_p12 1k
vd_p13 src_p13 0 pwl(0 0 {t_first + 13*t_step} 0 {t_first + 13*t_step + 1n} {dvdd}
+ {t_fall + 13*t_step} {dvdd} {t_fall + 13*t_step + 1n} 0)
rd_p13 src_p13 drive_p13 1k
vd_p14 src_p14 0 pwl(0 0 {t_first + 14*t_step} 0 {t_first + 14*t_step + 1n} {dvdd}
+ {t_fall + 14*t_step} {dvdd} {t_fall + 14*t_step + 1n} 0)
rd_p14 src_p14 drive_p14 1k
vd_p15 src_p15 0 pwl(0 0 {t_first + 15*t_step} 0 {t_first + 15*t_step + 1n} {dvdd}
+ {t_fall + 15*t_step} {dvdd} {t_fall + 15*t_step + 1n} 0)
rd_p15 src_p15 drive_p15 1k
vd_p16 src_p16 0 pwl(0 0 {t_first + 16*t_step} 0 {t_first + 16*t_step + 1n} {dvdd}
+ {t_fall + 16*t_step} {dvdd} {t_fall + 16*t_step + 1n} 0)
rd_p16 src_p16 drive_p16 1k
vd_p17 src_p17 0 pwl(0 0 {t_first + 17*t_step} 0 {t_first + 17*t_step + 1n} {dvdd}
+ {t_fall + 17*t_step} {dvdd} {t_fall + 17*t_step + 1n} 0)
rd_p17 src_p17 drive_p17 1k
vd_p18 src_p18 0 pwl(0 0 {t_first + 18*t_step} 0 {t_first + 18*t_step + 1n} {dvdd}
+ {t_fall + 18*t_step} {dvdd} {t_fall + 18*t_step + 1n} 0)
rd_p18 src_p18 drive_p18 1k
vd_p19 src_p19 0 pwl(0 0 {t_first + 19*t_step} 0 {t_first + 19*t_step + 1n} {dvdd}
+ {t_fall + 19*t_step} {dvdd} {t_fall + 19*t_step + 1n} 0)
rd_p19 src_p19 drive_p19 1k
vd_p20 src_p20 0 pwl(0 0 {t_first + 20*t_step} 0 {t_first + 20*t_step + 1n} {dvdd}
+ {t_fall + 20*t_step} {dvdd} {t_fall + 20*t_step + 1n} 0)
rd_p20 src_p20 drive_p20 1k
vd_n0 src_n0 0 pwl(0 0 {t_first + 21*t_step} 0 {t_first + 21*t_step + 1n} {dvdd}
+ {t_fall + 21*t_step} {dvdd} {t_fall + 21*t_step + 1n} 0)
rd_n0 src_n0 drive_n0 1k
vd_n1 src_n1 0 pwl(0 0 {t_first + 22*t_step} 0 {t_first + 22*t_step + 1n} {dvdd}
+ {t_fall + 22*t_step} {dvdd} {t_fall + 22*t_step + 1n} 0)
rd_n1 src_n1 drive_n1 1k
vd_n2 src_n2 0 pwl(0 0 {t_first + 23*t_step} 0 {t_first + 23*t_step + 1n} {dvdd}
+ {t_fall + 23*t_step} {dvdd} {t_fall + 23*t_step + 1n} 0)
rd_n2 src_n2 drive_n2 1k
vd_n3 src_n3 0 pwl(0 0 {t_first + 24*t_step} 0 {t_first + 24*t_step + 1n} {dvdd}
+ {t_fall + 24*t_step} {dvdd} {t_fall + 24*t_step + 1n} 0)
rd_n3 src_n3 drive_n3 1k
vd_n4 src_n4 0 pwl(0 0 {t_first + 25*t_step} 0 {t_first + 25*t_step + 1n} {dvdd}
+ {t_fall + 25*t_step} {dvdd} {t_fall + 25*t_step + 1n} 0)
rd_n4 src_n4 drive_n4 1k
vd_n5 src_n5 0 pwl(0 0 {t_first + 26*t_step} 0 {t_first + 26*t_step + 1n} {dvdd}
+ {t_fall + 26*t_step} {dvdd} {t_fall + 26*t_step + 1n} 0)
rd_n5 src_n5 drive_n5 1k
vd_n6 src_n6 0 pwl(0 0 {t_first + 27*t_step} 0 {t_first + 27*t_step + 1n} {dvdd}
+ {t_fall + 27*t_step} {dvdd} {t_fall + 27*t_step + 1n} 0)
rd_n6 src_n6 drive_n6 1k
vd_n7 src_n7 0 pwl(0 0 {t_first + 28*t_step} 0 {t_first + 28*t_step + 1n} {dvdd}
+ {t_fall + 28*t_step} {dvdd} {t_fall + 28*t_step + 1n} 0)
rd_n7 src_n7 drive_n7 1k
vd_n8 src_n8 0 pwl(0 0 {t_first + 29*t_step} 0 {t_first + 29*t_step + 1n} {dvdd}
+ {t_fall + 29*t_step} {dvdd} {t_fall + 29*t_step + 1n} 0)
rd_n8 src_n8 drive_n8 1k
vd_n9 src_n9 0 pwl(0 0 {t_first + 30*t_step} 0 {t_first + 30*t_step + 1n} {dvdd}
+ {t_fall + 30*t_step} {dvdd} {t_fall + 30*t_step + 1n} 0)
rd_n9 src_n9 drive_n9 1k
vd_n10 src_n10 0 pwl(0 0 {t_first + 31*t_step} 0 {t_first + 31*t_step + 1n} {dvdd}
+ {t_fall + 31*t_step} {dvdd} {t_fall + 31*t_step + 1n} 0)
rd_n10 src_n10 drive_n10 1k
vd_n11 src_n11 0 pwl(0 0 {t_first + 32*t_step} 0 {t_first + 32*t_step + 1n} {dvdd}
+ {t_fall + 32*t_step} {dvdd} {t_fall + 32*t_step + 1n} 0)
rd_n11 src_n11 drive_n11 1k
vd_n12 src_n12 0 pwl(0 0 {t_first + 33*t_step} 0 {t_first + 33*t_step + 1n} {dvdd}
+ {t_fall + 33*t_step} {dvdd} {t_fall + 33*t_step + 1n} 0)
rd_n12 src_n12 drive_n12 1k
vd_n13 src_n13 0 pwl(0 0 {t_first + 34*t_step} 0 {t_first + 34*t_step + 1n} {dvdd}
+ {t_fall + 34*t_step} {dvdd} {t_fall + 34*t_step + 1n} 0)
rd_n13 src_n13 drive_n13 1k
vd_n14 src_n14 0 pwl(0 0 {t_first + 35*t_step} 0 {t_first + 35*t_step + 1n} {dvdd}
+ {t_fall + 35*t_step} {dvdd} {t_fall + 35*t_step + 1n} 0)
rd_n14 src_n14 drive_n14 1k
vd_n15 src_n15 0 pwl(0 0 {t_first + 36*t_step} 0 {t_first + 36*t_step + 1n} {dvdd}
+ {t_fall + 36*t_step} {dvdd} {t_fall + 36*t_step + 1n} 0)
rd_n15 src_n15 drive_n15 1k
vd_n16 src_n16 0 pwl(0 0 {t_first + 37*t_step} 0 {t_first + 37*t_step + 1n} {dvdd}
+ {t_fall + 37*t_step} {dvdd} {t_fall + 37*t_step + 1n} 0)
rd_n16 src_n16 drive_n16 1k
vd_n17 src_n17 0 pwl(0 0 {t_first + 38*t_step} 0 {t_first + 38*t_step + 1n} {dvdd}
+ {t_fall + 38*t_step} {dvdd} {t_fall + 38*t_step + 1n} 0)
rd_n17 src_n17 drive_n17 1k
vd_n18 src_n18 0 pwl(0 0 {t_first + 39*t_step} 0 {t_first + 39*t_step + 1n} {dvdd}
+ {t_fall + 39*t_step} {dvdd} {t_fall + 39*t_step + 1n} 0)
rd_n18 src_n18 drive_n18 1k
vd_n19 src_n19 0 pwl(0 0 {t_first + 40*t_step} 0 {t_first + 40*t_step + 1n} {dvdd}
+ {t_fall + 40*t_step} {dvdd} {t_fall + 40*t_step + 1n} 0)
rd_n19 src_n19 drive_n19 1k
vd_n20 src_n20 0 pwl(0 0 {t_first + 41*t_step} 0 {t_first + 41*t_step + 1n} {dvdd}
+ {t_fall + 41*t_step} {dvdd} {t_fall + 41*t_step + 1n} 0)
rd_n20 src_n20 drive_n20 1k

* block under test
xdut
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ sum_p sum_n cf_p cf_n vref dvdd 0 dac_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsum_p) i(vsum_n) v(vref) v(dvdd) i(vvref)
tran 0.5n 6.2u

* Check that the supplies are up and VREF has recovered after the last rise
let alive = 1
let vref_end = 0
let dvdd_end = 0
meas tran vref_end find v(vref) at=3.55u
meas tran dvdd_end find v(dvdd) at=3.55u
if abs(vref_end - 1.0) > 1e-3
  echo "weights: VREF reads $&vref_end V at the end of the rises"
  let alive = 0
end
if abs(dvdd_end - dvdd_level) > 0.05
  echo "weights: DVDD reads $&dvdd_end V at the end of the rises"
  let alive = 0
end

* Check them again after the last line has fallen
let vref_fallen = 0
let dvdd_fallen = 0
meas tran vref_fallen find v(vref) at=6.15u
meas tran dvdd_fallen find v(dvdd) at=6.15u
if abs(vref_fallen - 1.0) > 1e-3
  echo "weights: VREF reads $&vref_fallen V at the end of the falls"
  let alive = 0
end
if abs(dvdd_fallen - dvdd_level) > 0.05
  echo "weights: DVDD reads $&dvdd_fallen V at the end of the falls"
  let alive = 0
end

* Hand the currents to the weight measurement only when the block is alive
echo "alive = $&alive"
if alive > 0
  wrdata weights.dat i(vsum_p) i(vsum_n)
end
.endc

.end
