OLODAC droop testbench
.include $ROOT/cells/olodac.spice
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/held.inc

* Keep false leakage far below that of the open switch (about 0.4 pA at 125 C)
* The kit's MOS and resistor models run through OSDI and ignore gmin, and the
* fixed 1e-15 S that PSP puts from drain to source sees almost no voltage in the
* open switch. gmin is lowered for any built-in device. rshunt gives the
* bridges' far nodes a DC path for the operating point. At 1e15 ohm it draws
* 1.7 fA from each summing node, 3e-5 LSB per side over 102.4 us.
.option gmin=1e-18 rshunt=1e15 abstol=1e-14 chgtol=1e-16

* Open the reset once the common mode has settled
* The code follows at the next slot start, as from the logic.
.param t_open=8.3u
.param t_apply={t_open+25n}

* Hold an ideal replica the same way
* It has ideal capacitors, a single-pole amplifier per side (gain 1e4) referred
* to vcm, and switches that see almost no voltage when open. Its outputs can
* drift only through rshunt and the integration, which bounds what the bench
* adds to the droop.
.subckt ideal_held outp outn code=0
vreset reset 0 pwl(0 1 {t_open} 1 {t_open+1n} 0)
vcm vcm 0 1.65
vbot_p bot_p 0 pwl(0 {512/1023} {t_apply} {512/1023} {t_apply+1n} {code/1023})
vbot_n bot_n 0 pwl(0 {512/1023} {t_apply} {512/1023} {t_apply+1n} {(1023-code)/1023})
carray_p sum_p bot_p 3.146p
carray_n sum_n bot_n 3.146p
cf_p sum_p outn 3.149p
cf_n sum_n outp 3.149p
gamp_p outn 0 sum_p vcm 10m
gamp_n outp 0 sum_n vcm 10m
rout_p outn vcm 1meg
rout_n outp vcm 1meg
cout_p outn 0 2p
cout_n outp 0 2p
sclose_p1 sum_p mid_p reset 0 closed
sclose_p2 mid_p outn reset 0 closed
shold_p mid_p vcm reset 0 opened
sclose_n1 sum_n mid_n reset 0 closed
sclose_n2 mid_n outp reset 0 closed
shold_n mid_n vcm reset 0 opened
.model closed sw vt=0.5 vh=0 ron=1k roff=1e15
.model opened sw vt=0.5 vh=0 ron=1e15 roff=1k
.ends ideal_held

* Hold codes 0 and 1023
xzero outp_zero outn_zero bias_ok_zero avdd_zero held code=0
xfull outp_full outn_full bias_ok_full avdd_full held code=1023
xideal_zero outp_ideal_zero outn_ideal_zero ideal_held code=0
xideal_full outp_ideal_full outn_ideal_full ideal_held code=1023

.control
set num_threads=1
save v(outp_zero) v(outn_zero) v(bias_ok_zero) v(avdd_zero) i(v.xzero.vavdd)
save v(outp_full) v(outn_full) v(bias_ok_full) v(avdd_full) i(v.xfull.vavdd)
save v(outp_ideal_zero) v(outn_ideal_zero) v(outp_ideal_full) v(outn_ideal_full)
tran 10n 112u 0 200n

* Copy the timing of the netlist
let t_open = 8.3e-6
let t_apply = t_open + 25e-9
let t_from = t_apply + 1e-6
let t_to = t_from + 102.4e-6
let lsb = 2 / 1024
let alive = 1
compose codes values 0 1023
let droops = vector(2) * 0 + 1000
let controls = vector(2) * 0 + 1000

* Read each held code
let k = 0
foreach name zero full
  unlet vd cm current
  let code = codes[k]
  let ideal = (code - 511.5) / 512
  let vd = v(outp_{$name}) - v(outn_{$name})
  let cm = 0.5 * (v(outp_{$name}) + v(outn_{$name}))
  let current = i(v.x{$name}.vavdd)

  * Check that the circuit is alive
  let i_avdd = 0
  let bias_ok_v = 0
  let avdd_v = 0
  meas tran i_avdd avg current from=$&t_from to=$&t_to
  meas tran bias_ok_v find v(bias_ok_{$name}) at=$&t_from
  meas tran avdd_v find v(avdd_{$name}) at=$&t_from
  let i_avdd = -i_avdd
  if i_avdd < 0.45e-3
    echo "droop: AVDD current $&i_avdd A is too low at code $&code"
    let alive = 0
  end
  if i_avdd > 1.5e-3
    echo "droop: AVDD current $&i_avdd A is too high at code $&code"
    let alive = 0
  end
  if bias_ok_v < 0.5 * avdd_v
    echo "droop: bias_ok is low at code $&code"
    let alive = 0
  end

  * Check the held code and the common mode
  let held = 100
  let common_start = 100
  let common_stop = 100
  meas tran held find vd at=$&t_from
  meas tran common_start find cm at=$&t_from
  meas tran common_stop find cm at=$&t_to
  if abs(held - ideal) > 0.04
    echo "droop: code $&code reads $&held V, ideal $&ideal V"
    let alive = 0
  end
  if abs(common_start - 1.65) > 0.05
    echo "droop: common mode $&common_start V at code $&code"
    let alive = 0
  end
  if abs(common_stop - 1.65) > 0.05
    echo "droop: common mode $&common_stop V at code $&code after the hold"
    let alive = 0
  end

  * Read the change of the output and of each replica output
  * meas rounds to seven digits, about 1 uV at 1 V. Each trace less its rounded
  * start value is read instead.
  unlet trace_output trace_p trace_n
  let trace_output = vd
  let trace_p = v(outp_ideal_{$name})
  let trace_n = v(outn_ideal_{$name})
  let control = 0
  let index = 0
  foreach trace output p n
    unlet trace shifted
    let trace = trace_{$trace}
    let start = 100
    meas tran start find trace at=$&t_from
    let shifted = trace - start
    let early = 100
    let late = 100
    meas tran early find shifted at=$&t_from
    meas tran late find shifted at=$&t_to
    if abs(early) > 1e-3
      echo "droop: no reading of $trace at code $&code"
      let alive = 0
    end
    if abs(late) > 0.1
      echo "droop: no reading of $trace at code $&code after the hold"
      let alive = 0
    end
    let change = (late - early) / lsb
    if index = 0
      let droops[k] = change
      echo "code $&code: $&held V held, droop $&change LSB"
    else
      if abs(change) > control
        let control = abs(change)
      end
    end
    let index = index + 1
  end
  let controls[k] = control
  echo "code $&code: replica drifts $&control LSB at most"
  let k = k + 1
end

* Print the figures
* droop_control_lsb is the worst single-ended change of the replica, which
* bounds what rshunt and the integration add to droop_lsb.
echo "alive = $&alive"
if alive > 0
  let droop_lsb = vecmax(abs(droops))
  let droop_control_lsb = vecmax(controls)
  echo "droop_lsb = $&droop_lsb"
  echo "droop_control_lsb = $&droop_control_lsb"
end
.endc

.end
