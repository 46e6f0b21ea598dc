OLODAC ripple rejection testbench
.include $ROOT/cells/olodac.spice
.include $ROOT/benches/static_code.inc

* Set the refresh and ripple timing
* The code follows the reset at the next slot start, as from the logic. The
* ripple starts once the code has settled, and the run ends after eight whole
* periods, of which the post script reads the last five.
.param t_open=8.3u
.param t_apply={t_open+25n}
.param t_ripple=9.5u
.param t_stop={t_ripple+8u}

* Hold the whole circuit at one code with 100 mV peak-to-peak of 1 MHz on AVDD
.subckt held outp outn bias_ok avdd code=512
* Ramp the supplies through their source impedance
vavdd avdd_ramp 0 pwl(0 0 100n {vdd})
vripple avdd_src avdd_ramp sin(0 50m 1meg {t_ripple})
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
+ fb_reset ready bias_ok outp outn vref avdd dvdd 0 olodac

* Load ready and the outputs
xcready ready 0 cap_cmim w=5u l=5u
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u
.ends held

* Hold codes 0, 512 and 1023
xzero outp_zero outn_zero bias_ok_zero avdd_zero held code=0
xmid outp_mid outn_mid bias_ok_mid avdd_mid held code=512
xfull outp_full outn_full bias_ok_full avdd_full held code=1023

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp_zero) v(outn_zero) v(bias_ok_zero) v(avdd_zero) i(v.xzero.vavdd)
save v(outp_mid) v(outn_mid) v(bias_ok_mid) v(avdd_mid) i(v.xmid.vavdd)
save v(outp_full) v(outn_full) v(bias_ok_full) v(avdd_full) i(v.xfull.vavdd)
tran 5n 17.5u 0 20n

* Copy the timing of the netlist
let t_ripple = 9.5e-6
let t_check = t_ripple - 0.1e-6
let t_stop = t_ripple + 8e-6
let alive = 1
compose codes values 0 512 1023

* Check that each circuit is alive before the ripple and under it
let k = 0
foreach name zero mid full
  unlet vd cm current
  let code = codes[k]
  let ideal = (code - 511.5) / 512
  let vd = v(outp_{$name}) - v(outn_{$name})
  let cm = 0.5 * (v(outp_{$name}) + v(outn_{$name}))
  let current = i(v.x{$name}.vavdd)

  * Check the supply current and bias_ok
  let i_avdd = 0
  let bias_ok_v = 0
  let avdd_v = 0
  meas tran i_avdd avg current from=9.0u to=$&t_check
  meas tran bias_ok_v find v(bias_ok_{$name}) at=$&t_check
  meas tran avdd_v find v(avdd_{$name}) at=$&t_check
  let i_avdd = -i_avdd
  if i_avdd < 0.45e-3
    echo "psrr: AVDD current $&i_avdd A is too low at code $&code"
    let alive = 0
  end
  if i_avdd > 1.5e-3
    echo "psrr: AVDD current $&i_avdd A is too high at code $&code"
    let alive = 0
  end
  if bias_ok_v < 0.5 * avdd_v
    echo "psrr: bias_ok is low at code $&code"
    let alive = 0
  end

  * Check the held code and the common mode
  let held = 100
  let common = 100
  let common_end = 100
  meas tran held find vd at=$&t_check
  meas tran common find cm at=$&t_check
  meas tran common_end avg cm from=$&t_ripple to=$&t_stop
  if abs(held - ideal) > 0.04
    echo "psrr: code $&code reads $&held V, ideal $&ideal V"
    let alive = 0
  end
  if abs(common - 1.65) > 0.05
    echo "psrr: common mode $&common V at code $&code"
    let alive = 0
  end
  if abs(common_end - 1.65) > 0.05
    echo "psrr: common mode $&common_end V at code $&code under ripple"
    let alive = 0
  end
  echo "code $&code: $&held V held, common mode $&common V"
  let k = k + 1
end

* Write the waveforms for the post script
* The ripple is taken at the avdd node of each circuit, after the source
* impedance. Nothing is written for a dead circuit, and the post script then
* fails without a figure.
echo "alive = $&alive"
if alive > 0
  let avdd_zero = v(avdd_zero)
  let vd_zero = v(outp_zero) - v(outn_zero)
  let avdd_mid = v(avdd_mid)
  let vd_mid = v(outp_mid) - v(outn_mid)
  let avdd_full = v(avdd_full)
  let vd_full = v(outp_full) - v(outn_full)
  wrdata psrr.dat avdd_zero vd_zero avdd_mid vd_mid avdd_full vd_full
end
.endc

.end
