* whole circuit held at one code

* The deck sets t_open, when fb_reset falls, and t_apply, when the code
* replaces the reset pattern. ripple is the peak of the 1 MHz sine on AVDD from
* ripple_start.
.subckt held outp outn bias_ok avdd code=512 ripple=0 ripple_start=0
* Ramp the supplies through their source impedance
vavdd avdd_ramp 0 pwl(0 0 100n {vdd})
vripple avdd_src avdd_ramp sin(0 {ripple} 1meg {ripple_start})
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 pwl(0 0 50n {dvdd})
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 pwl(0 0 50n 1.0)
rvref vref_src vref_l 2
lvref vref_l vref 2n

* Release fb_reset, then apply the code
vreset reset_src 0 pwl(0 0 50n {dvdd} {t_open} {dvdd} {t_open+1n} 0)
rreset reset_src fb_reset 1k

xcode
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ 0 static_code code={code} apply={t_apply}

xdut
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset 0 ready bias_ok outp outn vref avdd dvdd 0 olodac

* Load ready and the outputs
xcready ready 0 cap_cmim w=5u l=5u
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u
.ends held
