OLODAC noise testbench

* supplies through their source impedance
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd_l 0.5
lavdd avdd_l avdd 1n
vdvdd dvdd_src 0 dc {dvdd}
rdvdd dvdd_src dvdd_l 1
ldvdd dvdd_l dvdd 1n
* .noise stops with no convergence when its input source has no AC value
vvref vref_src 0 dc 1.0 ac 0
rvref vref_src vref_l 2
lvref vref_l vref 2n

* reset line and drive lines, each set for a configuration by alter
.include $ROOT/benches/static_drives.inc

* whole circuit, wired as the olodac cell
xcore
+ drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ sum_p sum_n ota_n ota_p vref dvdd 0 dac_core
xota sum_p sum_n ota_p ota_n cmc ib_ota avdd 0 ota
xcmfb ota_p ota_n vref cmc ib_cmfb avdd 0 cmfb
xbias ib_ota ib_cmfb vcm bias_ok vref avdd 0 bias
xswitch fb_reset ready bias_ok sum_p sum_n ota_p ota_n vcm avdd dvdd 0 fb_switch
xout 0 ota_p ota_n outp outn avdd dvdd 0 out_switch

* Start the flags and the reset shifter where they settle
.nodeset v(xbias.detect_b)=0 v(xbias.supply_b)=0 v(bias_ok)={vdd} v(xswitch.latch)=0 v(xswitch.latch_b)={vdd}
+ v(xout.latch)=0 v(xout.latch_b)={vdd}

* DC path of the held summing nodes
* Each source sets one output against the summing node that its T-switch returns
* to. At 10 kHz 1 GH is 63 TOhm against about 2.4 MOhm of the 6.6 pF summing
* node, so the inductors neither load the nodes nor add noise in the band.
vhold_p ota_n hold_p dc 0
lhold_p hold_p sum_p 1G
vhold_n ota_p hold_n dc 0
lhold_n hold_n sum_n 1G

* loads
xcready ready 0 cap_cmim w=5u l=5u
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

* summing node capacitance of a quiet copy of the core
* Every plate of the copy is at AC ground, as in the main core at the moment
* the switches open. The probe sits at the summing node voltage.
vprobe probe 0 dc 1.65 ac 1
vfeedback feedback 0 dc 0
vreplica_vref replica_vref 0 dc 1.0
vreplica_dvdd replica_dvdd 0 dc {dvdd}
xreplica
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ probe 0 feedback 0 replica_vref replica_dvdd 0 dac_core

* corner temperature as a voltage
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

.control
set num_threads=1

* Fail rather than take the transient operating point
* The summing nodes close their DC loop through 1 GH, which stays open during
* ngspice's pseudo-transient fallback of a few us, so its answer is wrong.
optran 1 1 1 0 10u 0
let dvdd_level = @vdvdd[dc]
let vref_level = @vvref[dc]
let boltzmann = 1.380649e-23

* Read the temperature
let kelvin = 0
op
let kelvin = v(temperature) + 273.15
destroy $curplot

* Measure the summing node and feedback capacitances
let c_core = 0
let c_feedback = 0
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_core = abs(imag(i(vprobe))) / omega
let c_feedback = abs(imag(i(vfeedback))) / omega
destroy $curplot

* Check the capacitances
let alive = 1
if c_core lt 1e-12 or c_feedback lt 1e-12
  echo "noise: capacitance of the core copy not measured"
  let alive = 0
  let c_feedback = 1
end

* Add the OTA input pair (about 0.16 pF of gate) and the open T-switch
let c_summing = c_core + 0.2e-12
let c_summing_pf = 1e12 * c_summing
let c_feedback_pf = 1e12 * c_feedback
echo "noise: summing node $&c_summing_pf pF, Cf $&c_feedback_pf pF, $&kelvin K"

* Refer the reset sample to the output
* Opening a switch leaves a charge of variance kT C_summing on its summing node,
* with the output end of Cf held by the OTA. The OTA returns each node to its
* virtual ground, so the charge appears as Q / Cf on the output it faces, and
* the two sides add in power.
let reset_v2 = 2 * boltzmann * kelvin * c_summing / c_feedback^2
let reset_uv = 1e6 * sqrt(reset_v2)

* List the configurations
compose case_code values 512 0 1023
let case_alive = 1
let index = 0
let worst_uv = 0
let band_uv = 0

foreach case hold512 hold0 hold1023
  let code = case_code[index]
  let index = index + 1

  * Set the arrays
  let code_p = code
  let code_n = 1023 - code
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
  let offset_p = -ideal / 2
  let offset_n = ideal / 2
  alter vhold_p dc = $&offset_p
  alter vhold_n dc = $&offset_n

  * Check that the circuit is alive
  op
  let i_avdd = -i(vavdd)
  let avdd_v = v(avdd)
  let bias_ok_v = v(bias_ok)
  let common = 0.5 * (v(outp) + v(outn))
  let held = v(outp) - v(outn)
  let summing = 0.5 * (v(sum_p) + v(sum_n))
  let summing_offset = v(sum_p) - v(sum_n)
  let i_ma = 1e3 * i_avdd
  echo "noise: $case code $&code, AVDD $&i_ma mA, bias_ok $&bias_ok_v V, output $&held V at $&common V, summing nodes at $&summing V"
  let case_alive = 1
  if i_avdd lt 0.45e-3 or i_avdd gt 1.5e-3
    echo "noise: $case AVDD current $&i_avdd A is out of range"
    let case_alive = 0
  end
  if bias_ok_v lt 0.5 * avdd_v
    echo "noise: $case bias_ok is low"
    let case_alive = 0
  end
  if abs(common - 1.65) gt 0.05
    echo "noise: $case common mode $&common V"
    let case_alive = 0
  end
  if abs(held - ideal) gt 0.04
    echo "noise: $case output $&held V, ideal $&ideal V"
    let case_alive = 0
  end
  if abs(summing - 1.65) gt 0.05 or abs(summing_offset) gt 0.01
    echo "noise: $case summing nodes at $&summing V, $&summing_offset V apart"
    let case_alive = 0
  end
  destroy $curplot
  if case_alive lt 1
    let alive = 0
  end

  * Integrate the output noise over the band
  if case_alive gt 0
    destroy all
    let band_uv = -1
    let spectrum_min = -1
    noise v(outp, outn) vvref dec 20 10k 10meg
    let band_uv = 1e6 * onoise_total
    * Reject a spectrum that is not positive everywhere, as a device with
    * negative thermal noise would leave it.
    setplot noise1
    let spectrum_min = vecmin(onoise_spectrum)
    setplot const
    destroy all
    if spectrum_min le 0 or band_uv le 0
      echo "noise: $case spectrum reaches $&spectrum_min V/sqrt(Hz), band $&band_uv uV"
      let alive = 0
    end
    let total_uv = sqrt(band_uv^2 + reset_uv^2)
    echo "noise: $case $&band_uv uV in the band, $&reset_uv uV from the reset, $&total_uv uV in all"
    if total_uv gt worst_uv
      let worst_uv = total_uv
    end
  end
end

echo "alive = $&alive"
if alive gt 0
  echo "total_uv = $&worst_uv"
end
.endc

.end
