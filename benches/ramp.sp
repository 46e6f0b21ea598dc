OLODAC code ramp testbench
.include $ROOT/cells/olodac.spice

* ngspice tightens trtol from 7 to 1 when XSPICE devices are present. Keep 7,
* as the other logic decks do.
.option xtrtol=7
.include $ROOT/benches/ctrl.inc

* supplies through their source impedance
vavdd avdd_src 0 pwl(0 0 100n {vdd})
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 pwl(0 0 50n {dvdd})
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 pwl(0 0 50n 1.0)
rvref vref_src vref_l 2
lvref vref_l vref 2n

* 20 MHz sine clock, as from a crystal oscillator, and reset release
* rst_n is released 1 us in, after ready has risen at every corner and crossing.
* The logic then holds the reset for its 4 us start-up hold.
* A sine has no corners, so the clock adds no breakpoint at every edge.
vclk clk_src 0 sin({0.5*dvdd} {0.5*dvdd} 20meg 0 0 -90)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1000n 0 1001n {dvdd})
rrst rst_src rst_n 1k

* code 0, then 1023 half a slot before slot 259 samples it
* The ramp of 256 steps then crosses the refresh at slot 512 a few steps before
* its end, so the deck ends soon after the refresh.
vcode code 0 pwl(0 0 56815.6n 0 56816.6n {dvdd})

* slew 0 until 50 us, then 3 (4 LSB a slot), and hold from the parameter hold
* With slew at 3 from the start the output would first ramp from the reset
* code 512 down to 0, which costs a third of the run.
.csparam hold = {hold}
vhold hold 0 pwl(0 0 50n {hold * dvdd})
vslew slew 0 pwl(0 0 50u 0 50.001u {dvdd})

* logic
xctrl clk rst_n ready code code code code code code code code code code
+ hold slew slew 0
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(refresh) v(pin_hold) v(bias_ok) v(avdd) i(vavdd)
tran 5n 109.6u

let vd = v(outp) - v(outn)
let cm = 0.5 * (v(outp) + v(outn))

* Find the first refresh slot
let t_refresh = 0
meas tran t_refresh when v(refresh)=0.6 rise=1
let slot0 = t_refresh - 0.5e-9
* The code changes half a slot before the edge that samples it, so a slot one
* clock early or late still starts the ramp at slot 259.
let expected = 5115.6e-9
let alive = 1
if abs(slot0 - expected) > 75e-9
  echo "ramp: refresh slot at $&slot0 s, not at $&expected s"
  let alive = 0
end

* Check that the circuit is alive
let i_avdd = 0
let bias_ok_v = 0
let avdd_v = 0
meas tran i_avdd avg i(vavdd) from=5.0u to=5.1u
meas tran bias_ok_v find v(bias_ok) at=5.1u
meas tran avdd_v find v(avdd) at=5.1u
let i_avdd = -i_avdd
if i_avdd < 0.45e-3
  echo "ramp: AVDD current $&i_avdd A is too low"
  let alive = 0
end
if i_avdd > 1.5e-3
  echo "ramp: AVDD current $&i_avdd A is too high"
  let alive = 0
end
if bias_ok_v < 0.5 * avdd_v
  echo "ramp: bias_ok is low"
  let alive = 0
end

* Check code 0 before the ramp and code 1023 after it
let start = 100
let final = 100
let common = 100
let before = slot0 + 200e-9 * 259 - 10e-9
let after = slot0 + 200e-9 * 522 - 10e-9
meas tran start find vd at=$&before
meas tran final find vd at=$&after
meas tran common find cm at=$&before
echo "ramp: hold $&hold, code 0 reads $&start V at $&common V, code 1023 reads $&final V"
if abs(start + 0.999023) > 0.04 or abs(final - 0.999023) > 0.04
  echo "ramp: the circuit does not reach its codes"
  let alive = 0
end
if abs(common - 1.65) > 0.05
  echo "ramp: common mode $&common V"
  let alive = 0
end

* Hand the waveform to the step measurement only when the circuit is alive
echo "alive = $&alive"
if alive > 0
  wrdata ramp.dat v(outp) v(outn) v(refresh) v(pin_hold)
end
.endc

.end
