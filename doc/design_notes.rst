Design notes
============

Each note gives a failure met during design, its cause and its fix. Every
figure is from the schematic. Where a note names no run, the figure comes from
a block simulation in plain ngspice made during design, whose deck is not kept.

OTA bias mirrors
----------------
Uncascoded bias mirrors at L = 1 um put the folding sources 11 % above and
the sinks 6 % below their design currents, so the CMFB ran out of range and
the output common mode sat at 2.10 V. A cascoded PMOS reference matched to
the folding branch, 2 um mirrors and a larger CMFB-controlled share fixed it.

CMFB controlled share
---------------------
With a diode-output CMFB the common-mode error is the current imbalance over
the controlled current, not over the loop gain, so a small controlled share
left 25 mV of error. The controlled share was raised to 14 times the
reference current per side.

Cascode bias at ff_hot
----------------------
High-overdrive cascode bias diodes drifted at ff and 125 C, and the DC gain
fell to 62 dB at 1.15 V outputs. Lower-overdrive diodes and wider folding
and cascode devices restored it to 73.5 dB.

Common mode after a tail change
-------------------------------
Raising the tail to 36 times the reference without trimming the fixed sinks
moved the output common mode to 1.631 V at ff_hot. The fixed sinks were cut
to 8 times the reference.

Start-up device left on
-----------------------
The bias cell's start-up device never switched off and pushed the current
10 % high, because its pull-up was too strong for the sense device. A weaker,
longer pull-up and a wider sense device fixed it.

Open reset switch leakage
-------------------------
With the PMOS well of the summing-node transmission gate on AVDD, its
junctions leaked about 90 pA into each summing node at ff_hot, 1.5 LSB of
droop per side. The well was moved onto the T-switch's middle node, which
cut the leakage to 0.38 pA.

Co-simulation port width
------------------------
ngspice's Icarus shim hangs on a port wider than 32 bits, so the wrapper has
one 17-bit input and two output ports of 24 and 21 bits. The d_cosim node
list is still one 45-bit vector.

Operating point with the logic
------------------------------
The transient's operating point failed with the logic in the circuit. The
testbenches ramp every supply from 0 V in the first 100 ns instead.

Common mode after power-up
--------------------------
The common mode settled with a time constant of about 1.2 us after power-up
(1.75 V at 2.5 us), set by the CMFB's averaging resistors and capacitors.
The logic testbenches release rst_n at 8 us, after it has settled.

Droop testbench operating point
-------------------------------
With gmin at 1e-15 the bridge's far nodes, which have no DC path, made the
operating point singular. The kit's MOS and resistor models run through OSDI
and take no gmin from ngspice. The droop testbench now puts rshunt of 1e15 ohm
on every node, which gives the far nodes their DC path and adds 3e-5 LSB of
false droop per side over 102.4 us, and holds an ideal replica the same way to
show what the bench itself adds.

Phase margin from one injection
-------------------------------
A single series voltage injection at the OTA inputs read 79.9 deg for the
common-mode loop of the OTA and CMFB alone, where the two-injection method
after Tian reads 41.3 deg: the injection point is not a low-impedance to
high-impedance break. The stability bench injects twice at the same break and
combines the runs. On the whole circuit, with Cf and the arrays as load, the
common-mode margin is 57 deg at typical
(``signoff sim signoff/olodac.toml stability --corner tt``).

Noise analysis with no AC source
--------------------------------
ngspice's .noise stopped with no convergence when its input, the reference
source, had no AC value. The noise bench gives it ``ac 0``.

First reset before the common mode recovered
--------------------------------------------
In ``signoff sim signoff/olodac.toml startup --corner tt`` with a 1 us AVDD
ramp and rst_n released before it, bias_ok and ready rose as the ramp ended,
and the first refresh opened the reset switches 0.29 us later. The outputs and
summing nodes were still at 3.08 V, because the common-mode loop recovers from
power-up with a time constant of about 1.2 us. Once the middle nodes of the
T-switches returned to vcm, the summing-node transmission gates' drain-to-well
junctions conducted, charge was lost from the summing nodes, and code 768 read
0.038 V instead of 0.501 V until the next refresh 102.4 us later. The logic
now holds the reset configuration for 150 clock cycles (7.5 us) after rst_n
and ready are both high, a start-up hold, before the first refresh slot. The
benches that ran the logic released rst_n 8 us in to avoid this; they now
release it at 0.5 us and the hold puts the first slot at the same time as
before. The same run then gave 7.83 us.

Benches blind to a late ready
-----------------------------
``signoff sim signoff/olodac.toml function --corner ss_cold --at vdd=3.0
--at temp=125`` printed no figure: every code read within 0.04 % of its
ideal value, but ready rose after the release of rst_n at 0.5 us and the
first refresh slot came one clock late, so the deck's check of slot 0
(within 20 ns of its planned time) declared the circuit dead. The benches
that run the logic now release rst_n at 1 us. In a copy of the function deck
that saved the common mode in reset and stopped at 8.1 us (not kept), ready
last rose at 0.31 us (tt), 0.37 us (ss_cold), 0.30 us (ff_hot), 0.41 us
(ss, 3.0 V, 125 C) and 0.24 us (ff, 3.6 V, -40 C), so slot 0 no longer moves
with ready. Each code changes half a slot before the edge that samples it, so
the decks accept slot 0 within 75 ns of its planned time, one clock either
way, and take every read time from the refresh line; the checks of the AVDD
current, bias_ok, the held code and the common mode still leave a dead
circuit without a figure. The same function run now prints 0.0237 %.

Start-up hold from 7.5 us to 4 us
---------------------------------
The 150-cycle hold was set when the output common mode started from 3.08 V.
With the CMFB's compensated sense, the same copy of the function deck read
the common mode in reset at most 26 mV from its final value after power-up
(tt, 1.5 us), within 10 mV of it at most 2.5 us after ready rose (ff, 3.6 V,
-40 C; 1.0 us at ss_cold) and then settling with about 1.1 us, while the
differential output stayed at 0. The hold is now 80 cycles (4 us), which
leaves the common mode within 3.0 mV (tt), 1.6 mV (ss_cold), 0.2 mV (ff_hot),
1.3 mV (ss, 3.0 V, 125 C) and 1.8 mV (ff, 3.6 V, -40 C) of its final value
when the first refresh opens the switches in the benches, and 1.6 times
the 2.5 us that the common mode needed to come within 10 mV at the slowest
crossing. A ready pulse of about 8 ns at power-up resets the hold's
counter when ready falls again, so the pulse stays absorbed at any hold
longer than the synchroniser's two cycles.

At tt (``signoff sim signoff/olodac.toml BENCH --corner tt``, extracted
dac_core) the rows that would show an error stored by the first reset read
as before: function 0.0214 % (0.0214 % with the 7.5 us hold), glitch
0.301 pV s (0.30), power 2.970 mW (2.970), model agreement 0.0133 LSB
(0.0149), and settle, which now also keeps xtrtol at 7, 74.20 ns and
51.20 ns (74.3 and 50.9) with a refresh_jump of 0.0113 LSB (0.0167). The
brownout deck with xtrtol at 7 read 4.2358 us against 4.2368 us without it.
In the clean-clone CI run of the same circuits settle read 102.2 ns and
67.7 ns at ss_cold (106.3 and 72.3 ns with the 7.5 us hold and trtol 1) and
53.3 and 37.0 ns at ff_hot (54.5 and 38.4 ns), and refresh_jump fell to
0.0113, 0.0021 and 0.0086 LSB (0.0167, 0.0039 and 0.0241). A copy of the
settle deck without xtrtol (``signoff sim`` at ss_cold, not kept, run while
the release run held the cores) read 102.75 ns, 67.98 ns and 0.0041 LSB, so
the shorter settling comes with the new hold and release, and xtrtol moves
these figures by at most 0.6 ns and 0.002 LSB. The output common mode read
1.6502 to 1.6506 V (1.6497 to 1.6498 V), half a millivolt higher; the
common mode in reset was still 3 mV from its final value when the first
refresh opened the switches. The start-up time after a 1 us ramp fell
from 7.835 us to 4.334 us and the brown-out recovery from 7.736 us to
4.237 us.

Time step at power-up in the ripple testbench
---------------------------------------------
With the 1 MHz ripple source moved from each circuit's AVDD into one source
under all three, ``signoff run`` in CI stopped the psrr run at ss_cold,
mismatch sample 7, with "timestep too small" at 0.37 us, at the output of the
bias cell's first detector inverter. The detector node rises slowly through
that minimum inverter after power-up. The same netlist with the ripple source
back in series with each circuit's AVDD ramp ran to the end, as it had in two
earlier whole runs, and the bench keeps that form. Only the order of the
source elements differed, so the failure lies in the time-step control, not in
the circuit.

Bridge side from the extracted far node
---------------------------------------
The bridges were drawn at 4.045 um for the estimated far node (Cx = 6 fF,
Cc = 0.3 fF). The first extraction of the drawn core read Cx = 13.0 fF and
Cc = 0.43 fF on each side, which would have left +0.20 LSB at the bridge
carry (7 to 8). The generator now sizes the bridge from the extracted values, and it
was redrawn at 4.115 um. The extraction of the redrawn core reads
Cx = 13.44 fF and Cc = 0.49 fF (P side), a residual of +0.003 LSB. Cc is the
bridge's own top-plate fringe, above the 0.3 fF budget, and taken out by the
size.

Summing-node strap at the end of a row
--------------------------------------
In the first extraction b5 and b4, which sat at the ends of their rows,
coupled 0.46 and 0.42 fF a unit into their summing node, against 0.51 fF for
the thermometer units, so both lines were 0.2 fF light (0.07 LSB each at the
thermometer carries). The TopMetal1 strap that joins a row's top plates
crosses each gap over both neighbours' bottom-plate margins, and an end unit
had it on one side only. The strap now runs 1.18 um past the end plates, and
b5 and b4 moved away from the row ends. The thermometer and binary lines now
lie within 0.032 fF of their unit count.

Far unit beside the bridge
--------------------------
The bridge's bottom plate, on the summing node, lay 1.4 um from the Metal5
bottom plate of a b2 unit, and b2 coupled 0.21 fF straight into sum_p
(0.07 LSB at the bridge carry). A Metal5 VSS strip between them, tied to the
Metal4 plane, cut it to 0.007 fF.

Bridge beside the VSS shield
----------------------------
At 4.115 um the bridge's TopMetal1 plate came 1.575 um from the VSS shield
above it, under the 1.64 um of TM1.b, while the 4 um units kept 1.69 um. The
row pitch was raised from 8.8 um to 9.0 um, which leaves 1.68 um beside a
bridge of up to 4.2 um.

Rail notch in the one-unit driver
---------------------------------
The VSS rail of the one-unit driver stopped 0.03 um short of the tie of its
second substrate tap, a Metal1 notch (M1.b). The rail now reaches past that
tap in every driver.

Simulation time of the extracted core
-------------------------------------
Magic extracts each finger of the drivers as a transistor of its own, 1092 in
all against the schematic's 169. The weights bench took 600 s of CPU at tt on
that netlist against 66 s on the schematic, and the function bench 817 s
against 102 s with the extracted core in the whole circuit. The fingers are
now merged back into the schematic's devices after extraction
(``make extract``), with every capacitor kept. The weights bench takes 144 s
at tt, and the function bench 253 s with the same figures.

Current flag after the reset release at ss_cold
-----------------------------------------------
The first Schmitt trigger on the bias cell's current flag had feedback
devices as strong as its stacks, so the flag tripped when detect reached
about 1.9 V. detect charges slowly after power-up, and at ss_cold bias_ok
rose 0.52 us into
``signoff sim signoff/olodac.toml brownout --corner ss_cold``, after rst_n
was released at 0.5 us. ready missed the synchronizer's first edge, slot 0
came at 8.1717 us instead of 8.1156 us, and the deck printed no figure. The
NMOS stack was widened and its feedback device made weak and long, which put
the rising trip near 1.25 V and the falling trip near 0.9 V at ss_cold. In a
block simulation of the bias cell alone with a 100 ns ramp to 3.0 V at
ss_cold, bias_ok now rises at 0.42 us (0.38 us with the former plain
inverter), and the same brown-out run finds slot 0 at 8.113 us.
Stored error from the reset switch's well
-----------------------------------------
At ff_hot code 1023 read 0.998043 V after the start-up reset and 0.998572 V
after the refresh at slot 512, a jump of +0.271 LSB
(``signoff sim signoff/olodac.toml settle --corner ff_hot``, before the
fix). The summing nodes, the middle nodes and the output common mode were
equal on both sides when the switches opened, and the output was flat over
the whole hold, so the error was stored after the opening. Each code step
kicks one summing node about 0.3 V above vcm before the OTA pulls it back
(0.55 V apart when code 1023 is re-applied after the refresh). The PMOS of
the summing-node transmission gate had its well on the middle node, which
sits at vcm while the switch is open, so its drain junction was forward
biased during each kick. At 125 C this lost enough charge to store about
0.27 mV on the side that was kicked, and the side depends on the direction
of the first step after the reset. The PMOS was removed. An NMOS of twice
the width passes the 1.65 V reset level alone, and its junction to the
substrate stays reverse biased for any kick. With the common-mode fix
below, the settle bench at ff_hot now reads 0.998591 V before and
0.998570 V after the refresh at code 1023 (-0.010 LSB), and -0.998572 V and
-0.998570 V at code 0 (+0.001 LSB).

Two logic instances in one deck
-------------------------------
A settle deck with a second whole circuit and a second copy of the logic
stopped at once with "This VVP simulation has already run and can not be
reused": the Icarus shim of ngspice runs one simulation of a compiled
design for each process. The settle testbench runs one circuit instead and
holds code 0 through a second refresh at slot 1024.

Slow common-mode doublet
------------------------
The common mode recovered from power-up, from a refresh and from a
full-scale step with a time constant of about 1.2 us. The CMFB averaged the
outputs with 6.5 MOhm and 0.1 pF per side onto its sense node, which also
carried about 0.1 pF of the sense pair's gate and about 0.2 pF of the rhigh
resistors' own substrate capacitance. Above the RC corner the sense node
followed only 0.38 of the common mode (block AC simulation at tt), against
1 at DC, and the rest came back through the resistors.

The sense is now a compensated divider from the outputs to VSS: a second
pair of the same resistors from sense to VSS, 0.4 pF from each output and
about 0.2 pF from sense to VSS, so that the resistive and capacitive ratios
are both 1/2 once the parasitics are counted. Its transfer is flat within
0.6 % at tt, 4.4 % at ff_hot and 2.6 % at ss_cold from 10 kHz to 10 MHz.
The pair compares the sense with a replica divider from vcm, so vcm and the
output common mode reach it alike at every frequency. Each output still
sees 6.5 MOhm to a node that is quiet for the differential signal, so the
OTA's DC gain is unchanged: 76.0 dB at tt, 76.5 dB at ss_cold and 73.5 dB
at ff_hot with the outputs at 1.15 V and 2.15 V (block simulation of the
OTA, CMFB and bias cells). The sense node sits at 0.83 V, which leaves no
room for the NMOS pair and its tail, so the pair is PMOS and feeds the output
diode directly, with one stage less in the common-mode loop.

Two earlier forms of the fix failed:

- The divider to vcm with the NMOS pair kept the sense at 1.65 V, but vcm
  reached the sense through the resistors alone. After power-up the common
  mode then followed vcm with a 2.5 us lag, and
  ``signoff sim signoff/olodac.toml function --corner tt`` found
  1.724 V at the first code and printed no figure.
- The PMOS pair with 20 um devices and an uncompensated reference divider
  had a quarter of the common-mode gain of the old circuit. The same run read
  1.617 V, still rising with a time constant of about 3 us, from the
  reference divider's own substrate capacitance.

The final pair is 60 um wide for a gain of 0.46 V at cmc per volt of output
common mode (block simulation at tt, 1.26 in the old circuit). The OTA's
sinks need less controlled current at balance than the nominal 14 Iref,
and with this lower gain that offset the output common mode, so the CMFB's
tail is cut by 5 %. With the full tail and the replica divider the same
run read 1.633 V at tt and 1.643 V at ss_cold, and without the replica 1.621 V at
ff_hot. A cut of 8 % gave 1.661 V at tt and 1.660 V at ff_hot.

The settle bench now logs the common mode after each refresh. The kick is
the largest deviation during the refresh slot, while the outputs are tied to
the summing nodes, and the recovery time runs from the start of the slot
until the common mode stays within 1 mV of its value before the refresh.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick, code 1023 / code 0
     - Within 1 mV, code 1023 / code 0
   * - tt
     - +35.3 mV / +35.2 mV
     - 375 ns / 375 ns
   * - ss_cold
     - +65.8 mV / +65.7 mV
     - 387 ns / 395 ns
   * - ff_hot
     - -31.5 mV / -31.5 mV
     - 363 ns / 360 ns

These come from ``signoff sim signoff/olodac.toml settle --corner CORNER``
on the schematic. Read the same way, the old circuit's settle run at ff_hot
kicked +69.5 mV and was within 1 mV after 435 ns, but it took 1165 ns to
come within 0.1 mV, where the new circuit takes 453 ns. The part of the
recovery that remains is the reset transient itself and the re-application
of the code at the end of the slot, not a slow tail.

Common mode under mismatch
--------------------------
The two mismatch samples of
``signoff sim signoff/olodac.toml psrr --corner tt --samples 2`` held the
output common mode between 1.623 V and 1.684 V over their three codes, where
the nominal circuit holds 1.650 V. The output_cm row runs without mismatch
and does not see this. Two causes add up. Both CMFB dividers carry current at
balance, so their resistor-ratio mismatch moves the common mode by the ratio
error times 1.65 V. The OTA's current imbalance is divided by a common-mode
gain that is now about a third of the old one. A scratch copy with the bottom of
both dividers returned to vcm, which keeps the compensation and leaves no
current in the resistors at balance, and with the old 40 um NMOS pair, gave
1.630 V to 1.670 V in the same run. The remaining spread needs more
common-mode gain. Neither change is part of the circuit yet.

The shielded core changed the order of the mismatch draws, and CI's psrr run
with 8 samples at each corner then lost 7 of its 24 runs to a common mode out
of 1.65 V +/- 50 mV (1.590 V to 1.700 V at code 512) and one to the solver
(below). An operating point of the OTA, CMFB and bias cells in reset, with 40
mismatch draws at tt and the mismatch of one device switched on at a time,
found the dividers small (0.6 mV each) and the bias mirrors large: the OTA's
unit diode XNB0 5.8 mV, its 2 x Iref mirror XNB1 11.4 mV and PMOS reference
XPB1 7.7 mV, the CMFB's diode 5.5 mV and tail mirror XNM 5.7 mV, and vcm
itself 8.7 mV (loads 6.3 mV, ladder 4.3 mV, pair 2.4 mV), 19.4 mV in all.
Returning the dividers to vcm alone left 19.3 mV. A repair was tried, with
no change to the common-mode loop, and taken back:

- ib_ota and ib_cmfb were one net, so the two unit diodes formed one reference,
  and an error in it scaled the folding sources, the fixed sinks and the CMFB
  tail, whose currents balance at the output node, alike.
- XNB1 carried 4 x Iref into a PMOS reference of 1/10 of XP3 (was 2 x Iref and
  1/20), and XNM 1.9 x Iref into a reference of half the tail (was 0.95 x
  Iref, 1:1 with a quarter tail); both cost about 30 uA at tt.
- The vcm amplifier had a pair four times as large, 8 um by 8 um loads (low
  gm and four times the area) and a ladder of 2 um by 20 um units.

The same operating points then gave 11.9 mV at tt, 11.3 mV at ss_cold and
12.7 mV at ff_hot, with vcm at 2.5 mV (one ss_cold draw of 40 found no
operating point). Mirrors of 8 x Iref gave 11.1 mV at tt, but raised the
AVDD current at ff_hot to the psrr bench's 1.5 mA check. ``signoff sim
signoff/olodac.toml psrr --samples 8`` (CI's seeds, extracted core) held
every run alive, the common mode between 1.627 V and 1.677 V over all 72
circuits (sigma 10.5 to 11.4 mV) and ripple rejection at 59.49 dB at worst;
stability gave 73.9 deg and 65.3 deg at worst and power 3.216 mW at tt.
The whole CI run on a clean clone then failed: carry tt sample 3 stopped the
solver at 0.361 us, the model and agreement benches' buffer deck ran past
their 900 s at ss_cold (95 s before), and the noise deck found no operating
point at tt and at one other corner. The tt noise deck found one with the
new bias cell and the old OTA and CMFB, and with the new OTA and CMFB, the
trigger's capacitors and the old rest of the bias cell; with the latter the
buffer deck at ss_cold still took 557 s, so the larger mirrors or the
capacitors slow the solver, not the new vcm amplifier alone. The cells are back as they were, with the trigger's
stack-node capacitors below also taken back, and the ripple row is pending
with the runs that give no value. What remains to find is which of these
slows the operating point and the buffer deck; the row that holds the
common mode under mismatch and the runs at other seeds are not yet built.

The held state adds nothing to the spread. The psrr deck now prints each
circuit's common mode in reset, 50 ns before fb_reset falls, beside its held
value. ``signoff sim signoff/olodac.toml psrr --corner tt --samples 8`` (CI's
seeds, extracted core, the cells as above) gave the two within 1 mV of each
other in all 24 circuits, and a DC operating point of the same deck in reset,
with every supply at its final value and the same draws, agreed with both
within 0.5 mV. The 24 circuits spread 23.8 mV rms, the code-512 circuits
(the second instance of each deck) 35 mV, and samples 2, 6 and 8 lost their
code-512 circuit at 1.597, 1.596 and 1.696 V. Setting one device's threshold
and mobility draw back to its nominal value (``alter`` of delvto and factuo
after the draws, which keeps every other draw) named the sources in these
three circuits:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Common mode
     - Largest shares
   * - sample 6, code 512
     - 1.596 V
     - OTA 40 mV, of which XNB1 32.5 mV (a threshold draw of 5.4 mV, 3.1
       sigma) and XNB0 6.8 mV; bias cell 11 mV
   * - sample 2, code 512
     - 1.597 V
     - OTA 23 mV (XPB1 8.7, XNB0 5.5, XNB1 3.6 mV), CMFB 15 mV (XPB 6.0,
       XNB0 4.5, XNM 2.1 mV), bias cell 5 mV
   * - sample 8, code 512
     - 1.696 V
     - CMFB 24 mV (XNM 13.9 mV, a draw of 6.5 mV, 2.6 sigma), bias cell
       12 mV, OTA 5 mV

The sources are therefore the mirrors of the reset-state balance, as the
sensitivities say, and CI's draws put three of them in the tails. Because
the psrr deck holds three circuits a run, and every corner takes the same
draws, three circuits out of 24 cost seven runs of 24.

The fix is voltage gain ahead of the controlled sinks. With a diode at the
CMFB's output the sinks changed by about 0.375 mS per side, so every uA of
imbalance moved the common mode 2.66 mV whatever the loop gain. XN3 is now a
mirror output of XN4, so cmc is a high-impedance node that servoes the sinks,
and an imbalance costs only the input offset that it needs at the pair. These
versions were run:

- One bias net and larger mirrors, with the diode output kept (above): held
  1.627 to 1.677 V over 72 circuits, slowed the solver and was taken back.
- The servo, with the sense divider at 16/33 of the outputs compared with a
  tap of vref at the same voltage, which takes vcm's amplifier and ladder out
  of the path: the psrr run with CI's 8 samples at tt, ss_cold and ff_hot
  held every run alive and all 72 circuits between 1.641 and 1.656 V (about
  3.5 mV rms), with rejection at 60.16 dB at worst; the common-mode margin
  was 67.3 deg at ss_cold.
- A reference tap filtered by a plain RC from vref, tried on the way, left
  the common mode tens of mV low for several us after power-up at ss_cold:
  both pair gates take charge from AVDD through their gate-to-well
  capacitance while the supply ramps, and the two inputs lost it at
  different rates.
- The cell as it stands: the sense at 14/33 (0.70 V), the reference a
  divider of vref at 0.7 whose tap has the sense node's resistance and
  capacitance, so both inputs lose the power-up charge alike; the sense
  capacitors cut from 0.4 pF to 0.17 pF so that with 0.22 pF of Miller
  capacitance from each output to cmc the load per output is no larger; a
  1.7 uA tail for a small pair gm; and a PMOS clamp from cmc that bounds cmc
  at 1.45 to 1.75 V over the corners at power-up and at the refresh kick.

With the last version, on the schematic of the buffer and the extracted
core (``signoff sim signoff/olodac.toml BENCH --corner CORNER --samples
0``), the common-mode loop has a low-frequency gain of 5.6e4 in reset and
1.1e5 held at tt (about 55 before), and its phase margin is 73.3, 71.0 and
73.7 deg at tt, ss_cold and ff_hot in reset and 78.4, 75.9 and 79.0 deg
held; the differential margin is unchanged (76.7, 77.9 and 73.9 deg). Each
operating point puts both summing nodes and the outputs' common mode within
0.2 mV of each other at 1.6498 V. The refresh kicks the common mode
+25.3, +48.7 and +19.9 mV at tt, ss_cold and ff_hot (+35.3, +65.8 and
-31.5 mV in the record above, made on the schematic core), and it is within
1 mV 381, 251 and 394 ns after the slot starts (375, 387 and 363 ns). The
full-scale step settles in 74.3, 106.3 and 54.5 ns (76.0, 106.8 and 57.3 ns
in the last clean-clone CI run), the return from a refresh in 50.9, 72.3
and 38.4 ns (51.2, 74.1 and 40.7), power at tt is 2.970 mW (3.12 mW), and
droop at tt is 0.0147 LSB (0.015). The stored error of the reset,
``settle.refresh_jump_lsb``, is 0.017, 0.004 and 0.024 LSB (0.013, 0.003
and 0.022), a rise of under 0.005 LSB against its 0.1 LSB limit whose cause
was not looked for.

Under mismatch the common mode now follows the CMFB's own offset. CI's psrr
run (8 samples at each corner, CI's seeds, clean clone on 24 December 2026)
held its 72 circuits between 1.641 and 1.656 V, samples 2, 6 and 8 of the
table above at 1.649, 1.642 and 1.652 V in their code-512 circuit at tt, and
``make seed`` (seed 23) held 108 circuits at 3.0, 3.3 and 3.4 mV rms at tt,
ss_cold and ff_hot, the same in reset as held within 0.1 mV rms, against
23.8 mV rms before. Three sigma is about 10 mV, inside the 25 mV budget.

Schmitt edge and the time step
------------------------------
With the extracted core and the new CMFB, three of eight psrr mismatch
samples at tt stopped with "timestep too small" about 0.36 us in, at the AVDD
source's inductor node and at the current flag's Schmitt trigger, which flips
there. The trigger's output had only gate capacitance, so its regenerative edge
was too sharp for the solver. 40 fF of cap_cmim on the trigger's output slows
the edge, and the psrr run with 8 samples at tt, ss_cold and ff_hot
(``signoff sim signoff/olodac.toml psrr --samples 8``, extracted core) then ran
through with every sample alive, worst 58.2 dB at ss_cold sample 4.

After the shielded core changed the draws, CI's psrr run lost ss_cold
sample 5 to "timestep too small" at 0.398 us, at the trigger's internal
stack node trig_p (``xzero.xdut.xbias.trig_p``), as the trigger flips when
detect rises through 1.2 V. The same deck with its other two circuits
removed ran through, so the stop depends on the whole deck's time step and
not on one draw alone. 40 fF on trig_p and trig_n, tried together with the
repair above, kept all 24 psrr runs alive, but carry tt sample 3 then
stopped at 0.361 us with the cause unrecorded, and the capacitors were taken
back with that repair.

A deck of the bias cell alone, ``benches/bias_ramp.sp`` (the supply of
``held.inc`` with a 100 ns ramp and the kit's mismatch), stopped on 2 of 90
draws at tt with the Schmitt trigger, at about 355 ns with "trouble with node
avdd_l", so neither the array, the logic nor the other circuits are needed.
Whether a draw stops depends on where the trip falls inside one long time
step, which no capacitor on the trigger's nodes removes. The trigger is gone.
The flag is now one long-channel inverter (0.3/2 um and 1/1 um) with 40 fF
to AVDD on detect_b, and the hysteresis sits in the detector: xn_hyst_detect
shorts the bottom of the nine detector units while the flag is bad, as
xn_hyst does in the supply divider. The detector device is five diode units
in place of eight, which puts the rising trip at 0.39 and the falling trip at
0.35 of the core current at every corner (a block simulation with a forced
core current). detect_b's edge is 0.15 to 0.22 V/ns and bias_ok's 0.9 to
1.4 V/ns. 40 fF on bias_ok holds it below 0.06 V while AVDD ramps, where it
rose to 0.6 to 0.8 V before and ready pulsed to 0.85 V at tt. The same deck
with the same 90 draws then finished every run at tt, ss_cold and ff_hot
(``signoff sim sweeps/mismatch.toml bias_ramp --samples 90``), with bias_ok
high after 0.30 to 0.32 us at tt, 0.35 to 0.39 us at ss_cold, 0.29 to
0.30 us at ff_hot and 0.40 to 0.43 us at ss, 3.0 V and 125 C, where the
Schmitt trigger took 0.517 us.

Glitch on the drawn core
------------------------
On the extracted array the mid-scale glitch rose from 13.5 pV s (schematic,
ss_cold) to 276 pV s (``signoff sim signoff/olodac.toml glitch --corner
ss_cold``, raw area +234 pV s). Every driver resistor had been sized for its
plates alone, but the drawn lines carry 14 to 16 fF of wiring a unit on the
thermometer lines and up to 45 fF a unit on b4, b3 and b0, so the binary lines
were up to 1.8 times slower than an element. The generator now sizes each
line's rhigh width from the extracted load of that line (``LINE_WIRE_FF``,
read with ``--extracted``), with the lines behind the bridge taken in series
with the rest of the far node, and fails when the drawn widths leave more than
5 % of RC spread. That gave 104 pV s at ss_cold.

The Cf plate tracks ran beside the b5 and b0 tracks and trunks, with up to
33 fF of coupling from a drive line into the output node. Each Cf track now
has a VSS track beside it, and a VSS trunk stands between the Cf trunk and the
drive-line trunks, which leaves at most 2.6 fF. With the resistors sized again
for the new loads the glitch is 51.5 pV s at ss_cold, 29.8 pV s at tt and
13.4 pV s at ff_hot (``signoff sim ... glitch`` at each corner, extracted
array), so the row stays open after these three attempts.

The weights bench shows where the rest comes from. Its charge arrives at the
summing node with a mean delay of 8.7 ns for an element at ss_cold, 9.1 ns for
b5 and 9.3 ns for b3, but 6.8 ns for b4 and 7.4, 5.6 and 5.5 ns for b2, b1 and
b0 behind the bridge. Each of these lines is coupled to its neighbours' tracks
(b4 by 53 fF to the tracks of elements 1 to 3 in its row, and the far lines to
one another), so part of its charge reaches the summing node through a
neighbour's plates ahead of its own RC. The weighted skew, about 26 LSB ns,
accounts for the figure.

The fourth attempt removed every cause at once:

- A VSS shield runs below, between and above the six track slots of every
  row, and a VSS trunk stands between every two trunks in the channels. The
  largest coupling between two lines fell from 41.5 fF to 0.58 fF.
- b4 and b3 moved into the row beside the middle one, with b5, so that no row
  holds more than six tracks. The far group is reordered with b0 beside the
  bridge.
- Every line carries a ballast MIM to VSS, above the channel, that brings the
  wiring's share of its load to that of the lightest-wired element (0.45), so
  that the kit's MIM corner (10 %) moves every line's delay alike.
- Each line's rhigh width follows its extracted load, with the kit's rhigh
  conducting as if 0.08 um narrower than drawn, and its driver and
  pre-driver follow the rhigh width.
- The far lines are sized as a group. Each has the same RC to ground, made
  longer by the share of charge that the floating far node takes back
  (kappa about 0.28), and their wiring share is chosen so that the group
  tracks the other lines over the MIM corner.

``signoff run signoff/dac_core.toml`` on the extracted core then gave
``weights.moment_pvs`` of 2.88 pV s at tt, 3.19 at ss_cold and 2.55 at
ff_hot, and the whole circuit's glitch bench (``signoff sim
signoff/olodac.toml glitch --corner CORNER``, extracted array, before the
last well-tie change of the drivers) gave:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - Drawn first, resistors for the plates alone
     -
     - 276 pV s
     -
   * - rhigh sized from the extracted line loads
     -
     - 104 pV s
     -
   * - Cf tracks and trunk shielded
     - 29.8 pV s
     - 51.5 pV s
     - 13.4 pV s
   * - Every track and trunk shielded, ballast, group sizing (net area)
     - 0.31 pV s
     - 0.11 pV s
     - 0.47 pV s
   * - Same, raw area up and down
     - -20.4 / +20.4 pV s
     - -24.2 / +24.2 pV s
     - -15.7 / +15.7 pV s

The elements now deliver their charge within 16 ps of one another at tt (3.652
to 3.669 ns at the rise), and the binary bits within 0.1 ns of them, except b0
behind the bridge.

Stability operating point at tt
-------------------------------
In the whole run on the extracted core (CI clone of the committed sources,
``signoff run signoff/olodac.toml``), the stability bench at tt stopped after
gmin stepping, source stepping and a transient operating point all failed,
while ss_cold and ff_hot solved. The far nodes have no DC path, and the bias
cell's flags are latches with hysteresis, so the solution was marginal and
moved with small changes of the netlist. The deck now puts 1 TOhm from every
node to ground (``rshunt``), which is far above every impedance of the loop
at the swept frequencies. ``signoff sim signoff/olodac.toml stability`` then
gives 79.5/65.7 deg at tt, 82.2/66.6 deg at ss_cold and 75.2/64.3 deg at
ff_hot (differential/common mode).

Switches opened after ready fell
--------------------------------

The logic opened the reset switches at the fourth falling edge of a refresh
slot even when the synchronised ready had fallen at that cycle's rising edge.
fb_reset then went low for 50 ns with the arrays at the reset pattern, although
the switches must stay closed while ready is low. The control logic testbench
found it, because it drops ready in every cycle of slots 0 and 512. The open
is now gated by the run state, and the testbench reports no failure.

Logic timing budgets
--------------------

The constraints of olodac_ctrl give the code source half of the 50 ns period,
and every output must settle within 10 ns of the clock edge that launches it,
so the arrays keep 190 ns of their 200 ns slot. fb_reset is launched from both
edges (switch_close on the rising one, switch_open on the falling one), so its
output delay of 15 ns is set against both. rst_n and ready are asynchronous.
Their delay to the registers is bounded at 10 ns and their hold and removal
checks are dropped, because the logic acts on the release of rst_n and on
ready only after two synchroniser flops. The static mode pins hold and slew
are constrained the same way, because the logic takes them only after its
own synchronisers. Set as false paths, they left the synchronisers' first
flops unconstrained, which check_setup reports, and the reader would have
needed an exemption for those pins. pin_hold is launched from both edges
(hold_window on the rising one, hold_early on the falling one) and gets the
budget of fb_reset against both. Both
corners are timed with the flow's single nominal RC extraction, because the
platform has one set of extraction rules.

Skew of the drive lines
-----------------------

On the routed logic the latest rise at drive_n[7] and drive_p[7] came 1.092 ns
and 1.046 ns after the clock's rising edge at the slow corner, against 0.98 to
1.00 ns for the binary bits, and the 42 drive ports spread over 109.82 ps
(``signoff sim signoff/olodac.toml flow --corner tt --out
build/signoff/flow_before``). The kit's only flop with a set input is the scan
flop sg13g2_sdfbbp_1, which the flow's flop mapping does not use. Each bit
that resets high (elements 0 to 7) was therefore a sg13g2_dfrbpq_1 that
stored the inverted bit, with an inverter after Q, and every line had an
output buffer and a different share of the next-state logic on its net.

Every drive bit is now a sg13g2_sdfbbp_1 of its own, set or cleared by rst_n
according to its reset value, with nothing between Q and the pin. The pins
are on the west (drive_p) and east (drive_n) edges, and each flop sits at the
end of its row beside its pin. The nets are kept from repair buffers. Two
attempts were made:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - flow.drive_skew_ps
   * - Set-reset flops beside the pins, hold in the next-state logic
     - ``flow/run_flow.sh build/flow_try1``
     - 37.12 ps
   * - Hold through each flop's own scan input
     - ``signoff sim signoff/olodac.toml flow --corner tt --out build/signoff/flow_try``
     - 15.65 ps

In the first attempt the clock reached the 42 flops within 1.4 ps, but the
hold of each bit was a multiplexer in the next-state logic fed from the line
itself, so each Q carried 26 to 34 fF, depending on its wire back into the
logic. Q of sg13g2_sdfbbp_1 slows by about 4.7 ps per fF at the slow corner.
The bit is now held through the flop's scan multiplexer (SCD tied to Q, SCE
high while it holds), so each line carries only its pin, its wire and its own
SCD. The rise arrivals then lie between 1.103 and 1.119 ns and the fall
arrivals between 1.004 and 1.018 ns. The worst hold slack at a drive port is
0.145 ns at the fast corner, above the flow's hold margin of 0.1 ns, so no
repair would have buffered the lines in any case.

SFDR and the refresh slot
-------------------------

The model's SFDR for a 100 kHz tone at 5 MS/s is 53.5 to 53.6 dBc at the
three corners, against the stretch row's 66 dBc (model bench, 1000 draws).
It is set by the refresh, not by the array's linearity. One slot in 512
holds the reset pattern, so that sample of the tone sits near 0 V, and the
record carries spurs at the tone plus and minus multiples of 9.77 kHz, about
1/512 of the tone (-54 dBc). With the code held through the refresh slots the
same draws give 74.0 to 74.1 dBc, which the bench prints as a comment line.
A higher figure needs an output that is held during the refresh (a second
feedback pair that takes over while the first is reset), which the
architecture does not have. The judged figure keeps the refresh, because
the output shows it.

Planted faults for the model
----------------------------

The bridge drawn one unit too large (about 50 fF) cannot be drawn at the
array's pitch of 6.6 um. Its plate shorts sum_p to the VSS shield, and
`signoff extract` stops on it. The largest bridge that the floor plan holds
has a side of about 4.5 um. The same attempt with a bridge smaller than a unit
showed that the N bridge's return strap started at the top edge of a 4 um
plate and missed a smaller plate. The strap now starts at the plate's own edge.

The planted fault of the model is therefore the far node's Cx and Cc entered
the wrong way round in the generator's table of extracted values
(``tests/faults/far_node_swapped.patch``). The generator's check of the
committed values shares the table and passes, so the bridge is drawn at about
2.7 um, and the model reads 3.69 LSB of INL at tt (``signoff sim`` of the
model bench on the patched copy). The block's weights bench refuses the same
slip on transistors rather than measuring it: line p18 weighs 0.95 LSB where it
expects about 2, outside the 20 % that the bench accepts before it gives a
figure, so the slip ends the run with an error. It is therefore not a planted
fault of signoff/dac_core.toml, whose check counts only a figure that goes from
pass to fail.

A slip in the OTA was tried first and is kept as a listed miss, not as a
planted fault: the NMOS cascodes' gates on vbp in place of vbnc
(``tests/faults/ota_cascode_bias.patch``) take the OTA's gain from 75.5 dB at
mid-scale down to 56.4 dB at full scale, and the model's INL only rises from
0.28 to 0.46 LSB at tt (``signoff sim`` of the model bench
on a patched copy). With the gates on AVDD the gain is a flat 52 to
53.5 dB and the INL stays at 0.29 LSB. The endpoint INL sees only the gain's
variation over the output range, so the inl row cannot catch a loss of OTA
gain alone.

Two layout runs at once
-----------------------

In the first CI run with the far-node fault, signoff built the two planted
faults of signoff/dac_core.toml side by side, and the second layout run
stopped while it loaded the kit's PCell library, with a file of the library
reported missing. The layout script now holds a lock in the temporary folder
from before it loads the library until it ends, so layout runs on one machine
follow one another.

Narrow driver fingers and the extraction
----------------------------------------
With the drivers scaled from the rhigh width, rounding gave some lines
fingers of 0.29 um. The devices that the PCells drew then did not match the
inverter's own Metal1 and poly, and Magic's ext2spice ran for over 20 minutes
on the flat netlist without finishing (``signoff extract signoff/dac_core.toml
dac_core``), where it takes seconds. The generator now takes the finger
count as the whole number of units below the driver's size, so that no
finger is narrower than 0.3 um (NMOS) or 0.6 um (PMOS).

Well height and the buried layer
--------------------------------
The wider PMOS fingers of the scaled drivers made the N-well of some
inverters 3.01 um high. The kit's rule deck generates a buried layer inside
any N-well of 3 um or more, and its union with the well tie's own buried
layer failed NBL.a (KLayout, 52 places). The well tie is now 0.6 um high and
sits on the supply rail, which keeps every well below 2.9 um.

b5 beside the bridge return
---------------------------
With b5 at columns 1, 2, 20 and 21 of its row, the weights bench read b5 at
16.05 LSB against 16 (``signoff run signoff/dac_core.toml``), and every
thermometer carry at -0.10 to -0.12 LSB. The bridge's Metal5 return to the
summing-node bus runs in the gap beside the first four units of that row and
coupled 0.085 fF a unit more into their bottom plates. b5 moved to columns
5, 6, 16 and 17, and the worst carry is now 0.040 LSB (ff_hot).

Plane over the channels
-----------------------
The Metal4 VSS plane, extended over the channels to shield the trunks from
the ballasts above them, left a solid region 37 um wide between the ballast
stubs and the first stubs of the array, which needs slits (Slt.c.M4). The
plane is now cut at every row gap between the channel and the array, where
no track runs. The small ballasts also failed TM1.a, because the PCell's own
top-plate pad stood out of the strap that joins it to VSS; the strap now
covers the pad's whole extent.

Output gates opened on the refresh edge
---------------------------------------
The first held refresh (``signoff sim signoff/olodac.toml hold --corner tt``)
read a pin step of 26.6 LSB at codes 0 and 1023 and a common-mode step of
8.7 mV at every code. The pins were flat through the hold, but 44 mV off. The
gates opened on the refresh slot's first rising edge, the same edge that puts
the reset pattern on the arrays and closes the reset switches. The OTA
outputs start toward the reset level within a few ns of that edge, before
pin_hold has passed the input buffer, the level shifter and the gate drivers,
so the pins followed about 4.4 % of the OTA's 0.5 V swing before the gates
were off. The block bench of the gates alone had not shown it, because its
sources stay still while the gates open.

The logic now opens the gates at the falling clock edge before the refresh
slot, 25 ns early, while the pins still carry the settled code. A flop on the
falling edge (hold_early) raises pin_hold, the rising-edge flop (hold_window)
takes it over at the slot's start and drops it 2 cycles into the slot after
the refresh, and pin_hold is (hold_early and run) or hold_window. The two
flops overlap at the slot start, so the gate never sees two inputs move at
once, and run drops pin_hold at once when rst_n or ready falls. The settled
step at tt fell to 0.10 LSB and the common-mode step to 1.0 mV. The timing
constraints give pin_hold the budget of fb_reset, against both clock edges.

Kicks of the output gates
-------------------------
Each edge of the output gates kicks the held pins by 3.5 to 4.0 LSB for
about a nanosecond at codes 0 and 1023 (tt, in the hold bench of the CI run
that the README's results come from), about 6 pV s, and the pins come
back within 0.1 LSB well inside 20 ns. The hold bench therefore counts the
settled step: the worst departure from the value before the hold, outside
the 20 ns after each gate edge. The peak and the area of each kick are
logged, and the larger area is printed as ``hold.kick_pvs``, which no row
judges. A buck converter's loop with a 50 kHz crossover turns 6 pV s into
about 2 uV.

Edge rate of the output gates
-----------------------------
On the block bench (``benches/out_switch.sp``, ideal 50 Ohm sources) the
opening step depended on how fast the two gate phases switch. With the NMOS
gates falling and the PMOS gates rising in about 2 ns the worst step was
0.23 LSB and 0.51 mV; with both about twice as slow 0.45 LSB and 1.5 mV, and
with both slow 0.77 LSB. Slow edges let the main devices return more of
their channel charge to the low-impedance OTA side, while the half-size
dummies still take their whole charge from the pin, so the dummies
overcompensate. The fast edges were kept. The first gate sizes (NMOS 4 um,
PMOS 8 um) read 1436 Ohm at ss, 3.0 V and 125 C against the 1 kOhm budget,
and the gates were widened to 5.5 um and 13 um, which read 918 Ohm there.

One logic simulation a process
------------------------------
The first hold and ramp decks ran three and two whole circuits side by side,
each with its own copy of the logic. ngspice warned "mismatched
XSPICE/co-simulator input counts: 17/0" for every copy after the first and
the logic never ran, which is the limit already met by the settle bench
(two logic instances in one deck). Each run now holds one circuit. The code
of the hold bench and the hold pin of the ramp bench come from their rows'
``at`` parameters, so signoff runs one deck for each code and each mode, in
parallel.

Length of the ramp deck
-----------------------
A ramp that starts three slots before the refresh at slot 512 runs until
slot 770, 159.2 us, and its two runs took 2604 s of CPU time at tt with the
machine full. The ramp now starts at slot 260 and crosses the refresh a few
steps before its end, so the deck runs 109.6 us. The refresh still falls
inside the ramp with hold low and high. That deck still ramped from the reset
code 512 down to 0 after the start-up hold, 128 more steps, and its runs at
ss_cold ran past signoff's 30 minutes with seven other runs on the machine
(``signoff sim signoff/olodac.toml ramp --corner ss_cold``, no figure). The
deck now holds slew at 0 until 50 us, so code 0 is applied at once, and the
two runs at tt took 1814 s of CPU time together. The ramp bench has 60
minutes a run.

Ramp steps in whole codes
-------------------------
A settled step of 4 codes reads 4 LSB plus the DNL of the codes it crosses,
and the thermometer carries alone give up to 0.06 LSB on the nominal
circuit, so a raw step would break a 4 LSB limit without any fault. The ramp
bench counts each settled slot as the nearest whole code of the circuit's
own LSB (from code 0 before the ramp to 1023 after it) and fails when a slot
sits more than 0.45 LSB from a whole code. The largest step is then a count
of codes, and a double step reads 8. The largest raw step is logged beside
it.

Settling through the closed gates
---------------------------------
With hold low the gates stay closed, and their ON resistance (590 Ohm at tt)
into the 2 pF pin load adds a pole near 135 MHz after the OTA. At tt the
full-scale step settled in 76.5 ns against 74.2 ns without the gates, and
the return from a refresh in 52.4 ns against 51.2 ns
(``signoff sim signoff/olodac.toml settle --corner tt``), inside the 10 ns
that the plan allows. The gates also take the pin load off the OTA's output,
and the differential phase margin rose from 76.7 to 80.9 deg at tt.
