OLODAC held refresh testbench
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

* three circuits at codes 0, 512 and 1023 with hold high and slew at 0
* Code 512 alone proves nothing, because the two pins' charge cancels there.
xcode0 clk rst_n 0 0 0 0 0 0 0 0 0 0
+ high 0 0 0 outp0 outn0 refresh pin_hold bias_ok0 circuit
xcode512 clk rst_n 0 0 0 0 0 0 0 0 0 high
+ high 0 0 0 outp512 outn512 refresh512 pin_hold512 bias_ok512 circuit
xcode1023 clk rst_n high high high high high high high high high high
+ high 0 0 0 outp1023 outn1023 refresh1023 pin_hold1023 bias_ok1023 circuit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp0) v(outn0) v(outp512) v(outn512) v(outp1023) v(outn1023)
+ v(refresh) v(pin_hold) v(bias_ok0) v(bias_ok512) v(bias_ok1023) v(high)
tran 5n 108u

* Find the first refresh slot
let t_refresh = 0
meas tran t_refresh when v(refresh)=0.6 rise=1
let slot0 = t_refresh - 0.5e-9
* Each code is static, so only the refresh at slot 512 has to fall inside the run.
let expected = 5115.6e-9
let alive = 1
if abs(slot0 - expected) > 75e-9
  echo "hold: refresh slot at $&slot0 s, not at $&expected s"
  let alive = 0
end

* Check every circuit's bias and its code before the refresh at slot 512
let vd0 = v(outp0) - v(outn0)
let vd512 = v(outp512) - v(outn512)
let vd1023 = v(outp1023) - v(outn1023)
let cm0 = 0.5 * (v(outp0) + v(outn0))
let cm512 = 0.5 * (v(outp512) + v(outn512))
let cm1023 = 0.5 * (v(outp1023) + v(outn1023))
let at_time = slot0 + 200e-9 * 512 - 10e-9
let high_v = 0
meas tran high_v find v(high) at=$&at_time
foreach code 0 512 1023
  let bias_ok_v = 0
  let value = 100
  let common = 100
  meas tran bias_ok_v find v(bias_ok$code) at=$&at_time
  meas tran value find vd$code at=$&at_time
  meas tran common find cm$code at=$&at_time
  let ideal = ($code - 511.5) / 512
  echo "hold: code $code reads $&value V at $&common V before the refresh"
  if bias_ok_v < 0.5 * high_v
    echo "hold: bias_ok of code $code is low"
    let alive = 0
  end
  if abs(value - ideal) > 0.04
    echo "hold: code $code reads $&value V, ideal $&ideal V"
    let alive = 0
  end
  if abs(common - 1.65) > 0.05
    echo "hold: common mode $&common V at code $code"
    let alive = 0
  end
end

* Hand the waveforms to the step measurement only when every circuit is alive
echo "alive = $&alive"
if alive > 0
  wrdata hold.dat v(outp0) v(outn0) v(outp512) v(outn512) v(outp1023) v(outn1023) v(refresh) v(pin_hold)
end
.endc

.end
