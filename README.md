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

Figures are from `signoff run signoff/olodac.toml` and `signoff sim signoff/olodac.toml BENCH --corner CORNER` on the schematic (estimated wiring loads, no extracted layout yet). Rows not listed here are open and stand in `signoff/pending`.

| Row | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| function_tt, function | function.max_error_pct | 0.017 % | 0.015 % | 0.077 % | 2 % |
| output_cm (project row) | function.cm_v | 1.648 V | 1.651 to 1.653 V | 1.643 to 1.644 V | 1.65 V +/- 50 mV |
| power | power.total_mw | 3.09 mW | | | 4 mW |

The power figure covers AVDD, VREF and the DVDD pre-drivers and level shifters on transistors. The control logic itself runs in Icarus through d_cosim, so its own DVDD current is not simulated.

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
