OLODAC output hold switch testbench
.include $ROOT/cells/out_switch.spice

* Resolve the held pins to well under 0.01 LSB
.option gmin=1e-18 abstol=1e-14 chgtol=1e-16

.param t_open=1u
.param t_close=1.5u
.param t_step=2u
.param lsb=1.953m
.csparam t_open={t_open}
.csparam t_close={t_close}
.csparam lsb={lsb}
.csparam avdd_v={vdd}
.csparam dvdd_v={dvdd}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* pin_hold from a logic output
vhold hold_src 0 pwl(0 0 {t_open} 0 {t_open+1n} {dvdd} {t_close} {dvdd} {t_close+1n} 0)
rhold hold_src pin_hold 1k

* Hold the pins at 1.15 and 2.15 V, then step them full scale
* The step has the 20 ns time constant of the closed-loop buffer, so the
* settling read from it is what the gate adds.
vota_ap ota_src_ap 0 exp(1.15 2.15 {t_step} 20n 1 20n)
vota_an ota_src_an 0 exp(2.15 1.15 {t_step} 20n 1 20n)
rota_ap ota_src_ap ota_ap 50
rota_an ota_src_an ota_an 50
xa pin_hold ota_ap ota_an pin_ap pin_an avdd dvdd 0 out_switch
xclap pin_ap 0 cap_cmim w=36.5u l=36.5u
xclan pin_an 0 cap_cmim w=36.5u l=36.5u

* Hold the reverse polarity
vota_bp ota_src_bp 0 dc 2.15
vota_bn ota_src_bn 0 dc 1.15
rota_bp ota_src_bp ota_bp 50
rota_bn ota_src_bn ota_bn 50
xb pin_hold ota_bp ota_bn pin_bp pin_bn avdd dvdd 0 out_switch
xclbp pin_bp 0 cap_cmim w=36.5u l=36.5u
xclbn pin_bn 0 cap_cmim w=36.5u l=36.5u

* Hold both pins at the common mode
vota_cp ota_src_cp 0 dc 1.65
vota_cn ota_src_cn 0 dc 1.65
rota_cp ota_src_cp ota_cp 50
rota_cn ota_src_cn ota_cn 50
xc pin_hold ota_cp ota_cn pin_cp pin_cn avdd dvdd 0 out_switch
xclcp pin_cp 0 cap_cmim w=36.5u l=36.5u
xclcn pin_cn 0 cap_cmim w=36.5u l=36.5u

* Read the on resistance with 1 mV across each closed gate
vron_op ota_rp 0 dc 1.1505
vron_on ota_rn 0 dc 1.1505
vron_pp pin_rp 0 dc 1.1495
vron_pn pin_rn 0 dc 1.1495
xr 0 ota_rp ota_rn pin_rp pin_rn avdd dvdd 0 out_switch

* Ramp AVDD with DVDD up and pin_hold low
* This copy has its own supplies, so the power read below is of the four others.
vramp avdd_ramp 0 pwl(0 0 1u {vdd})
vdvdd_up dvdd_up 0 {dvdd}
vota_up ota_up 0 dc 1.65
xu 0 ota_up ota_up pin_up pin_un avdd_ramp dvdd_up 0 out_switch
xclup pin_up 0 cap_cmim w=36.5u l=36.5u
xclun pin_un 0 cap_cmim w=36.5u l=36.5u

* Start every shifter closed
.nodeset v(xa.latch)=0 v(xa.latch_b)={vdd} v(xb.latch)=0 v(xb.latch_b)={vdd}
.nodeset v(xc.latch)=0 v(xc.latch_b)={vdd} v(xr.latch)=0 v(xr.latch_b)={vdd}

.control
set num_threads=1

* Sweep the closed gates over the pin range
echo "out_switch: on resistance"
let ron_ohm = 0
foreach level 1.15 1.65 2.15
  let high = $level + 0.5m
  let low = $level - 0.5m
  alter vron_op dc = $&high
  alter vron_on dc = $&high
  alter vron_pp dc = $&low
  alter vron_pn dc = $&low
  op
  let ohm_p = 1m / i(vron_pp)
  let ohm_n = 1m / i(vron_pn)
  echo "out_switch: pins at $level V, $&ohm_p Ohm on the P side, $&ohm_n Ohm on the N side"
  if ohm_p gt ron_ohm
    let ron_ohm = ohm_p
  end
  if ohm_n gt ron_ohm
    let ron_ohm = ohm_n
  end
  destroy $curplot
end

* Open, hold, close and step
echo "out_switch: transient"
tran 0.1n 2.4u 0 1n
let t_before = t_open - 20n
let t_held = t_open + 100n
let t_end = t_open + 400n
let t_quiet = t_open - 220n
let half_lsb = lsb / 2

* Read each pin before opening, once settled and 300 ns later
let pin_step_lsb = 0
let cm_step_mv = 0
let droop_lsb = 0
foreach case a b c
  meas tran p0 find v(pin_{$case}p) at=$&t_before
  meas tran n0 find v(pin_{$case}n) at=$&t_before
  meas tran p1 find v(pin_{$case}p) at=$&t_held
  meas tran n1 find v(pin_{$case}n) at=$&t_held
  meas tran p2 find v(pin_{$case}p) at=$&t_end
  meas tran n2 find v(pin_{$case}n) at=$&t_end
  let step_p = p1 - p0
  let step_n = n1 - n0
  let step_lsb = abs(step_p - step_n) / lsb
  let cm_mv = 1e3 * abs(step_p + step_n) / 2
  let case_droop = abs((p2 - n2) - (p1 - n1)) / lsb
  let step_p_mv = 1e3 * step_p
  let step_n_mv = 1e3 * step_n
  echo "out_switch: case $case pins at $&p0 and $&n0 V, steps $&step_p_mv and $&step_n_mv mV, droop $&case_droop LSB"
  if step_lsb gt pin_step_lsb
    let pin_step_lsb = step_lsb
  end
  if cm_mv gt cm_step_mv
    let cm_step_mv = cm_mv
  end
  if case_droop gt droop_lsb
    let droop_lsb = case_droop
  end
end

* Take the static drive current closed and open
* Four copies share vavdd and vdvdd.
meas tran iavdd_closed avg i(vavdd) from=$&t_quiet to=$&t_before
meas tran idvdd_closed avg i(vdvdd) from=$&t_quiet to=$&t_before
meas tran iavdd_open avg i(vavdd) from=$&t_held to=$&t_end
meas tran idvdd_open avg i(vdvdd) from=$&t_held to=$&t_end
let uw_closed = -1e6 * (avdd_v * iavdd_closed + dvdd_v * idvdd_closed) / 4
let uw_open = -1e6 * (avdd_v * iavdd_open + dvdd_v * idvdd_open) / 4
echo "out_switch: drivers $&uw_closed uW closed, $&uw_open uW open"
let power_uw = uw_closed
if uw_open gt power_uw
  let power_uw = uw_open
end

* Time the gate edges of the opening
let gate_high = 0.9 * avdd_v
let gate_low = 0.1 * avdd_v
meas tran close_start when v(xa.close)=$&gate_high fall=1
meas tran close_end when v(xa.close)=$&gate_low fall=1
meas tran open_start when v(xa.close_b)=$&gate_low rise=1
meas tran open_end when v(xa.close_b)=$&gate_high rise=1
let close_ns = 1e9 * (close_end - close_start)
let open_ns = 1e9 * (open_end - open_start)
echo "out_switch: NMOS gates fall in $&close_ns ns, PMOS gates rise in $&open_ns ns"

* Check the gates after the AVDD ramp
meas tran up_close find v(xu.close) at=1.2u
meas tran up_open find v(xu.close_b) at=1.2u
let powerup_closed = 0
if up_close gt gate_high and up_open lt gate_low
  let powerup_closed = 1
end

* Time the full-scale step at the pins against the source
let final = 1
let error_pin = abs(v(pin_ap) - v(pin_an) - final)
let error_src = abs(v(ota_src_ap) - v(ota_src_an) - final)
meas tran t_pin when error_pin=$&half_lsb fall=last
meas tran t_src when error_src=$&half_lsb fall=last
let settle_extra_ns = 1e9 * (t_pin - t_src)

echo "ron_ohm = $&ron_ohm"
echo "pin_step_lsb = $&pin_step_lsb"
echo "cm_step_mv = $&cm_step_mv"
echo "droop_lsb = $&droop_lsb"
echo "power_uw = $&power_uw"
echo "settle_extra_ns = $&settle_extra_ns"
echo "powerup_closed = $&powerup_closed"
.endc

.end
