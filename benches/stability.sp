* OLODAC stability testbench
.include $ROOT/benches/static_code.inc

* supplies through their source impedance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd_l 0.5
Lavdd avdd_l avdd 1n
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd_l 1
Ldvdd dvdd_l dvdd 1n
Vvref vref_src 0 1.0
Rvref vref_src vref_l 2
Lvref vref_l vref 2n

* reset line, level set per configuration
Vfb fb_src 0 dc 0
xrfb fb_src fb_reset 0 rppd w=0.5u l=1.75u

* code pattern, rewritten per configuration
Xcode drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ 0 static_code code=512 apply=1u

* circuit as in the olodac cell, opened at the OTA gates and at cmc
Xcore drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_p7 drive_p8 drive_p9 drive_p10
+ drive_p11 drive_p12 drive_p13 drive_p14 drive_p15 drive_p16 drive_p17 drive_p18 drive_p19 drive_p20
+ drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_n6 drive_n7 drive_n8 drive_n9 drive_n10
+ drive_n11 drive_n12 drive_n13 drive_n14 drive_n15 drive_n16 drive_n17 drive_n18 drive_n19 drive_n20
+ sum_p sum_n outn outp vref dvdd 0 dac_core
Xota gate_p gate_n outp outn cmc_ota ib_ota avdd 0 ota
Xcmfb outp outn vcm cmc_cmfb ib_cmfb avdd 0 cmfb
Xbias ib_ota ib_cmfb vcm bias_ok vref avdd 0 bias
Xswitch fb_reset ready bias_ok sum_p sum_n outp outn vcm avdd dvdd 0 fb_switch

* differential loop break, summing node side is the driver
Vbreak_p gate_p sum_p dc 0 ac 0
Vbreak_n gate_n sum_n dc 0 ac 0 180
Iinject_p 0 sum_p dc 0 ac 0
Iinject_n 0 sum_n dc 0 ac 0 180

* common-mode loop break, CMFB side is the driver
Vbreak_cm cmc_ota cmc_cmfb dc 0 ac 0
Iinject_cm 0 cmc_cmfb dc 0 ac 0

* held output
* The summing nodes have no DC path while the switches are open. Each source sets
* one output against the opposite summing node and its 1 GH inductor is open at AC.
Vhold_p outn hold_p dc 0
Lhold_p hold_p sum_p 1G
Vhold_n outp hold_n dc 0
Lhold_n hold_n sum_n 1G

* loads
XCLP outp 0 cap_cmim w=36.5u l=36.5u
XCLN outn 0 cap_cmim w=36.5u l=36.5u
XCR ready 0 cap_cmim w=5u l=5u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(sum_p) v(sum_n) v(gate_p) v(gate_n) v(cmc_ota) v(cmc_cmfb) v(bias_ok)
+ i(vavdd) i(vbreak_p) i(vbreak_n) i(vbreak_cm)

let vdd_level = @vavdd[dc]
let dvdd_level = @vdvdd[dc]
let vref_level = @vvref[dc]

* configurations: hold at 512, reset, hold at 0 and 1023
let config_code = vector(4)
let config_code[0] = 512
let config_code[1] = 512
let config_code[2] = 0
let config_code[3] = 1023
let config_reset = vector(4)
let config_reset[0] = 0
let config_reset[1] = 1
let config_reset[2] = 0
let config_reset[3] = 0

let alive = 1
let dm_worst = 1e9
let cm_worst = 1e9
let dm_count = 0
let dm_margin_hold = 0
let dm_margin_reset = 0
let dm_margin_code0 = 0
let dm_margin_code1023 = 0
let cm_margin_hold = 0
let cm_margin_reset = 0
let cm_margin_code0 = 0
let cm_margin_code1023 = 0
let cm_count = 0
let config_index = 0

foreach config hold reset code0 code1023
  let code = config_code[config_index]
  let reset_on = config_reset[config_index]
  echo "stability: configuration $config, code $&code, reset $&reset_on"

  * set the reset line and the array pattern
  * In reset both arrays hold the reset pattern, which is that of code 512.
  let reset_level = reset_on*dvdd_level
  alter vfb dc = $&reset_level
  let code_n = 1023 - code
  if reset_on gt 0
    let code_n = 512
  end
  let bit = 0
  while bit lt 15
    let level_p = dvdd_level*(floor(code/64) gt bit)
    let level_n = dvdd_level*(floor(code_n/64) gt bit)
    alter @v.xcode.v_p$&bit[pwl] = [ 0 $&level_p 1 $&level_p ]
    alter @v.xcode.v_n$&bit[pwl] = [ 0 $&level_n 1 $&level_n ]
    let bit = bit + 1
  end
  while bit lt 21
    let weight = 2^(20 - bit)
    let level_p = dvdd_level*(floor(code/weight) - 2*floor(code/(2*weight)))
    let level_n = dvdd_level*(floor(code_n/weight) - 2*floor(code_n/(2*weight)))
    alter @v.xcode.v_p$&bit[pwl] = [ 0 $&level_p 1 $&level_p ]
    alter @v.xcode.v_n$&bit[pwl] = [ 0 $&level_n 1 $&level_n ]
    let bit = bit + 1
  end

  * set the held output, zero in reset
  let ideal = vref_level*(code - 511.5)/512
  if reset_on gt 0
    let ideal = 0
  end
  let hold_n = ideal/2
  let hold_p = -ideal/2
  alter vhold_p dc = $&hold_p
  alter vhold_n dc = $&hold_n

  * check the operating point
  op
  let supply_ma = -1000*i(vavdd)
  let out_cm = (v(outp) + v(outn))/2
  let out_diff = v(outp) - v(outn)
  let sum_cm = (v(sum_p) + v(sum_n))/2
  echo "stability: $config supply $&supply_ma mA, output cm $&out_cm V, differential $&out_diff V, summing cm $&sum_cm V, bias_ok $&v(bias_ok) V"
  if supply_ma lt 0.45 or supply_ma gt 1.5
    echo "reason = AVDD current $&supply_ma mA outside 0.45 to 1.5 mA in $config"
    let alive = 0
  end
  if v(bias_ok) lt 0.5*vdd_level
    echo "reason = bias_ok low in $config"
    let alive = 0
  end
  if abs(out_cm - 1.65) gt 0.05
    echo "reason = output common mode $&out_cm V in $config"
    let alive = 0
  end
  if abs(out_diff - ideal) gt 0.04
    echo "reason = differential output $&out_diff V against $&ideal V in $config"
    let alive = 0
  end

  * measure both loops
  * Voltage and current injection are combined after Middlebrook, because the CMFB
  * output diode is not a much lower impedance than the sink gates near the crossing.
  let loop_index = 0
  while loop_index lt 2
    let weight_dm = (loop_index eq 0)
    let weight_cm = (loop_index eq 1)
    let amp_dm = 0.5*weight_dm

    alter @vbreak_p[acmag] = $&amp_dm
    alter @vbreak_n[acmag] = $&amp_dm
    alter @vbreak_cm[acmag] = $&weight_cm
    alter @iinject_p[acmag] = 0
    alter @iinject_n[acmag] = 0
    alter @iinject_cm[acmag] = 0
    ac dec 40 10k 10g
    let t_voltage = -(weight_dm*(v(sum_p) - v(sum_n)) + weight_cm*v(cmc_cmfb))/(weight_dm*(v(gate_p) - v(gate_n)) + weight_cm*v(cmc_ota))
    set voltage_plot = $curplot

    alter @vbreak_p[acmag] = 0
    alter @vbreak_n[acmag] = 0
    alter @vbreak_cm[acmag] = 0
    alter @iinject_p[acmag] = $&amp_dm
    alter @iinject_n[acmag] = $&amp_dm
    alter @iinject_cm[acmag] = $&weight_cm
    ac dec 40 10k 10g
    let i_load = -weight_dm*(i(vbreak_p) - i(vbreak_n)) - weight_cm*i(vbreak_cm)
    let t_current = (1 - i_load)/i_load
    let t_voltage = {$voltage_plot}.t_voltage
    let t_loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)

    * find every unity crossing of |T|
    let t_mag = mag(t_loop)
    let t_phase = cph(t_loop)*180/pi
    let points = length(t_mag)
    let margin = 1e9
    let crossings = 0
    let index = 1
    while index lt points
      let mag_a = t_mag[index - 1]
      let mag_b = t_mag[index]
      if (mag_a ge 1 and mag_b lt 1) or (mag_a lt 1 and mag_b ge 1)
        let share = ln(mag_a)/(ln(mag_a) - ln(mag_b))
        let phase = t_phase[index - 1] + share*(t_phase[index] - t_phase[index - 1])
        let freq_cross = frequency[index - 1]*(frequency[index]/frequency[index - 1])^share
        let candidate = 180 + phase
        echo "stability: $config loop $&loop_index crosses unity at $&freq_cross Hz, margin $&candidate deg"
        if candidate lt margin
          let margin = candidate
        end
        let crossings = crossings + 1
      end
      let index = index + 1
    end
    if crossings eq 0
      echo "reason = no unity crossing of the loop gain in $config loop $&loop_index"
      let alive = 0
    end

    if loop_index eq 0
      if crossings gt 0
        let dm_margin_{$config} = margin
        let dm_count = dm_count + 1
        if margin lt dm_worst
          let dm_worst = margin
        end
      end
    else
      if crossings gt 0
        let cm_margin_{$config} = margin
        let cm_count = cm_count + 1
        if margin lt cm_worst
          let cm_worst = margin
        end
      end
    end
    destroy $voltage_plot
    destroy $curplot
    let loop_index = loop_index + 1
  end

  let config_index = config_index + 1
end

* report
if alive eq 1 and dm_count eq 4 and cm_count eq 4
  echo "alive = 1"
  foreach config hold reset code0 code1023
    echo "dm_pm_{$config}_deg = $&dm_margin_{$config}"
    echo "cm_pm_{$config}_deg = $&cm_margin_{$config}"
  end
  echo "dm_pm_deg = $&dm_worst"
  echo "cm_pm_deg = $&cm_worst"
else
  echo "alive = 0"
end
.endc

.end
