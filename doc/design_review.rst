Design review
=============

The architecture plan was reviewed before any design work. The reviewers had
the requirements and the plan only, worked concrete cases through by hand,
and reported each fault with its failing case. The plan was changed as the
table says. No limit was eased.

Later reviews read the landed circuit (R11 to R16), the drawn core with the
data of a whole CI run (R17 to R20), runs at conditions that no CI corner
holds (R21 to R23), the common mode, the power-up and the operating points
(R24 to R28) and the plan of the modes before they are built (M1 to M5).
A row marked open names the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Code 1023 held, refresh slot at ss_cold. A 100 ns reset leaves 2 to
       12 LSB stored on Cf, and the output jumps by up to 4 LSB at the next
       refresh after a setpoint change.
     - high
     - 20 MHz clock with both edges used. The switches stay closed for
       175 ns of the 200 ns slot. Stored error budgeted at 0.1 LSB.
     - ``settle.refresh_ns`` against the output before the refresh, with a
       different code held then than after the clean reset.
       ``stability`` includes the reset configuration.
   * - R2
     - Bridge and thermometer carries. 1 fF of far-node coupling Cc moves
       every bridge carry by 0.25 LSB, and 25 um of TopMetal1 beside the
       summing node gives 1.25 fF.
     - high
     - Far units and bridge in one compact group, far net shielded, Cc
       budgeted at 0.3 fF, bridge drawn as Cu + Cx/7 - Cc.
     - ``carry.step_error_lsb`` at the bridge carries. The schematic carries
       estimated Cx and Cc until the core is drawn and extracted.
   * - R3
     - Full-scale step at ss_cold with wcs caps. Each output slews at
       I_tail/2 and must deliver about 5.4 pC after a 0.37 V kick. A 120 uA
       tail takes 165 to 205 ns.
     - high
     - 100 uA per output at ss_cold (200 uA tail), folding sources at 1.2
       times the tail, driver RC of 2 to 10 ns.
     - ``settle.step_ns`` at ss_cold, ``power.total_mw`` at tt.
   * - R4
     - vcm = AVDD/2 gives 1.50 V at ss_cold and 1.80 V at ff_hot, and
       passes half of the AVDD ripple to the common mode.
     - medium
     - vcm = 1.65 VREF from a kit-resistor ratio around a small amplifier.
     - ``function.cm_v`` at codes 0, 512 and 1023 at every corner, held to
       1.65 V +/- 50 mV.
   * - R5
     - rst_n rises 50 us into a 100 us AVDD ramp. The only reset for the
       next 102.4 us runs with no OTA current.
     - medium
     - bias_ok from the bias cell, shifted to DVDD as ready. The sequencer
       holds the switches closed until rst_n and ready are both high, and
       then for a 4 us start-up hold while the output common mode
       recovers from power-up.
     - ``startup.time_us``, whole circuit with rst_n released before the
       ramp, at ramps of 1 us and 100 us.
   * - R6
     - A bias cell that never starts gives 0 LSB droop, a very high ripple
       rejection and a settling time near 0 ns.
     - medium
     - Every deck checks supply current, output common mode and the held
       output before it prints a figure.
     - Alive check in every deck. The planted fault ``startup_device``
       leaves the start-up device's drain on a node of its own and must fail
       the startup row at every corner. With it the startup bench prints no
       figure at either ramp at tt and ss_cold, because bias_ok never rises
       and the logic never leaves reset. At ff_hot junction leakage still
       starts the core, 14.4 us after a 1 us ramp in the startup bench on
       the schematic, so there the row fails on the 1 us ramp alone.
   * - R7
     - At codes near 0 and 1023 each output is 0.5 V from vcm, 0.86 V in a
       full-scale step. A plain differential-difference pair is fully
       steered beyond 0.28 V.
     - medium
     - Common-mode sense linear over +/-0.9 V per side.
     - ``function.cm_v`` at codes 0, 512 and 1023, ``stability.cm_pm_deg``
       at codes 0 and 1023.
   * - R8
     - All 127 carries at 1.2 us per code take about 46 minutes of CI.
     - medium
     - The 15 thermometer carries and two bridge-only carries on
       transistors. Every code is left to the model.
     - CPU time of each bench at typical, in ``benches/README.rst``.
   * - R9
     - A plain inverter inverts the transfer, and sum_p on inp with Cf to
       outp latches the OTA.
     - low
     - DVDD pre-driver ahead of each driver, and Cf and the T-switch of the
       P side from sum_p to outn.
     - ``function.max_error_pct`` at typical against the ideal transfer
       with its sign.
   * - R10
     - 526 active units do not fit the 484 positions inside a 24 x 24 ring.
     - low
     - 25 x 25 positions at a pitch of 6.56 um or more, about 165 um square.
     - DRC of the drawn core in ``signoff/dac_core.toml``, zero errors. The
       array is drawn at 6.6 um by 9.0 um, which leaves room for the Metal3
       drive tracks of each row, and its area is reported as
       ``dac_core.area_um2``.
   * - R11
     - Code 1023 read 0.27 LSB higher after the refresh at slot 512 than
       after the start-up reset at ff_hot, and at ss with 125 C. Each code
       step kicks a summing node 0.3 V above vcm, which forward-biased the
       drain junction of the summing-node PMOS switch, whose well was on the
       middle node. settle.refresh_ns only asked for 0.5 LSB.
     - medium
     - The summing-node switch is an NMOS alone. The settle bench holds
       code 0 through a second refresh at slot 1024 and prints the jump at
       each refresh.
     - ``settle.refresh_jump_lsb`` at most 0.1 LSB at every corner, a
       project row.
   * - R12
     - The array generator's bridge size was a literal, right only for the
       estimated Cx = 6 fF and Cc = 0.3 fF. Every carry moves 0.24 LSB per fF
       of Cc and 0.034 LSB per fF of Cx.
     - medium
     - The generator sizes the bridge as Cu + Cx/7 - Cc from the Cx and Cc
       of the extracted core (13.4 fF and 0.49 fF), draws it 4.115 um square,
       and fails when the residual at the bridge carry would exceed 0.1 LSB.
     - ``tests/test_gen_dac_core.py``, and ``weights.carry_error_lsb`` on the
       extracted core at every corner, which includes the bridge carry.
   * - R13
     - One LSB is Cu/8 = 3.08 fF on a summing node, so 0.5 fF of unmatched
       coupling from one drive line uses the last of the carry budget. The
       schematic carried drive-line loads to VSS only.
     - medium
     - Every unit has the same bottom-plate stub down to its line's Metal3
       track under a Metal4 VSS plane, so coupling into the summing node
       scales with the line's units (0.51 fF a unit in the extraction), and
       a Metal5 VSS strip separates b2 from the bridge. Each Cf track and
       trunk has a VSS track or trunk beside it, so drive lines couple at
       most 2.6 fF into the outputs.
     - ``weights.carry_error_lsb`` at most 0.1 LSB at every corner, a row of
       ``signoff/dac_core.toml`` on the extracted core.
   * - R14
     - The raw mid-scale glitch areas are -28.3 (ss_cold), -20.9 (tt) and
       -15.3 (ff_hot) pV s, and the net figure subtracts the 1-LSB step's
       own area, so a disturbance common to every update cancels.
     - low
     - The raw areas are printed beside the net figure, and both are
       defined in the testbench guide. The limit applies to the net figure,
       as the architecture defines it.
     - ``glitch.raw_up_pvs`` and ``glitch.raw_down_pvs``, printed without a
       row, beside ``glitch.area_pvs``.
   * - R15
     - 100 us AVDD ramp with 100 mV peak-to-peak of 1 MHz ripple. bias_ok
       comes from a slowly rising node through a minimum inverter with no
       hysteresis, rises at about AVDD = 1.2 V and can chatter, and it can
       release the reset where the OTA has no headroom. No run shows a
       brown-out.
     - medium
     - bias_ok needs both the bias current above half its design value and
       AVDD above a level set by a kit-resistor divider against vref. The
       divider's bottom unit is shorted until the comparator trips, which
       gives about 0.2 V of hysteresis (rising near 2.88 V, falling near
       2.66 V). The current flag's hysteresis sits in its detector (R25).
     - ``brownout.time_us`` and ``brownout.ready_rises`` at every corner,
       whole circuit with AVDD at 1.5 V for 5 us. ``startup.time_us`` with
       the AVDD at which bias_ok rose, at ramps of 1 us and 100 us.
   * - R16
     - The output common mode recovered with a time constant of about
       1.2 us after power-up, a refresh or a full-scale step, with a kick of
       about 18 mV at each refresh. The 0.1 pF sense capacitors were small
       beside the parasitic capacitance of the sense node.
     - medium
     - The CMFB senses through a compensated divider to VSS with a PMOS
       pair, so the sense follows the common mode at every frequency. Its
       reference is now a divider of vref with the same tap impedance
       (R24).
     - The common-mode kick and recovery time after each refresh, logged by
       the settle bench at every corner. ``stability.cm_pm_deg``.
   * - R17
     - The weighted first moments of the extracted lines' charge give 30.3,
       52.3 and 14.4 pV s at tt, ss_cold and ff_hot against the glitch
       bench's 29.8, 51.4 and 13.4. Each element gained about 0.5 ns through
       36 to 41 fF to its neighbours' tracks, b4 coupled 53 fF into element
       tracks, and the far lines shared charge through the floating far node.
       Shielding b4 and the far lines alone would have given about -46 pV s.
     - high
     - A VSS shield between every two drive tracks and a VSS trunk between
       every two trunks (largest coupling between two lines now 0.58 fF). A
       ballast MIM to VSS on every line brings the wiring's share of its load
       to that of the lightest-wired element, so the MIM corner moves every
       line alike. Each line's rhigh width, driver and pre-driver follow its
       extracted load, and the far lines are sized as a group for the charge
       that the far node takes back.
     - ``weights.moment_pvs`` at most 10 pV s at every corner, a row of
       ``signoff/dac_core.toml``. ``glitch.area_pvs`` at every corner and
       with 8 mismatch samples (``make mismatch``).
   * - R18
     - In the CI settle data at tt, code 1023 is more than 0.5 LSB off for
       244 ns from the start of the refresh slot (-205 nV s), while
       ``settle.refresh_ns`` is timed from the code's re-application. The
       code sampled in slot 511 is never applied.
     - medium
     - The blank is printed and stated in the datasheet with its area and
       its 9.77 kHz repetition. A held output through the refresh is
       planned as a mode (M1 to M3).
     - ``settle.blank_ns`` and the blank's area, printed by the settle
       bench at every corner.
   * - R19
     - On the routed logic drive_p7 and drive_n7 trailed the weighted binary
       bits by 34 and 61 ps at typical and 56 and 102 ps at slow, because the
       bits that reset high came from another flop type and an inverter.
     - medium
     - Every drive line leaves its own sg13g2_sdfbbp_1 beside its pin, with
       nothing between the flop and the pin.
     - ``flow.drive_skew_ps`` at most 30 ps at the slow corner, a project
       row of ``signoff/olodac.toml``.
   * - R20
     - With infinite OTA gain the model moves -0.168 LSB and with Cx and Cc
       dropped -0.114 LSB, both inside the 0.25 LSB agreement row, and the
       drivers' settling terms move no figure.
     - medium
     - Open. The full-scale trim work adds mismatch draws written into the
       netlist, the gain error compared on its own and an early read.
     - Open: ``agree.mismatch_diff_lsb``, ``agree.gain_diff_lsb`` and
       ``agree.early_diff_lsb``, to come with the trim.
   * - R21
     - ``function`` at ss, 3.0 V and 125 C printed no figure although every
       code read within 0.04 % of its ideal value: ready rose after the
       release of rst_n and slot 0 came one clock late.
     - medium
     - The decks that run the logic release rst_n at 1 us, after ready has
       risen at every corner and crossing (at most 0.41 us), accept slot 0
       one clock either way of its planned time and read from the refresh
       line (design note "Benches blind to a late ready").
     - The same function run now prints 0.0237 %; ``make crossings`` with
       the slow-hot (ss_hot_3v0) and fast-cold (ff_cold_3v6) crossings in
       ``doc/crossings.rst``.
   * - R22
     - With 20 mismatch samples at tt the output common mode spread from
       1.610 to 1.686 V (sigma 17.4 mV), three sigma 52 mV against the
       plan's 50 mV, while ``output_cm`` runs without mismatch.
     - medium
     - Closed by R24 and R27: the held common mode is the reset-state
       balance, and the servoed sinks hold it (design note "Common mode
       under mismatch").
     - ``psrr.cm_v`` with 8 mismatch samples at every corner, the project
       row output_cm_mismatch, and the seed-23 runs of ``make seed``.
   * - R23
     - ``carry`` at tt with 20 samples and seed 7 lost one sample to
       "timestep too small" at 0.362 us, inside the power-up.
     - medium
     - Closed by R25: the current flag has no latch (design note "Schmitt
       edge and the time step").
     - The bias cell's power-up with 90 draws at three corners (``make
       mismatch``), and carry and psrr at seed 23 (``make seed``), in
       ``doc/crossings.rst``.
   * - R24
     - The CMFB's output was a diode, so the output common mode moved
       2.66 mV per uA of imbalance and followed every mirror error of the
       OTA and CMFB: about 19 mV of sigma in reset, three sigma 57 mV
       against 50 mV.
     - high
     - XN3 is a mirror output of XN4, so cmc is a high-impedance node that
       servoes the OTA's sinks, with 0.22 pF of Miller capacitance from
       each output to cmc and a PMOS clamp that bounds cmc. The sense
       divider (14/33) is compared with a tap of vref, which takes vcm out
       of the path.
     - output_cm_mismatch (``psrr.cm_v``, 1.60 to 1.70 V, 8 samples at
       every corner); ``stability.cm_pm_deg`` in reset and held at every
       corner; the settle bench's logged kick and recovery; psrr at seed 23
       (``make seed``).
   * - R25
     - The current flag's Schmitt trigger flipped inside one long time step
       and stopped the solver at power-up: 2 of 90 draws of the bias cell
       alone at tt.
     - high
     - No latch: the hysteresis sits in the detector (xn_hyst_detect) and
       one long-L inverter with 40 fF drives detect_b; trips at 0.39 rising
       and 0.35 falling of the core current; 40 fF on bias_ok holds it low
       during the ramp.
     - ``bias_ramp.ok_us`` and ``bias_ramp.ramp_peak_v`` with 90 draws at
       tt, ss_cold and ff_hot (``sweeps/mismatch.toml``, ``make
       mismatch``); ``startup.time_us``, ``brownout.time_us`` and
       ``brownout.ready_rises`` at every corner.
   * - R26
     - An operating point that every DC method missed fell back silently to
       ngspice's transient operating point, which gave a common mode of
       1.771 V through decks whose DC loops close through 1 GH inductors.
     - high
     - .nodeset of the latches' nodes; ``optran 1 1 1 0 10u 0`` turns the
       fallback off in every operating-point deck, so a missed operating
       point voids the run; each deck checks its summing nodes and common
       mode before any figure.
     - The stability and noise decks and the model and agreement benches'
       buffer deck at every corner in CI, each failing on the fallback, on
       a common mode or summing node more than 50 mV from 1.65 V, or on
       summing nodes more than 10 mV apart.
   * - R27
     - The reset-state spread (19 mV sigma) did not explain CI's 7 of 24
       psrr runs outside 1.65 V +/- 50 mV.
     - medium
     - Found: each held circuit's common mode equals its reset-state value
       within 1 mV in all 24 circuits at tt, and a DC operating point of the
       same draws agrees within 0.5 mV. Three tail draws of the bias mirrors
       (XNB1 at 3.1 sigma, the CMFB's XNM at 2.6 sigma) set the three
       failing circuits, and each run holds three circuits (design note
       "Common mode under mismatch").
     - The psrr deck's log of each circuit's common mode in reset and held.
   * - R28
     - At 3.0 V and 125 C the OTA's DC gain at +/-1 V output falls to
       72.6 dB (ss) and 69.6 dB (ff), about 0.15 LSB of bow, and the
       summing-node switch reaches 682 to 987 Ohm against its 1 kOhm
       comment.
     - low
     - No row fails. Recorded, not changed: ``sweeps/margins.toml`` reads
       the OTA's gain at +/-1 V output and the whole T-switch's ON
       resistance at both crossings; the slow-hot switch reads 1136 Ohm,
       above its 1 kOhm comment.
     - ``signoff sim sweeps/margins.toml margins`` in ``doc/crossings.rst``
       (OTA gain and reset switch).
   * - R29
     - The glitch figures named no drive; flop-strength drivers switch the
       thermometer lines, loaded about three times as much, later than the
       binary lines.
     - low
     - The results tables and the Glitch section name the testbench's drive.
     - No project run.
   * - M1
     - With ``hold`` high, one hold gate's charge gives a pin step of
       -2.2 mV and +4.3 mV at codes 0 and 1023 (3.3 LSB differential), and
       code 512 cancels it. A hold capacitor breaks the settling row.
     - high
     - ``cells/out_switch.spice``: sg13_hv transmission gates of 590 Ohm
       (tt) to 918 Ohm (ss, 3.0 V, 125 C), half-size dummies on the pin
       side, no hold capacitor. The gates open at the falling clock edge
       before the refresh slot, because the OTA outputs start to move within
       a few ns of the slot's first edge (design notes, output gates opened
       on the refresh edge).
     - Closed: ``hold.pin_step_lsb`` at most 0.20 LSB and
       ``hold.cm_step_mv`` at most 1.42 mV at codes 0, 512 and 1023 at every
       corner (``signoff sim signoff/olodac.toml hold``); the gates alone in
       ``out_switch.sp``.
   * - M2
     - Gates closed only at the end of the slot after the refresh leave two
       stale slots a refresh, 62.7 dBc on an ideal record.
     - medium
     - The gates close 2 clock cycles (100 ns) into the slot after the
       refresh, and the model holds the sample before each refresh slot for
       that one slot.
     - Closed: ``model.sfdr_hold_dbc`` 69.0 dBc at tt (project row at least
       66 dBc); the common-mode step over the close is part of
       ``hold.cm_step_mv``; the planted fault ``logic_hold_late`` (gates
       closing at the end of that slot) fails ``logic_bench``.
   * - M3
     - A ramp with ``slew`` = 3 and ``hold`` high steps while the pins are
       held, so they jump 8 LSB at the close.
     - medium
     - With slew above 0 the slot after a held refresh applies the code of
       the slot before it again, and the ramp resumes in the slot after
       that.
     - Closed: ``ramp.max_step_lsb`` and ``ramp.time_us`` across the refresh
       at slot 512 with ``hold`` low and high at every corner (``signoff sim
       signoff/olodac.toml ramp``); the logic testbench checks the pause.
   * - M4
     - A trim range of 2.5 % needs Ct of at least 0.106 Cu, so 63 Ct is
       5.2 % of Cf, and a 0.1 % step leaves up to 0.51 LSB after the search.
     - medium
     - Open, for the trim: Ct of 0.106 to 0.110 Cu, a fixed part of 124
       units and a half-unit plate, a step limit of 0.09 %.
     - Open: ``trim.range_pct``, ``trim.step_pct`` and ``trim.error_lsb``.
   * - M5
     - An unsynchronised trim change from 31 to 32 can be taken as 63 or 0,
       and with ``slew`` = 3 a change from 0 to 63 steps the output 27 LSB.
     - medium
     - Open, for the trim: two flops and two agreeing samples, taken only in
       a refresh slot, one code a refresh with ``slew`` above 0.
     - Open: the logic testbench's trim cases, a torn change from 31 to 32
       among them.
