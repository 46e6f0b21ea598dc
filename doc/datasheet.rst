OLODAC datasheet
================

OLODAC is a 10-bit differential reference DAC for the error loop of a buck
converter, in IHP SG13G2. It takes a code at 5 MS/s and holds the matching
differential voltage, 2.0 V peak-to-peak full scale at a 1.65 V common mode,
into 2 pF per side. Two segmented charge-redistribution arrays of cap_cmim
units (15 thermometer elements of 8 units, then a split binary array with a
bridge capacitor) are driven by sg13_lv inverters from a 1.0 V reference. An
sg13_hv folded-cascode OTA with capacitive feedback, a continuous-time CMFB
amplifier and a constant-gm bias cell turn the arrays' charge into the held
output. The feedback capacitors are reset in one update slot out of every
512 by the control logic, which also holds the code register and the
binary-to-thermometer decoder.

.. code-block:: text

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
                                 +-----+---> out_switch ---> outp, outn (2 pF each)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ``code[9:0]``
     - input
     - Code in offset binary, DVDD logic levels. Sampled at the first rising
       clock edge of each update slot.
   * - ``clk``
     - input
     - 20 MHz clock, DVDD levels. Both edges are used, so keep its duty cycle
       near 50 %.
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. While it is low the feedback
       capacitors are held in reset and the output is 0 V differential.
   * - ``hold``
     - input
     - Static mode pin, DVDD levels, default low. High holds the output pins
       on their load through each refresh (see Modes).
   * - ``slew[2:0]``
     - input
     - Static mode pins, DVDD levels, default 0. n above 0 ramps the output
       toward each new code by at most 2^(n-1) LSB a slot (see Modes).
   * - ``refresh``
     - output
     - High during a refresh slot (200 ns every 102.4 us). The output sits
       near 0 V differential for that slot.
   * - ``outp``, ``outn``
     - output
     - Held differential output, 1.65 V common mode, for 2 pF per side.
   * - ``vref``
     - supply
     - 1.0 V reference for the array drivers. The deglitch capacitor sits on
       it inside the block.
   * - ``avdd``
     - supply
     - 3.3 V analog supply of the OTA, CMFB, bias cell and reset switches.
   * - ``dvdd``
     - supply
     - 1.2 V supply of the logic, the pre-drivers and the level shifters.
   * - ``vss``
     - supply
     - Common ground.

``ready`` (bias cell good, shifted to DVDD), ``fb_reset`` (reset switches
closed) and ``pin_hold`` (output gates open) run between the blocks and are
not pins of the IP. The output gates (``out_switch``) sit between the OTA
outputs and ``outp``/``outn``. With ``hold`` low they stay closed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - AVDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - DVDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VREF (fed through 2 Ohm and 2 nH in the testbenches)
     -
     - 1.0 V
     -
   * - Junction temperature
     - -40 C
     -
     - 125 C
   * - Clock
     -
     - 20 MHz
     -
   * - Load per output
     -
     - 2 pF
     -

The corners of the results are tt (3.3 V, 1.2 V, 27 C), ss_cold (ss MOS with
wcs resistors, capacitors and HBTs, 3.0 V, 1.08 V, -40 C) and ff_hot (ff with
bcs passives, 3.6 V, 1.32 V, 125 C). The crossings of these ranges are in
``doc/crossings.rst``.

Transfer
--------

A code D gives

.. math::

   v_{outp} - v_{outn} = V_{REF} \frac{2 C(D) - C(1023)}{C_f}

where C(D) is the array capacitance that D switches to VREF, Cf is 128 units
and C(1023) is 127.875 units. Full scale is about +/-0.999 V and 1 LSB is
1.953 mV differential. A rising code raises outp. Every error is untrimmed,
and the gain error against the reference is left to the system.

Timing of an update and a refresh
---------------------------------

An update slot is four clock cycles (200 ns). The code present at the slot's
first rising edge reaches the arrays at the start of the next slot, and the
output then settles within 0.5 LSB in the time that the results table gives.

Every 512th slot is a refresh slot. At its start both arrays take the reset
pattern (the pattern of code 512 on both sides) and the reset switches close,
so the output goes to 0 V differential. The switches open 175 ns later, at the
falling edge of the slot's fourth cycle, and the held code is applied again at
the start of the next slot. A refresh stores less than 0.1 LSB of error
(``refresh_jump`` in the table).

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - Code sampled
     - first rising clock edge of slot n
   * - Drive lines take the code
     - start of slot n + 1, 200 ns after sampling
   * - Full-scale step within 0.5 LSB
     - 56.0 to 104.8 ns into slot n + 1 over the corners
   * - Refresh slot
     - every 512th slot, 102.4 us apart
   * - Reset switches open in a refresh slot
     - 175 ns after its start
   * - Code applied again
     - start of the next slot
   * - Output back within 0.5 LSB of its value before the refresh
     - 41.0 to 70.9 ns after the code is applied again (``settle.refresh_ns``)

The settling times in this table come from the CI run of the results table
below, on the extracted array with the buffer's schematics.

The refresh blanks the output. From the start of the refresh slot the output
leaves the held value, sits near 0 V differential while Cf is reset, and is
back within 0.5 LSB of the held value ``settle.blank_ns`` after the slot's
start, 252.4 ns at tt and 270.9 ns at ss_cold with code 1023 held
(``signoff sim signoff/olodac.toml settle``, extracted array). The blank's
error area is about the held differential voltage times 205 ns, -203 nV s at
code 1023 and tt, and near zero at mid-scale. It repeats every 102.4 us,
that is at 9.77 kHz. A buck converter's error loop sees it as a pulse on its
setpoint, and a loop with a crossover frequency f_c turns a pulse of area A
into a dip of about 2 pi f_c A in the regulated voltage: about 64 mV for the
full-scale pulse and a 50 kHz crossover. Keep the crossover low, feed the
setpoint through a filter that is slow against 250 ns, or set ``hold`` high
(see Modes), where the dip matters.

The code sampled in the slot before a refresh slot is never applied: the
refresh slot samples the code again, and that code is applied after it. The
``refresh`` output marks the refresh slot, so the controller can hold its code
steady across both slots.

At power-up, and whenever rst_n or ready is low, the switches stay closed.
ready follows the bias cell's bias_ok, which needs the bias current above
0.39 of its design value (it falls below 0.35) and AVDD above the supply
comparator's trip. Both flags keep their hysteresis in the detector, with no
latch, and bias_ok stays below 0.06 V while AVDD ramps (the bias cell alone
with 90 mismatch draws a corner, ``make mismatch``, in ``doc/crossings.rst``).
Once both are high the logic holds the reset for 4 us (80 clock cycles), so
that the bias and the output common mode have settled, and its first slot is a refresh slot. A
brown-out that drops AVDD to 1.5 V takes ready low, and the output returns
within the ``brownout_recovery`` time once AVDD is back.

Modes
-----

Two static pins of the logic change how the output behaves. Leave them at
their defaults (``hold`` low, ``slew[2:0]`` at 0) and the IP works as the
rest of this datasheet says, with the output gates closed. Change them only
while the setpoint is steady. Each pin passes two synchroniser flops, and a
new ``slew`` value is taken only when two successive samples agree.

Held output through the refresh
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``hold`` high the output gates open half a clock before every refresh
slot and close 100 ns into the slot after it, once the OTA has settled on the
code again. In between, the pins keep their value on their own load, so the
setpoint no longer blanks. The OTA's feedback and the CMFB sense stay on the
OTA side of the gates. The pins are held for 325 ns, and the slot after the
refresh shows its new code from 100 ns on, so one slot in 512 is stale.

.. list-table::
   :header-rows: 1

   * - Event, ``hold`` high
     - Time
   * - Gates open (pin_hold rises)
     - falling clock edge 25 ns before the refresh slot
   * - Reset pattern on the arrays, reset switches closed
     - start of the refresh slot
   * - Reset switches open
     - 175 ns after its start
   * - Code applied again
     - start of the next slot
   * - Gates close (pin_hold falls)
     - 100 ns into that slot, 2 clock cycles
   * - Pins settled on the OTA again
     - within 20 ns of the close

The first refresh after the start-up hold is held too, at the output of the
reset state. A held refresh runs to its end when ``hold`` is cleared during
it, and rst_n or ready falling closes the gates at once.

Each gate edge kicks the pins for about a nanosecond by up to 4 LSB at codes
0 and 1023, 5.7 to 9.4 pV s over the corners, which the results table gives
beside the settled step. The held pins need a capacitive load. A resistor R from each pin
to a voltage near the common mode moves the held differential output by
V x 325 ns / (R x C) with V the held differential voltage and C the load of
each pin, so at full scale and 2 pF each pin must see at least 333 MOhm
(0.25 LSB). That rules out a resistive divider on the pins while ``hold`` is
high. The model gives an SFDR of 69.0 dBc at tt with ``hold`` high, against
53.6 dBc with ``hold`` low (``model.sfdr_hold_dbc``, CI run of the results
table).

.. figure:: hold.png

   The refresh at slot 512 with code 1023 held, ``hold`` low (settle bench)
   and high (hold bench), at tt on the extracted array. Generated by
   ``scripts/plots.py``.

Slew-limited ramp
~~~~~~~~~~~~~~~~~

With ``slew`` at n above 0 the logic moves the applied code toward each new
code by at most 2^(n-1) LSB a slot, so the output follows as a staircase of
small steps that each settle within their slot. A buck converter then ramps
its own output without an inrush. A code that arrives during a ramp becomes
the new target at once.

.. list-table::
   :header-rows: 1

   * - Event, ``slew`` = n above 0
     - Time
   * - Code sampled
     - first rising clock edge of slot k
   * - First step
     - start of slot k + 1
   * - Step
     - 2^(n-1) LSB a slot (1 to 64 LSB), the last one shorter
   * - Refresh slot
     - no step
   * - Slot after a held refresh (``hold`` high)
     - no step, the code before the refresh is applied again
   * - Full scale, 0 to 1023 at ``slew`` = 3
     - 256 steps, 51.2 us plus one paused slot for each refresh crossed (two
       with ``hold`` high)
   * - After a reset or a brown-out
     - the ramp starts from code 512 (0 V differential)

Results
-------

The figures come from one ``.ci/run`` on a clean clone on 24 December 2026,
of the circuits as they stand, which ran ``signoff run signoff/olodac.toml``
(SIGNOFF PASS, spec 40 of 40, faults 4 of 4) and ``signoff run
signoff/dac_core.toml`` (SIGNOFF PASS), with ``signoff/pending`` empty. No
``signoff run --release`` was made on this commit. In every transistor row
dac_core is its extracted netlist (capacitance only, from the drawn layout)
and the OTA, CMFB, bias cell, reset switch and output gates are schematics
with estimated wiring loads. Every locked row is measured with ``hold`` low
and ``slew`` at 0. Rows with mismatch give the range over 8 fixed
samples. The source column says where each figure comes from.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 15 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Carry step error (carry_step_error)
     - 0.067 to 0.152 LSB
     - 0.053 to 0.182 LSB
     - 0.063 to 0.160 LSB
     - at most 0.5 LSB
     - transistors, 8 samples, 100 mV of 1 MHz on AVDD
   * - Endpoint INL, 99.7th percentile (inl)
     - 0.278 LSB
     - 0.289 LSB
     - 0.288 LSB
     - at most 1 LSB
     - model, 1000 draws
   * - DNL, 99.7th percentile
     - 0.191 LSB
     - 0.209 LSB
     - 0.226 LSB
     - none
     - model, 1000 draws
   * - Full-scale step settled within 0.5 LSB (settle_step)
     - 76.5 ns
     - 104.8 ns
     - 56.0 ns
     - at most 200 ns
     - transistors
   * - Return from a refresh (settle_refresh)
     - 52.4 ns
     - 70.9 ns
     - 41.0 ns
     - at most 200 ns
     - transistors
   * - Stored error of a refresh (refresh_jump)
     - 0.008 LSB
     - 0.001 LSB
     - 0.007 LSB
     - at most 0.1 LSB
     - transistors
   * - Droop over 102.4 us at 125 C (droop)
     - 0.015 LSB
     - 0.009 LSB
     - 0.016 LSB
     - at most 0.25 LSB
     - transistors
   * - Rejection of 1 MHz AVDD ripple (ripple_rejection)
     - 59.5 to 72.8 dB
     - 59.4 to 71.5 dB
     - 60.0 to 75.6 dB
     - at least 50 dB
     - transistors, 8 samples
   * - Mid-scale glitch area (glitch)
     - 0.27 pV s
     - 0.11 pV s
     - 0.47 pV s
     - at most 20 pV s
     - transistors, each drive line a 1 ns edge through 1 kOhm
   * - SFDR, 100 kHz at 5 MS/s (sfdr, stretch)
     - 53.6 dBc
     - 53.6 dBc
     - 53.5 dBc
     - at least 66 dBc, **missed**
     - model, 1000 draws
   * - Output noise 10 kHz to 10 MHz (noise, stretch)
     - 92.0 uV
     - 79.7 uV
     - 109.4 uV
     - at most 200 uV
     - .noise on transistors plus computed kT/C, an estimate
   * - Model against transistors at 16 codes (model_agreement)
     - 0.009 LSB
     - 0.005 LSB
     - 0.024 LSB
     - at most 0.25 LSB
     - transistors and model
   * - Worst settled error (function)
     - 0.021 %
     - 0.019 %
     - 0.029 %
     - at most 2 % of full scale
     - transistors with the logic
   * - Output common mode (output_cm)
     - 1.650 to 1.651 V
     - 1.651 to 1.652 V
     - 1.650 V
     - 1.60 to 1.70 V
     - transistors
   * - Output common mode with mismatch (output_cm_mismatch)
     - 1.642 to 1.656 V
     - 1.642 to 1.656 V
     - 1.642 to 1.656 V
     - 1.60 to 1.70 V
     - transistors, 8 samples, three held circuits a run
   * - Differential phase margin (dm_stability)
     - 80.9 deg
     - 83.7 deg
     - 77.8 deg
     - at least 60 deg
     - transistors
   * - Common-mode phase margin (cm_stability)
     - 73.5 deg
     - 71.5 deg
     - 73.8 deg
     - at least 45 deg
     - transistors
   * - Start-up after a 1 us / 100 us AVDD ramp (startup)
     - 4.34 / 0 us
     - 4.44 / 0.54 us
     - 4.23 / 0 us
     - at most 20 us
     - transistors with the logic
   * - Return from a brown-out to 1.5 V (brownout_recovery)
     - 4.24 us
     - 4.45 us
     - 4.08 us
     - at most 20 us
     - transistors with the logic
   * - Rises of ready in a brown-out (brownout_ready)
     - 1
     - 1
     - 1
     - exactly 1
     - transistors with the logic
   * - Power, full-scale toggling at 5 MS/s (power)
     - 2.97 mW
     -
     -
     - at most 4 mW
     - transistors
   * - Carry error from the line charges (carry_weights)
     - 0.009 LSB
     - 0.025 LSB
     - 0.040 LSB
     - at most 0.1 LSB
     - extracted dac_core alone
   * - First-moment glitch of the line charges (moment, project row)
     - 2.88 pV s
     - 3.19 pV s
     - 2.55 pV s
     - at most 10 pV s
     - extracted dac_core alone
   * - Spread of the 42 drive arrivals (drive_skew, project row)
     - 13.35 ps
     -
     -
     - at most 30 ps
     - routed logic at the slow Liberty corner
   * - Logic testbench failures, unknown outputs after reset
     - 0, 0
     -
     -
     - 0
     - RTL in Icarus
   * - Setup and hold slack, slow and fast Liberty, 5 % derate
     - 7.52 ns, 0.130 ns
     -
     -
     - at least 0
     - routed logic, OpenROAD and OpenSTA
   * - Violations after detailed routing
     - 0
     -
     -
     - 0
     - routed logic
   * - Output gates alone, ON resistance (out_switch_ron, project row)
     - 590 Ohm
     - 696 Ohm
     - 473 Ohm
     - at most 1 kOhm
     - gates between ideal 50 Ohm sources and 2 pF
   * - Phase margins with the output gates open, dm / cm (project rows)
     - 77.1 / 81.4 deg
     - 79.4 / 81.8 deg
     - 74.4 / 80.7 deg
     - at least 60 / 45 deg
     - transistors, reset and held configurations
   * - ``hold`` high: settled pin step at codes 0, 512, 1023 (hold_pin_step)
     - 0.101 LSB
     - 0.128 LSB
     - 0.202 LSB
     - at most 1 LSB
     - transistors with the logic
   * - ``hold`` high: common-mode step (hold_cm_step)
     - 1.00 mV
     - 0.69 mV
     - 1.42 mV
     - at most 5 mV
     - transistors with the logic
   * - ``hold`` high: kick area of a gate edge (hold.kick_pvs)
     - 6.0 pV s
     - 9.4 pV s
     - 5.7 pV s
     - none
     - transistors with the logic
   * - ``hold`` high: SFDR (sfdr_hold)
     - 69.0 dBc
     - 69.5 dBc
     - 68.5 dBc
     - at least 66 dBc
     - model, 1000 draws
   * - ``slew`` = 3: largest settled step, hold low and high (ramp_step)
     - 4 LSB
     - 4 LSB
     - 4 LSB
     - at most 4 LSB
     - transistors with the logic
   * - ``slew`` = 3: 0 to 1023, hold low / high (ramp_time)
     - 51.4 / 51.6 us
     - 51.4 / 51.6 us
     - 51.4 / 51.6 us
     - at most 51.6 us
     - transistors with the logic

A start-up time of 0 means that the output had settled before the 100 us
ramp ended. After a 1 us ramp the start-up and brown-out times are set by the
logic's 4 us start-up hold. The CMFB servoes the OTA's controlled sinks,
so the output common mode under mismatch follows the CMFB's own offset and
not the mirrors' errors (``doc/design_notes.rst``, common mode under
mismatch): at seed 23, which CI does not take (``make seed``, a separate
run), the 108 held circuits of 36 ripple runs sat between 1.642 and 1.657 V,
3.0 to 3.4 mV rms at each corner, and every run was alive. The glitch row is met after four recorded attempts on the
drawn core (same document, glitch on the drawn core), and the SFDR stretch
row is set by the refresh slot (same document, SFDR and the refresh slot).
With ``hold`` high the model reaches 68.5 to 69.5 dBc (``sfdr_hold``), but the
locked row is measured with ``hold`` low.

Glitch
------

The glitch figure is the net area of the mid-scale step's deviation from its
final value (511 to 512 and back), less the area of a one-LSB step (512 to
513 and back) scaled to the same height, the worst of up and down. The
subtraction removes the settling that any 1-LSB step has and keeps the part
that belongs to the mid-scale carry. The raw areas are printed beside the
net figure: +/-21.7 pV s at tt, +/-27.6 at ss_cold and +/-17.5 at ff_hot in
the run above, against a net 0.27, 0.11 and 0.47 pV s. The thermometer
lines' pre-drivers load their lines about three times as much as the binary
lines', so drivers of the logic flops' strength switch them later and give a
larger area than these figures. With 8 mismatch
samples (``make mismatch``, a separate run made before the output gates) the
net area reached 4.55 pV s at tt, 6.43 at ss_cold and 4.14 at ff_hot.

.. figure:: glitch.png

   Mid-scale and one-LSB steps at tt on the extracted array. Generated by
   ``scripts/plots.py``.

Settling
--------

.. figure:: settle.png

   Full-scale step and the return from the refresh at slot 512 with code 1023
   held, at tt on the extracted array. The dashed lines are +/-0.5 LSB.
   Generated by ``scripts/plots.py``.

Linearity
---------

The model draws every cap_cmim unit from the kit's mismatch law and takes the
OTA's gain over the output range, the drivers' ON-resistance and every
extracted capacitance from simulations at the same corner. INL is endpoint.

.. figure:: inl_dnl.png

   INL and DNL of the draw nearest the 99.7th percentile of the worst INL, at
   tt. Generated by ``scripts/plots.py`` from the model bench's parameters.

.. figure:: inl_histogram.png

   Worst INL of each of 1000 mismatch draws at tt. Generated by
   ``scripts/plots.py``.

Power
-----

The power row is 3.12 mW at tt, from AVDD, VREF and DVDD while the code
toggles between 0 and 1023 at 5 MS/s. Most of it is the OTA's tail and
folding current, which is sized for the slew rate at ss_cold. The logic runs
in Icarus through d_cosim in that bench, so the DVDD figure covers the
pre-drivers and level shifters but not the logic's own current.

.. list-table::
   :header-rows: 1

   * - Supply
     - Simulated at tt
     - Budget at tt
   * - AVDD: OTA, CMFB, bias cell and vcm
     - 3.078 mW
     - 3.1 mW
   * - VREF: array and drivers
     - 0.039 mW
     - 0.05 mW
   * - DVDD: pre-drivers and level shifters (logic not simulated)
     - 0.004 mW
     - 0.15 mW

Area
----

Area is reported only. dac_core is drawn (``layout/dac_core.py``) and
covers 74056 um2, from ``signoff run signoff/dac_core.toml`` in the run
above. The control logic, placed and routed by the stock OpenROAD flow with
the drive flops placed beside their pins, has 376 cells on a 167.3 um square
die (``make flow``). The OTA, CMFB, bias cell and
reset switches are not drawn yet, so the area of the whole IP is not known.

.. figure:: dac_core_layout.png

   dac_core, generated by ``layout/dac_core.py``.

Running the benches
-------------------

Every figure comes from ``signoff``, which runs the project's benches at the
three corners and holds each figure to the specification's limit:

.. code-block:: sh

    make test                                        # tests, then signoff run on every configuration
    signoff sim signoff/olodac.toml settle --corner tt   # one bench at one corner
    make crossings mismatch seed                     # sweeps outside CI, written to doc/crossings.rst
    make logic-test flow                             # the logic's testbench and its OpenROAD flow

``benches/README.rst`` describes every bench and its figures. The plots of
this page are drawn again with ``python3 scripts/plots.py --run
build/signoff/olodac`` after a ``signoff run``.
