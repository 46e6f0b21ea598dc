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
   | pin_hold                 +-----+---> out_switch ---> outp, outn (2 pF each)
   +----------------------------------------^
```

## Results

The figures below come from one `.ci/run` on a clean clone on 24 December 2026, of the circuits as they stand (the run of the commit "Give the ramp runs an hour, describe the mode benches and the modes in the README"). `signoff run signoff/dac_core.toml` ended in SIGNOFF PASS (DRC clean, LVS matched) and `signoff run signoff/olodac.toml` in SIGNOFF PASS (spec 40 of 40), with the planted faults caught, 4 of 4, and `signoff/pending` empty. No `signoff run --release` was made on this commit; the last release, SIGNOFF PASS on both configurations, was of the circuit before the output gates. In every transistor row dac_core is simulated as its extracted netlist (capacitance only, from the drawn layout), and the OTA, CMFB, bias cell, reset switch and output gates as schematics with estimated wiring loads. The inl and sfdr rows come from the Python model, with its parameters simulated at the same corner. The carry, ripple and output_cm_mismatch rows give the range over 8 mismatch samples. Every locked row is measured with the mode pins at their defaults. The datasheet, `doc/datasheet.rst`, has every row with its source and the plots.

| Row | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| carry_step_error | carry.step_error_lsb | 0.067 to 0.152 LSB | 0.053 to 0.182 LSB | 0.063 to 0.160 LSB | at most 0.5 LSB |
| inl (model) | model.inl_p997_lsb | 0.278 LSB | 0.289 LSB | 0.288 LSB | at most 1 LSB |
| settle_step | settle.step_ns | 76.5 ns | 104.8 ns | 56.0 ns | at most 200 ns |
| settle_refresh | settle.refresh_ns | 52.4 ns | 70.9 ns | 41.0 ns | at most 200 ns |
| droop (125 C) | droop.droop_lsb | 0.015 LSB | 0.009 LSB | 0.016 LSB | at most 0.25 LSB |
| ripple_rejection | psrr.rejection_db | 59.5 to 72.8 dB | 59.4 to 71.5 dB | 60.0 to 75.6 dB | at least 50 dB |
| glitch (transistors, each drive line a 1 ns edge through 1 kOhm) | glitch.area_pvs | 0.27 pV s | 0.11 pV s | 0.47 pV s | at most 20 pV s |
| power | power.total_mw | 2.97 mW | | | at most 4 mW |
| sfdr (stretch, model) | model.sfdr_dbc | 53.6 dBc | 53.6 dBc | 53.5 dBc | at least 66 dBc |
| noise (stretch) | noise.total_uv | 92.0 uV | 79.7 uV | 109.4 uV | at most 200 uV |
| model_agreement | agree.max_diff_lsb | 0.009 LSB | 0.005 LSB | 0.024 LSB | at most 0.25 LSB |
| dm_stability | stability.dm_pm_deg | 80.9 deg | 83.7 deg | 77.8 deg | at least 60 deg |
| cm_stability | stability.cm_pm_deg | 73.5 deg | 71.5 deg | 73.8 deg | at least 45 deg |
| startup, 1 us ramp | startup.time_us | 4.34 us | 4.44 us | 4.23 us | at most 20 us |
| startup, 100 us ramp | startup.time_us | 0 us | 0.54 us | 0 us | at most 20 us |
| function_tt, function | function.max_error_pct | 0.021 % | 0.019 % | 0.029 % | at most 2 % |
| logic_bench, logic_reset (RTL) | logic.failures, logic.unknown_outputs | 0, 0 | | | 0 |
| setup_slack, hold_slack (routed logic) | flow.setup_slack_ns, flow.hold_slack_ns | 7.52 ns, 0.130 ns | | | at least 0 |
| route_violations (routed logic) | flow.route_violations | 0 | | | 0 |
| output_cm (project row) | function.cm_v | 1.650 to 1.651 V | 1.651 to 1.652 V | 1.650 V | 1.65 V +/- 50 mV |
| output_cm_mismatch (project row) | psrr.cm_v | 1.642 to 1.656 V | 1.642 to 1.656 V | 1.642 to 1.656 V | 1.65 V +/- 50 mV |
| refresh_jump (project row) | settle.refresh_jump_lsb | 0.008 LSB | 0.001 LSB | 0.007 LSB | at most 0.1 LSB |
| brownout_recovery (project row) | brownout.time_us | 4.24 us | 4.45 us | 4.08 us | at most 20 us |
| brownout_ready (project row) | brownout.ready_rises | 1 | 1 | 1 | exactly 1 |
| logic_drive, logic_fb_reset, logic_refresh, logic_pin_hold (project rows) | cosim mismatches | 0 | | | 0 |
| drive_skew (project row, routed logic at the slow Liberty corner) | flow.drive_skew_ps | 13.35 ps | | | at most 30 ps |
| out_switch_ron (project row, gates alone) | out_switch.ron_ohm | 590 Ohm | 696 Ohm | 473 Ohm | at most 1 kOhm |
| out_switch_droop, out_switch_settle, out_switch_power (project rows, gates alone) | out_switch.droop_lsb, settle_extra_ns, power_uw | 0 LSB, 1.15 ns, 0.0002 uW | 0 LSB, 1.41 ns, 0.00001 uW | 0.007 LSB, 0.96 ns, 0.047 uW | 0.05 LSB, 10 ns, 10 uW |
| dm_stability_open, cm_stability_open (project rows, gates open) | stability.dm_open_pm_deg, cm_open_pm_deg | 77.1, 81.4 deg | 79.4, 81.8 deg | 74.4, 80.7 deg | at least 60, 45 deg |
| hold_pin_step (project row, hold high, codes 0, 512, 1023) | hold.pin_step_lsb | 0.101 LSB | 0.128 LSB | 0.202 LSB | at most 1 LSB |
| hold_cm_step (project row, hold high) | hold.cm_step_mv | 1.00 mV | 0.69 mV | 1.42 mV | at most 5 mV |
| gate kick area (hold high, no row) | hold.kick_pvs | 6.0 pV s | 9.4 pV s | 5.7 pV s | printed |
| sfdr_hold (project row, model, hold high) | model.sfdr_hold_dbc | 69.0 dBc | 69.5 dBc | 68.5 dBc | at least 66 dBc |
| ramp_step (project row, slew 3, hold low and high) | ramp.max_step_lsb | 4 LSB | 4 LSB | 4 LSB | at most 4 LSB |
| ramp_time (project row, slew 3, hold low / high) | ramp.time_us | 51.4 / 51.6 us | 51.4 / 51.6 us | 51.4 / 51.6 us | at most 51.6 us |
| carry_weights (dac_core.toml) | weights.carry_error_lsb | 0.009 LSB | 0.025 LSB | 0.040 LSB | at most 0.1 LSB |
| moment (project row, dac_core.toml) | weights.moment_pvs | 2.88 pV s | 3.19 pV s | 2.55 pV s | at most 10 pV s |

The settle bench also prints the blank of a refresh, `settle.blank_ns`, with no row: 252.4 ns at tt in that run. The planted faults of `signoff/olodac.toml` are the bias cell's start-up device, the far node's Cx and Cc swapped in the array generator, the logic's refresh counter one slot short and the output gates closing at the end of the slot after a held refresh instead of 100 ns into it. The closed output gates cost 2.3 to 2.7 ns of full-scale settling and 1.2 to 4.0 ns of the return from a refresh against the run before them, inside the 10 ns that the plan allows (`doc/design_notes.rst`, settling through the closed gates). The glitch row is met on the drawn core after four recorded attempts (`doc/design_notes.rst`, glitch on the drawn core); with 8 mismatch samples (`make mismatch`, a separate run made with the earlier 7.5 us start-up hold) it reached 4.55 pV s at tt, 6.43 at ss_cold and 4.14 at ff_hot. The SFDR stretch row is set by the refresh slot, which puts the output near 0 V for one slot in 512 (same document).

The output common mode under mismatch is held by the CMFB's servo (design note "Common mode under mismatch"): the 24 ripple runs' 72 held circuits sat between 1.641 and 1.656 V, and at seed 23 (`make seed`, a separate run) 108 circuits sat between 1.642 and 1.657 V with 3.0 to 3.4 mV rms at each corner, every run alive.

The whole CI run took 3985 s (66 min) of wall time and 423 minutes of CPU time on 8 cores, from the clone to the last line of its log (`benches/README.rst` gives each bench's time). The ramp bench alone took 115 minutes of CPU time, and its runs at ss_cold 23 minutes each, so it sets the end of the run. Run it on an otherwise idle machine: an earlier run of the ramp deck at ss_cold that shared the cores with seven other runs went past the 30 minutes that signoff allows by default, and the ramp bench now has 60.

The logic holds the reset for 4 us once rst_n and ready are both high, and the benches that run it release rst_n at 1 us, after ready has risen at every corner and crossing, so no condition of `make crossings` (six crossings, slow-hot and fast-cold among them) leaves a bench without its figure (`doc/crossings.rst`).

## Modes

Two static pins of `olodac_ctrl` go beyond the specification. With both at their defaults (`hold` low, `slew[2:0]` at 0) the output gates between the OTA and the pins stay closed and every locked row is measured there. With `hold` high the gates open half a clock before each refresh slot and close 100 ns into the slot after it, so the pins keep their value through the refresh instead of blanking to 0 V. With `slew` at n above 0 the logic steps the applied code toward each new code by at most 2^(n-1) LSB a slot, pausing in each refresh slot and, with `hold` high, in the slot after it. The datasheet's Modes section gives the timing, the load the held pins need, and the figures.

## Drawn core

The capacitor arrays with their drivers (`dac_core`) are drawn by `layout/dac_core.py` with the kit's PCells, signed off in `signoff/dac_core.toml` (DRC, LVS, extraction and the weights row) and simulated as the extracted netlist in every bench of `signoff/olodac.toml`. The other blocks are simulated as schematics. See `doc/dac_core_layout.rst` for the floor plan, the bridge and resistor sizing from the extraction, and the extracted figures.

![dac_core layout, generated by layout/dac_core.py](doc/dac_core_layout.png)

## Control logic

`olodac_ctrl` has a self-checking testbench in Icarus (`logic/tb/olodac_ctrl_tb.sv`), which drives directed and random codes, drops rst_n and ready in the middle of slots and in refresh slots, ramps the code at every slew setting, holds refresh slots through the hold pin, and checks every output on both clock edges against a reference model of the slot timing. A second run of the same testbench is the reset test, which counts every unknown output from the first clock edge on. Run both with:

    make logic-test

The block is placed and routed by the kit's stock OpenROAD flow (from `$FLOW_HOME`) with a 20 MHz clock, and the routed layout is then timed at the kit's slow and fast Liberty corners, one corner in each OpenSTA session, with derates of 5 % on cells and nets and the flow's extracted parasitics. Run it with:

    make flow

The flow works in `build/flow` (set `FLOW_WORK` to change it). On this machine it takes about 80 to 90 s of wall time with 2 threads. The worst setup path is the 10 ns bound on rst_n to the registers' reset pins.

Each of the 42 drive lines leaves the Q pin of its own sg13g2_sdfbbp_1, the kit's flop with set and reset, and no gate stands between the flop and the pin. A bit that resets high uses the set input and a bit that resets low the reset input. The bit is held through the flop's own scan input, with SCD tied to Q and SCE high while the bit holds, so Q drives its pin and nothing else. The kit's only flop with a set input is this scan flop, which the flow's own flop mapping does not use, and left to itself the flow gave each bit that resets high a flop with reset that stores the inverted bit, followed by an inverter. `flow/synth_drive.tcl` maps the two drive registers with `flow/drive_flops.v` ahead of synthesis, names the flops `drive_p_flop[N]` and `drive_n_flop[N]` and stops unless all 42 lines leave such a flop. `flow/drive_lines.tcl` then places the pins and flops and marks the 42 nets so that no repair buffers them:

| Lines | Pins | Flops |
|---|---|---|
| drive_p[20:0] | west edge, Metal3, bit 0 lowest | at the west end of the middle 21 rows, Q toward the pin |
| drive_n[20:0] | east edge, Metal3, bit 0 lowest | at the east end of the same rows, Q toward the pin |

Bit N of both sides shares a row, and each pin sits on the Metal3 track nearest the middle of its flop's Q, about 17 µm from it. The flow prints the latest rise and fall arrival at every drive port at the slow corner and their spread, `flow.drive_skew_ps` (the wider of the rise and fall spreads over the 42 ports), which the drive_skew row holds to at most 30 ps.

| Figure | Before the matched flops | Now |
|---|---|---|
| flow.drive_skew_ps (slow corner) | 109.82 ps | 15.65 ps |
| setup slack, slow / fast | 7.7186 / 9.0403 ns | 7.6120 / 8.9986 ns |
| hold slack, slow / fast | 0.3730 / 0.1271 ns | 0.3803 / 0.1306 ns |
| route violations | 0 | 0 |
| cells (components after routing) | 446 | 376 |
| die | 169.1 µm square | 167.3 µm square |

Both columns come from `signoff sim signoff/olodac.toml flow --corner tt`, in `build/signoff/flow_before` on the logic with the flow's own flop mapping and in `build/signoff/flow_try` on the present one.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Yosys and OpenROAD with the stock flow under `$FLOW_HOME` (whose scripts need PyYAML in the system Python), and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

Run the whole circuit with its logic at typical:

    make sim

Draw dac_core and extract it (`build/gds/dac_core.gds`, `build/extracted/dac_core_merged.spice`):

    make layout extract

Run the tests and the sign-off of every configuration in `signoff/`:

    make test

`make test` runs the unit tests (`make pytest`) and then, after the extraction, the tests that read the extracted dac_core (`make pytest-extracted`, marked `extracted`). Either run fails when a test is skipped, and the extracted tests fail when `build/extracted/dac_core_merged.spice` is missing.

Run the crossings of the corners, settle, glitch and the bias cell's power-up with mismatch, and the ripple and carry benches at a seed that CI does not take, outside CI, and write their tables into `doc/crossings.rst`:

    make crossings
    make mismatch
    make seed

Run the model bench at one corner, and the model again on its run folder with more draws:

    signoff sim signoff/olodac.toml model --corner tt
    python3 -m olodac.model RUN/model_parameters.json RUN/cells.spice --draws 3000

Draw the datasheet's plots again from a `signoff run` (they need matplotlib, which CI does not install):

    make plots

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `olodac.spice`, the whole circuit |
| `layout/` | The layout script of dac_core and the merge of its extracted driver fingers |
| `logic/` | `olodac_ctrl` in SystemVerilog, its d_cosim wrapper and its testbench |
| `flow/` | Configuration, constraints and scripts of the logic's OpenROAD flow |
| `benches/` | ngspice testbenches and their stimulus includes |
| `olodac/` | Python measurements used by the benches, the model and the command benches |
| `scripts/` | Generators of the array netlist and of the code stimuli, the sweep runner and the datasheet's plots |
| `signoff/` | Sign-off configurations, the specification's limits and the open items |
| `sweeps/` | Configurations of the crossing and mismatch sweeps |
| `doc/` | The datasheet and its plots, design review, design notes, the layout of dac_core and the crossings |
