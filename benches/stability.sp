OLODAC stability testbench

* 1 TOhm from every node to ground lets the operating point converge. Without it
* the far nodes float at DC and the latches of the bias flags left the tt
* operating point unsolved after gmin and source stepping.
.option rshunt=1e12

* supplies through their source impedance
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 dc {dvdd}
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
vvref vref_src 0 dc 1.0
rvref vref_src vref_l 2
lvref vref_l vref 2n

* reset line and drive lines, each set for a configuration by alter
.include $ROOT/benches/static_drives.inc

* output gates, opened by alter for the configurations with the pins held
vpin_hold pin_hold_src 0 dc 0
rpin_hold pin_hold_src pin_hold 1k

* whole circuit, wired as the olodac cell but opened at the OTA inputs and at cmc
xcore
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ sum_p sum_n ota_n ota_p vref dvdd 0 dac_core
xota gate_p gate_n ota_p ota_n cmc_ota ib_ota avdd 0 ota
xcmfb ota_p ota_n vref cmc ib_cmfb avdd 0 cmfb
xbias ib_ota ib_cmfb vcm bias_ok vref avdd 0 bias
xswitch fb_reset ready bias_ok sum_p sum_n ota_p ota_n vcm avdd dvdd 0 fb_switch
xout pin_hold ota_p ota_n outp outn avdd dvdd 0 out_switch

* Start the flags and the reset shifter where they settle
.nodeset v(xbias.detect_b)=0 v(xbias.supply_b)=0 v(bias_ok)={vdd} v(xswitch.latch)=0 v(xswitch.latch_b)={vdd}
+ v(xout.latch)=0 v(xout.latch_b)={vdd}

* differential loop break
* Both sides of each break have finite impedance (the summing node and the OTA
* gate, the CMFB output diode and the sink gates), so every loop is measured
* twice, with a series voltage and with a shunt current, and the two runs are
* combined after Tian in olodac/loop.py.
vbreak_p gate_p sum_p dc 0 ac 0
vbreak_n gate_n sum_n dc 0 ac 0 180
iinject_p 0 sum_p dc 0 ac 0
iinject_n 0 sum_n dc 0 ac 0 180

* common-mode loop break
vbreak_cm cmc_ota cmc dc 0 ac 0
iinject_cm 0 cmc dc 0 ac 0

* DC path of the held summing nodes
* Each source sets one output against the summing node that its T-switch returns
* to, so the operating point is that of a settled hold. At the lowest frequency
* swept (100 Hz) 1 GH is 630 GOhm against about 240 MOhm of the 6.6 pF summing
* node. At the loop crossings (9 to 62 MHz) it is above 5e16 Ohm against at most
* 2.7 kOhm, so the inductors add nothing to the loops.
vhold_p ota_n hold_p dc 0
lhold_p hold_p sum_p 1G
vhold_n ota_p hold_n dc 0
lhold_n hold_n sum_n 1G

* loads
xcready ready 0 cap_cmim w=5u l=5u
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* Fail rather than take the transient operating point
* The summing nodes close their DC loop through 1 GH, which stays open during
* ngspice's pseudo-transient fallback of a few us, so its answer is wrong.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
let dvdd_level = @vdvdd[dc]
let vref_level = @vvref[dc]

* List the configurations
* The open cases are the same four with the output gates open, as through a held
* refresh, so the OTA drives its own node and Cf without the 2 pF pin loads.
compose case_code values 512 0 1023 512 512 0 1023 512
compose case_reset values 0 0 0 1 0 0 0 1
compose case_open values 0 0 0 0 1 1 1 1
let alive = 1
let case_alive = 1
let index = 0

foreach case hold512 hold0 hold1023 reset open512 open0 open1023 open_reset
  let code = case_code[index]
  let reset_on = case_reset[index]
  let gates_open = case_open[index]
  let index = index + 1

  * Set the output gates
  let level = gates_open * dvdd_level
  alter vpin_hold dc = $&level

  * Set the reset line and the arrays
  * While fb_reset is high both arrays carry the reset pattern, that of code 512.
  let level = reset_on * dvdd_level
  alter vreset dc = $&level
  let code_p = code
  let code_n = 1023 - code
  if reset_on gt 0
    let code_p = 512
    let code_n = 512
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = dvdd_level * (floor(code_p / 64) gt $bit)
    alter vdrive_p$bit dc = $&level
    let level = dvdd_level * (floor(code_n / 64) gt $bit)
    alter vdrive_n$bit dc = $&level
  end
  foreach bit 15 16 17 18 19 20
    let weight = 2^(20 - $bit)
    let level = dvdd_level * (floor(code_p / weight) - 2 * floor(code_p / (2 * weight)))
    alter vdrive_p$bit dc = $&level
    let level = dvdd_level * (floor(code_n / weight) - 2 * floor(code_n / (2 * weight)))
    alter vdrive_n$bit dc = $&level
  end

  * Set the held output
  let ideal = vref_level * (code - 511.5) / 512
  if reset_on gt 0
    let ideal = 0
  end
  let offset_p = -ideal / 2
  let offset_n = ideal / 2
  alter vhold_p dc = $&offset_p
  alter vhold_n dc = $&offset_n

  * Check that the circuit is alive
  op
  let i_avdd = -i(vavdd)
  let avdd_v = v(avdd)
  let bias_ok_v = v(bias_ok)
  let common = 0.5 * (v(ota_p) + v(ota_n))
  let held = v(ota_p) - v(ota_n)
  let summing = 0.5 * (v(sum_p) + v(sum_n))
  let summing_offset = v(sum_p) - v(sum_n)
  let i_ma = 1e3 * i_avdd
  echo "stability: $case code $&code, AVDD $&i_ma mA, bias_ok $&bias_ok_v V, output $&held V at $&common V, summing nodes at $&summing V"
  let case_alive = 1
  if i_avdd lt 0.45e-3 or i_avdd gt 1.5e-3
    echo "stability: $case AVDD current $&i_avdd A is out of range"
    let case_alive = 0
  end
  if bias_ok_v lt 0.5 * avdd_v
    echo "stability: $case bias_ok is low"
    let case_alive = 0
  end
  if abs(common - 1.65) gt 0.05
    echo "stability: $case common mode $&common V"
    let case_alive = 0
  end
  if abs(held - ideal) gt 0.04
    echo "stability: $case output $&held V, ideal $&ideal V"
    let case_alive = 0
  end
  if abs(summing - 1.65) gt 0.05 or abs(summing_offset) gt 0.01
    echo "stability: $case summing nodes at $&summing V, $&summing_offset V apart"
    let case_alive = 0
  end
  destroy $curplot
  if case_alive lt 1
    let alive = 0
  end

  * Inject the differential voltage, then the differential current
  * The port is v(gate_p) - v(gate_n) with half the difference of the break
  * currents, so that their product is the power through the break. A dead
  * configuration writes no file, and olodac.loop then prints no figure.
  if case_alive gt 0
    alter @vbreak_p[acmag] = 0.5
    alter @vbreak_n[acmag] = 0.5
    ac dec 40 100 10g
    let voltage_run_v = v(gate_p) - v(gate_n)
    let voltage_run_i = 0.5 * (i(vbreak_n) - i(vbreak_p))
    set voltage_plot = $curplot
    alter @vbreak_p[acmag] = 0
    alter @vbreak_n[acmag] = 0
    alter @iinject_p[acmag] = 1
    alter @iinject_n[acmag] = 1
    ac dec 40 100 10g
    let current_run_v = v(gate_p) - v(gate_n)
    let current_run_i = 0.5 * (i(vbreak_n) - i(vbreak_p))
    let voltage_run_v = {$voltage_plot}.voltage_run_v
    let voltage_run_i = {$voltage_plot}.voltage_run_i
    wrdata dm_{$case}.dat voltage_run_v voltage_run_i current_run_v current_run_i
    alter @iinject_p[acmag] = 0
    alter @iinject_n[acmag] = 0
    destroy $curplot
    destroy $voltage_plot
  end

  * Inject the common-mode voltage, then the common-mode current
  if case_alive gt 0
    alter @vbreak_cm[acmag] = 1
    ac dec 40 100 10g
    let voltage_run_v = v(cmc_ota)
    let voltage_run_i = -i(vbreak_cm)
    set voltage_plot = $curplot
    alter @vbreak_cm[acmag] = 0
    alter @iinject_cm[acmag] = 1
    ac dec 40 100 10g
    let current_run_v = v(cmc_ota)
    let current_run_i = -i(vbreak_cm)
    let voltage_run_v = {$voltage_plot}.voltage_run_v
    let voltage_run_i = {$voltage_plot}.voltage_run_i
    wrdata cm_{$case}.dat voltage_run_v voltage_run_i current_run_v current_run_i
    alter @iinject_cm[acmag] = 0
    destroy $curplot
    destroy $voltage_plot
  end
end

echo "alive = $&alive"
.endc

.end
