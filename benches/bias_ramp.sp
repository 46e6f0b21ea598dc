OLODAC bias cell power-up testbench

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

xbias ib_ota ib_cmfb vcm bias_ok vref avdd 0 bias

* mirror diodes of the OTA and CMFB
vota ib_ota ota_diode 0
xn_ota ota_diode ota_diode 0 0 sg13_hv_nmos w=4u l=2u ng=2
vcmfb ib_cmfb cmfb_diode 0
xn_cmfb cmfb_diode cmfb_diode 0 0 sg13_hv_nmos w=4u l=2u ng=2

* vcm load, 2 pF
xc_vcm vcm 0 cap_cmim w=36.5u l=36.5u

* down shifter of the reset switch, then the logic input
xp_down ready_b bias_ok dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xn_down ready_b bias_ok 0 0 sg13_hv_nmos w=1u l=0.45u
xp_ready ready ready_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xn_ready ready ready_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc_ready ready 0 cap_cmim w=5u l=5u

.control
set num_threads=1
save v(bias_ok) v(ready) v(avdd) i(vavdd) i(vota) i(vcmfb)
tran 5n 1.5u 0 20n

* Find when bias_ok last rose and count its rises after the ramp
* A pulse during the ramp is read as ramp_peak_v below, not as a rise.
let alive = 1
let last = length(time) - 1
let bias_high = (v(bias_ok) gt 0.5 * v(avdd)) & (v(avdd) gt 1.0)
let now_high = bias_high[1,last]
let was_high = bias_high[0,last - 1]
let after_ramp = time[1,last] gt 100e-9
let ok_rises = mean(now_high * (1 - was_high) * after_ramp) * last
let t_bias_low = vecmax(time * (1 - bias_high))
if t_bias_low ge time[last]
  echo "bias_ramp: bias_ok is low at the end of the run"
  let alive = 0
end
if ok_rises gt 1
  echo "bias_ramp: bias_ok rose $&ok_rises times"
  let alive = 0
end

* Read the peaks during the AVDD ramp
let bias_ok_peak = 0
let ready_peak = 0
meas tran bias_ok_peak max v(bias_ok) from=0 to=100n
meas tran ready_peak max v(ready) from=0 to=100n

* Read the settled currents
* vcm is still settling at 1.5 us at ss_cold, so it is not read here.
let i_avdd = 0
let i_ota = 0
let i_cmfb = 0
meas tran i_avdd avg i(vavdd) from=1.3u to=1.5u
meas tran i_ota avg i(vota) from=1.3u to=1.5u
meas tran i_cmfb avg i(vcmfb) from=1.3u to=1.5u
let avdd_ua = -i_avdd * 1e6
let ota_ua = i_ota * 1e6
let cmfb_ua = i_cmfb * 1e6
echo "AVDD $&avdd_ua uA, ib_ota $&ota_ua uA, ib_cmfb $&cmfb_ua uA"

echo "alive = $&alive"
if alive > 0
  let ok_us = t_bias_low * 1e6
  echo "ok_us = $&ok_us"
  echo "ramp_peak_v = $&bias_ok_peak"
  echo "ready_peak_v = $&ready_peak"
end
.endc

.end
