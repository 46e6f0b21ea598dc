Design notes
============

Each note gives a failure met during design, its cause and its fix.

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
operating point singular. The droop testbench is not finished.
