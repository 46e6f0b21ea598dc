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
one 13-bit input and two output ports of 23 and 21 bits. The d_cosim node
list is still one 44-bit vector.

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
