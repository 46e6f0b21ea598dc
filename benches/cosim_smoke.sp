* OLODAC control logic co-simulation smoke test

* Supply reference for the checks
vdvdd dvdd 0 {dvdd}

* Clock, reset and ready
vclk clk 0 pulse(0 {dvdd} 4.5n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 300n 0 301n {dvdd})
vready ready 0 pwl(0 0 700n 0 701n {dvdd})

* Count the code once per slot, changing it halfway through each slot
* Bit 9 is inverted, so slot m samples code (m + 512) mod 1024.
vcode0 code0 0 pulse(0 {dvdd} 4904.5n 1n 1n 199n 400n)
vcode1 code1 0 pulse(0 {dvdd} 5104.5n 1n 1n 399n 800n)
vcode2 code2 0 pulse(0 {dvdd} 5504.5n 1n 1n 799n 1600n)
vcode3 code3 0 pulse(0 {dvdd} 6304.5n 1n 1n 1599n 3200n)
vcode4 code4 0 pulse(0 {dvdd} 7904.5n 1n 1n 3199n 6400n)
vcode5 code5 0 pulse(0 {dvdd} 11104.5n 1n 1n 6399n 12800n)
vcode6 code6 0 pulse(0 {dvdd} 17504.5n 1n 1n 12799n 25600n)
vcode7 code7 0 pulse(0 {dvdd} 30304.5n 1n 1n 25599n 51200n)
vcode8 code8 0 pulse(0 {dvdd} 55904.5n 1n 1n 51199n 102400n)
vcode9 code9 0 pulse({dvdd} 0 107104.5n 1n 1n 102399n 204800n)

* Mode pins at their defaults
vhold hold 0 0
vslew0 slew0 0 0
vslew1 slew1 0 0
vslew2 slew2 0 0

* Logic inputs
ainputs [ slew2 slew1 slew0 hold code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready rst_n clk ]
+ [ d_slew2 d_slew1 d_slew0 d_hold d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_ready d_rst_n d_clk ] input_bridge
.model input_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p

* Logic
alogic [ d_slew2 d_slew1 d_slew0 d_hold d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_ready d_rst_n d_clk ]
+ [ d_pin_hold d_refresh d_fb_reset d_drive_n20 d_drive_n19 d_drive_n18 d_drive_n17 d_drive_n16 d_drive_n15
+ d_drive_n14 d_drive_n13 d_drive_n12 d_drive_n11 d_drive_n10 d_drive_n9 d_drive_n8 d_drive_n7
+ d_drive_n6 d_drive_n5 d_drive_n4 d_drive_n3 d_drive_n2 d_drive_n1 d_drive_n0 d_drive_p20
+ d_drive_p19 d_drive_p18 d_drive_p17 d_drive_p16 d_drive_p15 d_drive_p14 d_drive_p13
+ d_drive_p12 d_drive_p11 d_drive_p10 d_drive_p9 d_drive_p8 d_drive_p7 d_drive_p6 d_drive_p5
+ d_drive_p4 d_drive_p3 d_drive_p2 d_drive_p1 d_drive_p0 ] olodac_logic
* ngspice lowercases the model line, path included. Run plain decks from a lowercase path,
* which signoff provides by linking the vvp under a lowercase name.
.model olodac_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/olodac_ctrl.vvp"] delay=10p

* Logic outputs at DVDD level
aoutputs [ d_pin_hold d_refresh d_fb_reset d_drive_n20 d_drive_n19 d_drive_n18 d_drive_n17 d_drive_n16
+ d_drive_n15 d_drive_n14 d_drive_n13 d_drive_n12 d_drive_n11 d_drive_n10 d_drive_n9 d_drive_n8
+ d_drive_n7 d_drive_n6 d_drive_n5 d_drive_n4 d_drive_n3 d_drive_n2 d_drive_n1 d_drive_n0
+ d_drive_p20 d_drive_p19 d_drive_p18 d_drive_p17 d_drive_p16 d_drive_p15 d_drive_p14
+ d_drive_p13 d_drive_p12 d_drive_p11 d_drive_p10 d_drive_p9 d_drive_p8 d_drive_p7 d_drive_p6
+ d_drive_p5 d_drive_p4 d_drive_p3 d_drive_p2 d_drive_p1 d_drive_p0 ]
+ [ b_pin_hold b_refresh b_fb_reset b_drive_n20 b_drive_n19 b_drive_n18 b_drive_n17 b_drive_n16 b_drive_n15
+ b_drive_n14 b_drive_n13 b_drive_n12 b_drive_n11 b_drive_n10 b_drive_n9 b_drive_n8 b_drive_n7
+ b_drive_n6 b_drive_n5 b_drive_n4 b_drive_n3 b_drive_n2 b_drive_n1 b_drive_n0 b_drive_p20
+ b_drive_p19 b_drive_p18 b_drive_p17 b_drive_p16 b_drive_p15 b_drive_p14 b_drive_p13
+ b_drive_p12 b_drive_p11 b_drive_p10 b_drive_p9 b_drive_p8 b_drive_p7 b_drive_p6 b_drive_p5
+ b_drive_p4 b_drive_p3 b_drive_p2 b_drive_p1 b_drive_p0 ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n

* Series resistor and pre-driver input per line
.subckt line_load in out
xr in out 0 rppd w=0.5u l=1.75u    ; about 1 kOhm of driver output resistance
xc out 0 cap_cmim w=5u l=5u        ; about 38 fF, a pre-driver gate and its wire
.ends
xpin_hold b_pin_hold pin_hold line_load
xrefresh b_refresh refresh line_load
xfb_reset b_fb_reset fb_reset line_load
xdrive_n20 b_drive_n20 drive_n20 line_load
xdrive_n19 b_drive_n19 drive_n19 line_load
xdrive_n18 b_drive_n18 drive_n18 line_load
xdrive_n17 b_drive_n17 drive_n17 line_load
xdrive_n16 b_drive_n16 drive_n16 line_load
xdrive_n15 b_drive_n15 drive_n15 line_load
xdrive_n14 b_drive_n14 drive_n14 line_load
xdrive_n13 b_drive_n13 drive_n13 line_load
xdrive_n12 b_drive_n12 drive_n12 line_load
xdrive_n11 b_drive_n11 drive_n11 line_load
xdrive_n10 b_drive_n10 drive_n10 line_load
xdrive_n9 b_drive_n9 drive_n9 line_load
xdrive_n8 b_drive_n8 drive_n8 line_load
xdrive_n7 b_drive_n7 drive_n7 line_load
xdrive_n6 b_drive_n6 drive_n6 line_load
xdrive_n5 b_drive_n5 drive_n5 line_load
xdrive_n4 b_drive_n4 drive_n4 line_load
xdrive_n3 b_drive_n3 drive_n3 line_load
xdrive_n2 b_drive_n2 drive_n2 line_load
xdrive_n1 b_drive_n1 drive_n1 line_load
xdrive_n0 b_drive_n0 drive_n0 line_load
xdrive_p20 b_drive_p20 drive_p20 line_load
xdrive_p19 b_drive_p19 drive_p19 line_load
xdrive_p18 b_drive_p18 drive_p18 line_load
xdrive_p17 b_drive_p17 drive_p17 line_load
xdrive_p16 b_drive_p16 drive_p16 line_load
xdrive_p15 b_drive_p15 drive_p15 line_load
xdrive_p14 b_drive_p14 drive_p14 line_load
xdrive_p13 b_drive_p13 drive_p13 line_load
xdrive_p12 b_drive_p12 drive_p12 line_load
xdrive_p11 b_drive_p11 drive_p11 line_load
xdrive_p10 b_drive_p10 drive_p10 line_load
xdrive_p9 b_drive_p9 drive_p9 line_load
xdrive_p8 b_drive_p8 drive_p8 line_load
xdrive_p7 b_drive_p7 drive_p7 line_load
xdrive_p6 b_drive_p6 drive_p6 line_load
xdrive_p5 b_drive_p5 drive_p5 line_load
xdrive_p4 b_drive_p4 drive_p4 line_load
xdrive_p3 b_drive_p3 drive_p3 line_load
xdrive_p2 b_drive_p2 drive_p2 line_load
xdrive_p1 b_drive_p1 drive_p1 line_load
xdrive_p0 b_drive_p0 drive_p0 line_load

.control
set num_threads=1

* Save the logic lines only
save v(dvdd) v(refresh) v(fb_reset) v(pin_hold)
let k = 0
repeat 21
  save v(drive_p$&k) v(drive_n$&k)
  let k = k + 1
end

tran 1n 108.2u

* Resample on a 1 ns grid, so that an index is a time in ns
set raw_plot = $curplot
linearize
set grid_plot = $curplot
setplot $raw_plot

* Time the refresh slots
* Each result is cleared first because a failed measure keeps its old value.
let threshold = 0.5 * v(dvdd)[0]
let refresh_rise1 = 0
let refresh_rise2 = 0
let switch_open1 = 0
let switch_open2 = 0
meas tran refresh_rise1 when v(refresh)=$&threshold rise=1
meas tran refresh_rise2 when v(refresh)=$&threshold rise=2
meas tran switch_open1 when v(fb_reset)=$&threshold fall=1
meas tran switch_open2 when v(fb_reset)=$&threshold fall=2
let first_refresh_ns = refresh_rise1 * 1e9
let refresh_period_us = (refresh_rise2 - refresh_rise1) * 1e6
let fb_open1_ns = (switch_open1 - refresh_rise1) * 1e9
let fb_open2_ns = (switch_open2 - refresh_rise2) * 1e9

* Measure the skew of one array edge
* Slot 513 starts at 107405 ns: P elements 0 to 7 fall, N lines 8 to 20 rise.
let edge_times = vector(21)
let k = 0
repeat 8
  let edge = 0
  meas tran edge when v(drive_p$&k)=$&threshold td=107300n fall=1
  let edge_times[$&k] = edge
  let k = k + 1
end
repeat 13
  let edge = 0
  meas tran edge when v(drive_n$&k)=$&threshold td=107300n rise=1
  let edge_times[$&k] = edge
  let k = k + 1
end
let drive_skew_ns = (vecmax(edge_times) - vecmin(edge_times)) * 1e9

echo "first_refresh_ns = $&first_refresh_ns"
echo "refresh_period_us = $&refresh_period_us"
echo "fb_open1_ns = $&fb_open1_ns"
echo "fb_open2_ns = $&fb_open2_ns"
echo "drive_skew_ns = $&drive_skew_ns"

* Check the levels on the grid
setplot $grid_plot
let threshold = 0.5 * v(dvdd)[0]

* List the check points
* Hold points come first, then the slots. Slot m starts at 4805 + 200 m ns and is read 100 ns in.
let points = 0
let point_time = vector(64)
let point_p = vector(64)
let point_n = vector(64)
let point_fb = vector(64)
let point_refresh = vector(64)
foreach hold_time 200 600 2500 4700
  let point_time[$&points] = $hold_time
  let point_p[$&points] = 512
  let point_n[$&points] = 512
  let point_fb[$&points] = 1
  let point_refresh[$&points] = 0
  let points = points + 1
end
foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12 62 63 64 65 66 126 127 128 129 130 510 511 512 513 514 515
  let m = $slot
  let read_time = 4905 + 200 * m
  let frame_slot = m - 512 * floor(m / 512)
  let applied = (m + 511) - 1024 * floor((m + 511) / 1024)
  if frame_slot eq 0
    foreach offset 0 70 85
      let point_time[$&points] = read_time + $offset
      let point_p[$&points] = 512
      let point_n[$&points] = 512
      let point_fb[$&points] = ($offset lt 75)
      let point_refresh[$&points] = 1
      let points = points + 1
    end
  else
    let point_time[$&points] = read_time
    let point_p[$&points] = applied
    let point_n[$&points] = 1023 - applied
    let point_fb[$&points] = 0
    let point_refresh[$&points] = 0
    let points = points + 1
  end
end

* Compare every line with its expected level (pin_hold stays low with hold low)
let drive_mismatches = 0
let fb_reset_mismatches = 0
let refresh_mismatches = 0
let pin_hold_mismatches = 0
let j = 0
repeat $&points
  let index = point_time[$&j]
  let value_p = point_p[$&j]
  let value_n = point_n[$&j]
  let k = 0
  repeat 21
    let bit_p = (k lt 15) * (k lt floor(value_p / 64)) + (k ge 15) * (floor(value_p / 2^(20 - k)) - 2 * floor(value_p / 2^(21 - k)))
    let bit_n = (k lt 15) * (k lt floor(value_n / 64)) + (k ge 15) * (floor(value_n / 2^(20 - k)) - 2 * floor(value_n / 2^(21 - k)))
    let level_p = v(drive_p$&k)[$&index] gt threshold
    let level_n = v(drive_n$&k)[$&index] gt threshold
    let drive_mismatches = drive_mismatches + abs(level_p - bit_p) + abs(level_n - bit_n)
    let k = k + 1
  end
  let level = v(fb_reset)[$&index] gt threshold
  let fb_reset_mismatches = fb_reset_mismatches + abs(level - point_fb[$&j])
  let level = v(refresh)[$&index] gt threshold
  let refresh_mismatches = refresh_mismatches + abs(level - point_refresh[$&j])
  let pin_hold_mismatches = pin_hold_mismatches + (v(pin_hold)[$&index] gt threshold)
  let j = j + 1
end
let checks = points * 45

echo "checks = $&checks"
echo "drive_mismatches = $&drive_mismatches"
echo "fb_reset_mismatches = $&fb_reset_mismatches"
echo "refresh_mismatches = $&refresh_mismatches"
echo "pin_hold_mismatches = $&pin_hold_mismatches"
.endc

.end
