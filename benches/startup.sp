OLODAC start-up testbench
.include $ROOT/cells/olodac.spice
.include $ROOT/benches/ctrl.inc

* ngspice tightens trtol from 7 to 1 when XSPICE devices are present. Keep 7,
* as in the function, carry and glitch decks (see the bench notes for its effect here).
.option xtrtol=7

.csparam ramp_us = {ramp_us}

* supplies through their source impedance
* DVDD and VREF come up first. AVDD stays at 0 V until 1 us and then ramps over ramp_us.
vavdd avdd_src 0 pwl(0 0 1u 0 {(1 + ramp_us) * 1u} {vdd})
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 pwl(0 0 100n {dvdd})
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 pwl(0 0 100n 1.0)
rvref vref_src vref_l 2
lvref vref_l vref 2n

* clock from the start, reset released before the AVDD ramp
vclk clk_src 0 sin({0.5*dvdd} {0.5*dvdd} 20meg 0 0 -90)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {dvdd})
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
save v(outp) v(outn) v(bias_ok) v(ready) v(fb_reset) v(refresh) v(avdd) v(dvdd)

* Run 30 us past the ramp end
* Steps are held to 10 ns, not 5 ns, so the 100 us ramp stays under 5 minutes of
* CPU time. The 20 MHz clock still gets five points a period.
let ramp_end = (1 + ramp_us) * 1e-6
let stop_time = ramp_end + 30e-6
let t_check = ramp_end + 5e-6
stop when time > $&t_check
tran 10n $&stop_time

* Stop early when bias_ok is still low 5 us after the ramp
* A dead bias cell then ends the run at once, and the checks below print no figure.
let check_last = length(time) - 1
let bias_ok_check = v(bias_ok)[check_last]
let avdd_check = v(avdd)[check_last]
if bias_ok_check gt (0.5 * avdd_check)
  delete all
  resume
else
  echo "startup: bias_ok is low 5 us after the ramp, so the run ends there"
end

* Keep the waveforms in the run folder for diagnosis
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(outp) v(outn) v(bias_ok) v(ready) v(fb_reset) v(refresh) v(avdd)

let ramp_end = (1 + ramp_us) * 1e-6
let stop_time = time[length(time) - 1]
let vd = v(outp) - v(outn)
let cm = 0.5 * (v(outp) + v(outn))
let ideal = (768 - 511.5) / 512
let band = 0.04
let never = 1
let alive = 1

* Flag every sample by state
* The logic outputs are read only after DVDD is up, because the bridges drive them
* before the logic has been reset. A time found as vecmin(time + never * (1 - flag))
* is at least never when the flag is never set.
let dvdd_now = v(dvdd)
let logic_half = 0.5 * dvdd_now[length(time) - 1]
let logic_valid = time gt 200e-9
let bias_high = (v(bias_ok) gt 0.5 * v(avdd)) & (v(avdd) gt 1.0)
let ready_high = (v(ready) gt logic_half) & logic_valid
let reset_low = (v(fb_reset) lt logic_half) & logic_valid
let refresh_high = (v(refresh) gt logic_half) & logic_valid
let in_band = abs(vd - ideal) lt band

* Find when bias_ok and ready last rose
let t_bias_low = vecmax(time * (1 - bias_high))
let t_ready_low = vecmax(time * (1 - ready_high))
let t_bias_first = vecmin(time + never * (1 - bias_high))
let t_ready_first = vecmin(time + never * (1 - ready_high))
if t_bias_low ge stop_time
  echo "startup: bias_ok is low at the end of the run"
  let alive = 0
end
if t_ready_low ge stop_time
  echo "startup: ready is low at the end of the run"
  let alive = 0
end
if t_bias_first lt t_bias_low
  echo "startup: bias_ok was high at $&t_bias_first s and fell again"
end
if t_ready_first lt t_ready_low
  echo "startup: ready was high at $&t_ready_first s and fell again"
end

* Find the first refresh slot and the first opening of the reset switches
let t_refresh = vecmin(time + never * (1 - refresh_high))
let after_refresh = reset_low & (time gt t_refresh)
let t_open = vecmin(time + never * (1 - after_refresh))
let t_open_early = vecmin(time + never * (1 - reset_low))
if t_refresh ge never
  echo "startup: no refresh slot, so the logic never left reset"
  let alive = 0
else
  if t_open ge never
    echo "startup: fb_reset never fell after the first refresh slot"
    let alive = 0
  end
end

* Check that the first refresh waits for the bias
* fb_reset low before the first refresh slot would be an unbiased reset.
if t_open_early lt t_refresh
  echo "startup: fb_reset fell at $&t_open_early s, before the first refresh slot"
  let alive = 0
end
if t_refresh lt t_bias_low
  echo "startup: the first refresh slot at $&t_refresh s came before bias_ok rose"
  let alive = 0
end
if t_refresh lt t_ready_low
  echo "startup: the first refresh slot at $&t_refresh s came before ready rose"
  let alive = 0
end

* Ignore later refresh slots
* A refresh slot and the slot after it move the output by design, so they count
* as neither in nor out of the band.
let later = refresh_high & (time gt (t_refresh + 1e-6))
let t_refresh_later = vecmin(time + never * (1 - later))
let blank = (time ge t_refresh_later) & (time lt (t_refresh_later + 400e-9))

* Find the last entry into the band
let good = in_band & bias_high
let t_last_bad = vecmax(time * (1 - good) * (1 - blank))
let outside = (time le t_last_bad) | blank
let t_entry = vecmin(time + never * outside)
if t_entry ge never
  let last = length(time) - 1
  let vd_end = vd[last]
  let cm_end = cm[last]
  echo "startup: the output never settles, it reads $&vd_end V at a common mode of $&cm_end V at the end of the run"
  let alive = 0
else
  if t_entry gt (stop_time - 10e-6)
    echo "startup: the output settles at $&t_entry s, less than 10 us before the end of the run"
    let alive = 0
  end
end

* Read the common mode at entry and 10 us later
let cm_v = 100
let cm_later_v = 100
let t_later = t_entry + 10e-6
if alive > 0
  meas tran cm_v find cm at=$&t_entry
  meas tran cm_later_v find cm at=$&t_later
end

* Report the event times
let ramp_end_us = ramp_end * 1e6
echo "AVDD ramp ends at $&ramp_end_us us"
if t_bias_low lt stop_time
  let event_us = t_bias_low * 1e6
  let avdd_rise_v = 0
  meas tran avdd_rise_v find v(avdd) at=$&t_bias_low
  echo "bias_ok rose at $&event_us us, at an AVDD of $&avdd_rise_v V"
end
if t_ready_low lt stop_time
  let event_us = t_ready_low * 1e6
  echo "ready rose at $&event_us us"
end
if t_refresh lt never
  let event_us = t_refresh * 1e6
  echo "first refresh slot at $&event_us us"
end
if t_open lt never
  let event_us = t_open * 1e6
  echo "first fb_reset fall at $&event_us us"
end
if t_refresh_later lt never
  let event_us = t_refresh_later * 1e6
  echo "second refresh slot at $&event_us us, ignored for 400 ns"
end
if t_entry lt never
  let event_us = t_entry * 1e6
  echo "output settled at $&event_us us"
end

* Clamp at the ramp end
* An output that settles during a slow ramp has a start-up time of 0.
let time_us = (t_entry - ramp_end) * 1e6
if time_us lt 0
  let time_us = 0
end

echo "alive = $&alive"
if alive > 0
  echo "time_us = $&time_us"
end
.endc

.end
