OLODAC brown-out testbench
.include $ROOT/cells/olodac.spice
.include $ROOT/benches/ctrl.inc

* ngspice tightens trtol from 7 to 1 when XSPICE devices are present. Keep 7,
* as in the function, carry and glitch decks (see the bench notes for its effect here).
.option xtrtol=7

* supplies through their source impedance
* AVDD falls to 1.5 V in 1 us at 7 us, stays there 5 us and returns in 1 us.
vavdd avdd_src 0 pwl(0 0 100n {vdd} 7u {vdd} 8u 1.5 13u 1.5 14u {vdd})
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 pwl(0 0 50n {dvdd})
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 pwl(0 0 50n 1.0)
rvref vref_src vref_l 2
lvref vref_l vref 2n

* clock from the start, reset released at 1 us, after ready has risen
vclk clk_src 0 sin({0.5*dvdd} {0.5*dvdd} 20meg 0 0 -90)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1000n 0 1001n {dvdd})
rrst rst_src rst_n 1k

* code 768 held from the start
vcode0 code_src0 0 0
rcode0 code_src0 code0 1k
vcode1 code_src1 0 0
rcode1 code_src1 code1 1k
vcode2 code_src2 0 0
rcode2 code_src2 code2 1k
vcode3 code_src3 0 0
rcode3 code_src3 code3 1k
vcode4 code_src4 0 0
rcode4 code_src4 code4 1k
vcode5 code_src5 0 0
rcode5 code_src5 code5 1k
vcode6 code_src6 0 0
rcode6 code_src6 code6 1k
vcode7 code_src7 0 0
rcode7 code_src7 code7 1k
vcode8 code_src8 0 pwl(0 0 100n {dvdd})
rcode8 code_src8 code8 1k
vcode9 code_src9 0 pwl(0 0 100n {dvdd})
rcode9 code_src9 code9 1k

* logic, with hold and slew at their defaults
xctrl clk rst_n ready code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ 0 0 0 0
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset refresh pin_hold 0 ctrl

* whole circuit
xdut
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ fb_reset pin_hold ready bias_ok outp outn vref avdd dvdd 0 olodac

* logic input on ready
xcready ready 0 cap_cmim w=5u l=5u

* next stage, 2 pF per side
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(outp) v(outn) v(bias_ok) v(ready) v(refresh) v(avdd) v(dvdd) i(vavdd)

* Run 22 us past the return
* A recovery of up to 20 us is read, and the output must then stay in the band
* for the last 2 us.
let t_fall = 7e-6
let t_return = 14e-6
let stop_time = t_return + 22e-6
tran 10n $&stop_time

* Keep the waveforms in the run folder for diagnosis
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(outp) v(outn) v(bias_ok) v(ready) v(refresh) v(avdd)

let t_fall = 7e-6
let t_return = 14e-6
let stop_time = time[length(time) - 1]
let vd = v(outp) - v(outn)
let cm = 0.5 * (v(outp) + v(outn))
let ideal = (768 - 511.5) / 512
let band = 0.04
let never = 1
let alive = 1

* Check the first refresh slot
let t_refresh = 0
meas tran t_refresh when v(refresh)=0.6 rise=1
let slot0 = t_refresh - 0.5e-9
* rst_n is released after ready has risen at every corner and crossing, so the
* slot does not move with ready; one clock either way is allowed.
let expected = 5115.6e-9
if abs(slot0 - expected) > 75e-9
  echo "brownout: refresh slot at $&slot0 s, not at $&expected s"
  let alive = 0
end

* Check that the circuit is alive before the fall
let i_avdd = 0
let bias_ok_v = 0
let avdd_v = 0
let held_v = 100
let cm_v = 100
meas tran i_avdd avg i(vavdd) from=6.5u to=6.9u
meas tran bias_ok_v find v(bias_ok) at=6.9u
meas tran avdd_v find v(avdd) at=6.9u
meas tran held_v find vd at=6.9u
meas tran cm_v find cm at=6.9u
let i_avdd = -i_avdd
if i_avdd < 0.45e-3
  echo "brownout: AVDD current $&i_avdd A is too low"
  let alive = 0
end
if i_avdd > 1.5e-3
  echo "brownout: AVDD current $&i_avdd A is too high"
  let alive = 0
end
if bias_ok_v < 0.5 * avdd_v
  echo "brownout: bias_ok is low before the fall"
  let alive = 0
end
if abs(held_v - ideal) > band
  echo "brownout: code 768 reads $&held_v V before the fall"
  let alive = 0
end
if abs(cm_v - 1.65) > 0.05
  echo "brownout: common mode $&cm_v V before the fall"
  let alive = 0
end

* Count the rises of ready from the start of the fall
let last = length(time) - 1
let logic_half = 0.5 * v(dvdd)[last]
let ready_high = v(ready) gt logic_half
let now_high = ready_high[1,last]
let was_high = ready_high[0,last - 1]
let now_time = time[1,last]
let rise_flags = now_high * (1 - was_high) * (now_time ge t_fall)
let ready_rises = mean(rise_flags) * length(rise_flags)

* Report where bias_ok fell and rose
let bias_high = (v(bias_ok) gt 0.5 * v(avdd)) & (v(avdd) gt 1.0)
let after_fall = time ge t_fall
let t_bias_fell = vecmin(time + never * (1 - (1 - bias_high) * after_fall))
let t_bias_rose = vecmax(time * (1 - bias_high))
if t_bias_fell lt never
  let event_us = t_bias_fell * 1e6
  let avdd_fall_v = 0
  meas tran avdd_fall_v find v(avdd) at=$&t_bias_fell
  echo "bias_ok fell at $&event_us us, at an AVDD of $&avdd_fall_v V"
else
  echo "brownout: bias_ok never fell"
end
if t_bias_rose lt stop_time
  let event_us = t_bias_rose * 1e6
  let avdd_rise_v = 0
  meas tran avdd_rise_v find v(avdd) at=$&t_bias_rose
  echo "bias_ok last rose at $&event_us us, at an AVDD of $&avdd_rise_v V"
else
  echo "brownout: bias_ok is low at the end of the run"
  let alive = 0
end
echo "ready rose $&ready_rises times from the fall on"

* Find the last entry into the band after the return
let good = (abs(vd - ideal) lt band) & bias_high
let t_last_bad = vecmax(time * (1 - good))
let t_entry = vecmin(time + never * (time le t_last_bad))
if t_entry ge never
  let vd_end = vd[last]
  let cm_end = cm[last]
  echo "brownout: the output never recovers, it reads $&vd_end V at a common mode of $&cm_end V at the end of the run"
  let alive = 0
else
  if t_entry gt (stop_time - 2e-6)
    echo "brownout: the output recovers at $&t_entry s, less than 2 us before the end of the run"
    let alive = 0
  else
    let event_us = t_entry * 1e6
    echo "output recovered at $&event_us us"
  end
end

* Clamp at the return
* An output that is back in the band before the return ends gives 0.
let time_us = (t_entry - t_return) * 1e6
if time_us lt 0
  let time_us = 0
end

echo "alive = $&alive"
if alive > 0
  echo "time_us = $&time_us"
  echo "ready_rises = $&ready_rises"
end
.endc

.end
