# OLODAC

OLODAC is a 10-bit differential charge-redistribution reference DAC with a fully differential buffer, in IHP SG13G2. It sets the setpoint of a buck converter's error loop and updates at 5 MS/s. Two segmented cap_cmim arrays (15 thermometer elements of 8 units, then a split binary array with a bridge capacitor) are driven by sg13_lv inverters from a 1.0 V reference. An sg13_hv folded-cascode OTA with capacitive feedback, a CMFB amplifier and a constant-gm bias cell turn the arrays' charge into a held output of 2.0 V peak-to-peak differential at a 1.65 V common mode, into 2 pF per side. The feedback capacitors are reset once every 512 updates by the control logic.

```
 code[9:0] clk rst_n          vref (1.0 V)              avdd (3.0-3.6 V)
      |                           |                          |
 +----v--------+ drive_p/n  +-----v-------------+     +------v-------+
 | olodac_ctrl |----------->| dac_core          |     | bias         |
 | (SV, dvdd)  |            |  arrays, Cf,      |     |  constant gm |
 |             |            |  drivers, deglitch|     |  vcm, bias_ok|
 |             |            +--sum--------cf----+     +--+----+---+--+
 |             | fb_reset       |          |             |    |   |
 |             |------------>+--v----------v--+          |    |   |
 |             |<------------| fb_switch      |<---------+----+   |
 |             |   ready     +----------------+                   |
 +-------------+       sum -->| ota |<-cmc-| cmfb |<---------------+
                              +-----+---> outp, outn (2 pF each)
```

## Results

Every figure below comes from one `signoff run signoff/olodac.toml` of the committed sources (verdict SIGNOFF OPEN, with all that failed listed in `signoff/pending`). All are on the schematic, with estimated wiring loads and no extracted layout. The carry and ripple rows show the worst of 8 mismatch samples at each corner. The droop row runs every process corner at 125 C. Rows not listed here are open and stand in `signoff/pending`.

| Row | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| function_tt, function | function.max_error_pct | 0.017 % | 0.015 % | 0.077 % | at most 2 % |
| output_cm (project row) | function.cm_v | 1.648 V | 1.652 to 1.653 V | 1.643 to 1.644 V | 1.65 V +/- 50 mV |
| carry_step_error | carry.step_error_lsb | 0.125 LSB | 0.129 LSB | 0.141 LSB | at most 0.5 LSB |
| settle_step | settle.step_ns | 58.5 ns | 80.5 ns | 39.6 ns | at most 200 ns |
| settle_refresh | settle.refresh_ns | 39.7 ns | 52.3 ns | 25.1 ns | at most 200 ns |
| droop (125 C) | droop.droop_lsb | 0.0003 LSB | 0.0004 LSB | 0.0029 LSB | at most 0.25 LSB |
| ripple_rejection | psrr.rejection_db | 59.2 dB | 58.9 dB | 59.3 dB | at least 50 dB |
| glitch | glitch.area_pvs | 8.9 pV s | 13.5 pV s | 5.6 pV s | at most 20 pV s |
| power | power.total_mw | 3.09 mW | | | at most 4 mW |
| dm_stability | stability.dm_pm_deg | 82.1 deg | 86.5 deg | 76.4 deg | at least 60 deg |
| cm_stability | stability.cm_pm_deg | 57.1 deg | 58.9 deg | 54.7 deg | at least 45 deg |
| startup, 1 us ramp | startup.time_us | 7.83 us | 7.89 us | 7.82 us | at most 20 us |
| startup, 100 us ramp | startup.time_us | 0 us | 0 us | 0 us | at most 20 us |
| noise (stretch) | noise.total_uv | 90.4 uV | 78.2 uV | 107.5 uV | at most 200 uV |
| logic_drive, logic_fb_reset, logic_refresh (project rows) | cosim mismatches | 0 | | | 0 |

The power figure covers AVDD, VREF and the DVDD pre-drivers and level shifters on transistors. The control logic itself runs in Icarus through d_cosim, so its own DVDD current is not simulated. A start-up time of 0 means that the output had settled before the 100 us ramp ended. The start-up time after a 1 us ramp is set by the logic's 7.5 us start-up hold, which lets the output common mode recover before the first reset ends.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

Run the whole circuit with its logic at typical:

    make sim

Run the tests and the sign-off of every configuration in `signoff/`:

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `olodac.spice`, the whole circuit |
| `logic/` | `olodac_ctrl` in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches and their stimulus includes |
| `olodac/` | Python measurements used by the benches |
| `scripts/` | Generators of the array netlist and of the code stimuli |
| `signoff/` | Sign-off configuration, the specification's limits and the open items |
| `doc/` | Design review and design notes |
