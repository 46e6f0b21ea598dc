OLODAC held refresh testbench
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

* code from the parameter code, static from the start
.csparam code = {code}
vcode0 code0 0 pwl(0 0 50n {dvdd * (floor(code / 1) - 2 * floor(code / 2))})
vcode1 code1 0 pwl(0 0 50n {dvdd * (floor(code / 2) - 2 * floor(code / 4))})
vcode2 code2 0 pwl(0 0 50n {dvdd * (floor(code / 4) - 2 * floor(code / 8))})
vcode3 code3 0 pwl(0 0 50n {dvdd * (floor(code / 8) - 2 * floor(code / 16))})
vcode4 code4 0 pwl(0 0 50n {dvdd * (floor(code / 16) - 2 * floor(code / 32))})
vcode5 code5 0 pwl(0 0 50n {dvdd * (floor(code / 32) - 2 * floor(code / 64))})
vcode6 code6 0 pwl(0 0 50n {dvdd * (floor(code / 64) - 2 * floor(code / 128))})
vcode7 code7 0 pwl(0 0 50n {dvdd * (floor(code / 128) - 2 * floor(code / 256))})
vcode8 code8 0 pwl(0 0 50n {dvdd * (floor(code / 256) - 2 * floor(code / 512))})
vcode9 code9 0 pwl(0 0 50n {dvdd * (floor(code / 512) - 2 * floor(code / 1024))})

* hold high, slew at 0
vhold hold 0 pwl(0 0 50n {dvdd})

* logic
xctrl clk rst_n ready code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ hold 0 0 0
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
tran 5n 108u

let vd = v(outp) - v(outn)
let cm = 0.5 * (v(outp) + v(outn))

* Find the first refresh slot
let t_refresh = 0
meas tran t_refresh when v(refresh)=0.6 rise=1
let slot0 = t_refresh - 0.5e-9
* The code is static, so only the refresh at slot 512 has to fall inside the run.
let expected = 5115.6e-9
let alive = 1
if abs(slot0 - expected) > 75e-9
  echo "hold: refresh slot at $&slot0 s, not at $&expected s"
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
  echo "hold: AVDD current $&i_avdd A is too low"
  let alive = 0
end
if i_avdd > 1.5e-3
  echo "hold: AVDD current $&i_avdd A is too high"
  let alive = 0
end
if bias_ok_v < 0.5 * avdd_v
  echo "hold: bias_ok is low"
  let alive = 0
end

* Check the code and the common mode before the refresh at slot 512
let held = 100
let common = 100
let at_time = slot0 + 200e-9 * 512 - 10e-9
meas tran held find vd at=$&at_time
meas tran common find cm at=$&at_time
let ideal = (code - 511.5) / 512
echo "hold: code $&code reads $&held V at $&common V before the refresh"
if abs(held - ideal) > 0.04
  echo "hold: code $&code reads $&held V, ideal $&ideal V"
  let alive = 0
end
if abs(common - 1.65) > 0.05
  echo "hold: common mode $&common V"
  let alive = 0
end

* Hand the waveform to the step measurement only when the circuit is alive
echo "alive = $&alive"
if alive > 0
  wrdata hold.dat v(outp) v(outn) v(refresh) v(pin_hold)
end
.endc

.end
