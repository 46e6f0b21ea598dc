OLODAC code ramp testbench
.include $ROOT/cells/olodac.spice

* ngspice tightens trtol from 7 to 1 when XSPICE devices are present. Keep 7,
* as the other logic decks do.
.option xtrtol=7
.include $ROOT/benches/ctrl.inc
.include $ROOT/benches/circuit.inc

* logic levels
vhigh high 0 pwl(0 0 50n {dvdd})

* 20 MHz sine clock and reset release, as in the other logic decks
vclk clk_src 0 sin({0.5*dvdd} {0.5*dvdd} 20meg 0 0 -90)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1000n 0 1001n {dvdd})
rrst rst_src rst_n 1k

* code 0, then 1023 half a slot before slot 509 samples it
* The ramp of 256 steps starts three slots before the refresh at slot 512.
vcode code 0 pwl(0 0 106815.6n 0 106816.6n {dvdd})

* slew 3 (4 LSB a slot) with hold high and with hold low
xheld clk rst_n code code code code code code code code code code
+ high high high 0 outp_held outn_held refresh pin_hold bias_ok_held circuit
xfree clk rst_n code code code code code code code code code code
+ 0 high high 0 outp_free outn_free refresh_free pin_hold_free bias_ok_free circuit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp_held) v(outn_held) v(outp_free) v(outn_free)
+ v(refresh) v(pin_hold) v(bias_ok_held) v(bias_ok_free) v(high)
tran 5n 159.2u

* Find the first refresh slot
let t_refresh = 0
meas tran t_refresh when v(refresh)=0.6 rise=1
let slot0 = t_refresh - 0.5e-9
* The code changes half a slot before the edge that samples it, so a slot one
* clock early or late still starts the ramp at slot 509.
let expected = 5115.6e-9
let alive = 1
if abs(slot0 - expected) > 75e-9
  echo "ramp: refresh slot at $&slot0 s, not at $&expected s"
  let alive = 0
end

* Check both circuits at code 0 before the ramp and at code 1023 after it
let vd_held = v(outp_held) - v(outn_held)
let vd_free = v(outp_free) - v(outn_free)
let cm_held = 0.5 * (v(outp_held) + v(outn_held))
let cm_free = 0.5 * (v(outp_free) + v(outn_free))
let before = slot0 + 200e-9 * 509 - 10e-9
let after = slot0 + 200e-9 * 770 - 10e-9
let high_v = 0
meas tran high_v find v(high) at=$&before
foreach name held free
  let bias_ok_v = 0
  let start = 100
  let final = 100
  let common = 100
  meas tran bias_ok_v find v(bias_ok_$name) at=$&before
  meas tran start find vd_$name at=$&before
  meas tran final find vd_$name at=$&after
  meas tran common find cm_$name at=$&before
  echo "ramp: $name circuit, code 0 reads $&start V at $&common V, code 1023 reads $&final V"
  if bias_ok_v < 0.5 * high_v
    echo "ramp: bias_ok of the $name circuit is low"
    let alive = 0
  end
  if abs(start + 0.999023) > 0.04 or abs(final - 0.999023) > 0.04
    echo "ramp: the $name circuit does not reach its codes"
    let alive = 0
  end
  if abs(common - 1.65) > 0.05
    echo "ramp: common mode $&common V in the $name circuit"
    let alive = 0
  end
end

* Hand the waveforms to the step measurement only when both circuits are alive
echo "alive = $&alive"
if alive > 0
  wrdata ramp.dat v(outp_held) v(outn_held) v(outp_free) v(outn_free) v(refresh) v(pin_hold)
end
.endc

.end
