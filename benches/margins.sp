OLODAC margins testbench

* supplies
* Ideal sources, because both figures are DC and no supply impedance bears on them.
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {dvdd}
vvref vref 0 dc 1.0

* buffer with its CMFB and bias, wired as in the olodac cell
xota inp inn outp outn cmc ib_ota avdd 0 ota
xcmfb outp outn vref cmc ib_cmfb avdd 0 cmfb
xbias ib_ota ib_cmfb vcm bias_ok vref avdd 0 bias

* reset switch alone, closed
xswitch fb_reset ready bias_ok_sw sum_p sum_n switch_p switch_n vcm_sw avdd dvdd 0 fb_switch

* Start the flags and the reset shifter where they settle
.nodeset v(xbias.detect_b)=0 v(xbias.supply_b)=0 v(bias_ok)={vdd} v(xswitch.latch)={vdd} v(xswitch.latch_b)=0

* output servo
* Each source sets one output against the OTA input that faces it, as the
* feedback does in the product, so the inputs sit at the output common mode and
* the outputs are held exactly at the target. At 1 Hz 1 GH is 6.3 GOhm, so the
* servo is open for the gain measurement.
vhold_p outn hold_p dc 0
lhold_p hold_p inp 1G
vhold_n outp hold_n dc 0
lhold_n hold_n inn 1G

* differential test input
* 1 F is 0.16 Ohm at 1 Hz, so the inputs follow the test sources, and it is open
* at DC, so the servo alone sets the operating point.
vtest_p test_p 0 dc 0 ac 0.5
ctest_p test_p inp 1
vtest_n test_n 0 dc 0 ac 0.5 180
ctest_n test_n inn 1

* loads, 2 pF per output as in the product
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

* switch levels
* Closing the switch needs fb_reset at dvdd and bias_ok at avdd. Both sides of
* each T-switch and its middle node sit at the 1.65 V reset level, and a 1 V AC
* source on each summing node reads the path's small-signal conductance.
vreset fb_reset 0 dc {dvdd}
vbias_ok bias_ok_sw 0 dc {vdd}
vcm_sw vcm_sw 0 dc 1.65
vsum_p sum_p 0 dc 1.65 ac 1
vsum_n sum_n 0 dc 1.65 ac 1
vswitch_p switch_p 0 dc 1.65
vswitch_n switch_n 0 dc 1.65

.control
set num_threads=1

* Fail rather than take the transient operating point
* The inputs close their DC loop through 1 GH, which stays open during
* ngspice's pseudo-transient fallback of a few us, so its answer is wrong.
optran 1 1 1 0 10u 0

let alive = 1
let gain_db = 1000
let switch_ohm = 0
let index = 0

foreach case plus minus
  let target = 1 - 2 * index
  let index = index + 1

  * Set the held output
  let offset_p = -target / 2
  let offset_n = target / 2
  alter vhold_p dc = $&offset_p
  alter vhold_n dc = $&offset_n

  * Check that the circuit is alive
  op
  let i_avdd = -i(vavdd)
  let avdd_v = v(avdd)
  let bias_ok_v = v(bias_ok)
  let common = 0.5 * (v(outp) + v(outn))
  let held = v(outp) - v(outn)
  let input_common = 0.5 * (v(inp) + v(inn))
  let close_v = v(xswitch.close)
  let i_ma = 1e3 * i_avdd
  echo "margins: $case AVDD $&i_ma mA, bias_ok $&bias_ok_v V, output $&held V at $&common V, inputs at $&input_common V"
  if bias_ok_v lt 0.5 * avdd_v
    echo "margins: $case bias_ok is low"
    let alive = 0
  end
  if abs(common - 1.65) gt 0.05
    echo "margins: $case common mode $&common V"
    let alive = 0
  end
  if abs(held - target) gt 0.01
    echo "margins: $case output $&held V, target $&target V"
    let alive = 0
  end
  if close_v lt 0.9 * avdd_v
    echo "margins: $case switch gate at $&close_v V"
    let alive = 0
  end
  destroy $curplot

  * Read the gain and the switch at 1 Hz
  ac lin 1 1 1
  let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
  let case_db = 20 * log10(gain)
  let ohm_p = 1 / real(-i(vsum_p))
  let ohm_n = 1 / real(-i(vsum_n))
  echo "margins: $case gain $&case_db dB, switch $&ohm_p Ohm on the P side, $&ohm_n Ohm on the N side"
  if case_db lt gain_db
    let gain_db = case_db
  end
  if ohm_p gt switch_ohm
    let switch_ohm = ohm_p
  end
  if ohm_n gt switch_ohm
    let switch_ohm = ohm_n
  end
  destroy $curplot
end

echo "alive = $&alive"
if alive gt 0
  echo "ota_gain_db = $&gain_db"
  echo "switch_ohm = $&switch_ohm"
end
.endc

.end
