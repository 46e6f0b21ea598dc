OLODAC ripple rejection testbench
.include $ROOT/cells/olodac.spice
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/held.inc

* Set the refresh and ripple timing
* The code follows the reset at the next slot start, as from the logic. The
* ripple starts once the code has settled, and the run ends after six whole
* periods, of which the post script reads the last five.
.param t_open=8.3u
.param t_apply={t_open+25n}
.param t_ripple=9.5u
.param t_stop={t_ripple+6u}

* Hold codes 0, 512 and 1023 with 100 mV peak-to-peak of 1 MHz on AVDD
xzero outp_zero outn_zero bias_ok_zero avdd_zero held code=0 ripple=50m ripple_start={t_ripple}
xmid outp_mid outn_mid bias_ok_mid avdd_mid held code=512 ripple=50m ripple_start={t_ripple}
xfull outp_full outn_full bias_ok_full avdd_full held code=1023 ripple=50m ripple_start={t_ripple}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp_zero) v(outn_zero) v(bias_ok_zero) v(avdd_zero) i(v.xzero.vavdd)
save v(outp_mid) v(outn_mid) v(bias_ok_mid) v(avdd_mid) i(v.xmid.vavdd)
save v(outp_full) v(outn_full) v(bias_ok_full) v(avdd_full) i(v.xfull.vavdd)
tran 5n 15.5u 0 20n

* Copy the timing of the netlist
let t_ripple = 9.5e-6
let t_check = t_ripple - 0.1e-6
let t_stop = t_ripple + 6e-6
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
  let common_reset = 100
  meas tran common_reset find cm at=8.25u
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
  echo "code $&code: $&held V held, common mode $&common V, $&common_reset V in reset"
  let common_{$name} = common
  let common_end_{$name} = common_end
  let k = k + 1
end

* Print the common mode of every held circuit, alive or not
foreach name zero mid full
  let common = common_{$name}
  let common_end = common_end_{$name}
  echo "cm_v = $&common"
  echo "cm_v = $&common_end"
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
