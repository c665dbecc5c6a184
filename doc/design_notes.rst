===================
qsdac Design Notes
===================

1. Design failures
==================

Each failure met while the first whole circuit was built is listed with its cause and fix. The
runs named here are schematic runs at the typical corner unless stated.

1.1 Whole-circuit operating point loses the latch states
--------------------------------------------------------

The first static bench set the drivers' master latches with ``.nodeset`` and solved an operating
point with CLK low. Every switch gate came out low, and the output current was zero at code 1023.

Cause. Newton iteration from zero does not converge for the current-fed diodes of the bias (the
PSP devices of the kit carry no voltage limiting), so ngspice falls back to gmin stepping, and gmin
stepping drops every nodeset. The fallback also took 3 to 6 minutes on the whole circuit.

Fix. The static benches tie each master latch node through 1 kohm to the Q source of the same
level, so the state is set whatever path the solver takes. At the solution the resistors carry
no current, and every switch gate is checked against its code. A first operating point at code
512 is solved from scratch, and its node voltages become nodesets for the code loop, which then
converges directly in about 50 iterations.

1.2 Floating nodes in the trim DAC move the full scale between solves
---------------------------------------------------------------------

The first static run at tt gave a superposition error of 0.24 LSB. The sum of the two output
currents stepped by 1.9 uA (0.04 %) between two operating points in the same session and kept the
new value for every later code.

Cause. A switched trim unit was turned off at its gate. Both devices of its self-cascode were then
off, and the midpoint between them floated, held only by leakage. The solver settled those nodes
17 mV apart from one solve to the next, and the leakage into ITRIM moved with them.

Fix. Every trim unit now conducts all the time, and a PMOS pair per bit steers its current to ITRIM
or dumps it to VSS. No node of the trim DAC floats. The bias bench reads the master current in
ITRIM, since the trim supply now also carries the dumped bits.

1.3 Driver nodesets lost at ss_cold
-----------------------------------

A lone driver at ss_cold failed the direct operating point, fell back to gmin stepping and dropped
its nodesets. Its gate sat at a rail but held the wrong value, so a rail check alone would not
have caught it. The fix is that of 1.1, and the static benches check each gate against its code.

1.4 Decoder port too wide for d_cosim
-------------------------------------

A 144-bit output port made ngspice hang in d_cosim with Icarus, which passes each port as one
32-bit word. The co-simulation wrapper splits Q into ports of at most 32 bits.

1.5 Switch drain capacitance over its budget
--------------------------------------------

The switches that hold the tail at 0.50 V at ss_cold give about 0.95 pF of drain capacitance on
each output for all 36 cells, against a budget of 0.8 pF that also holds the bus. The output pole
is then about 53 ps instead of 45 ps. This costs settling time only (0.5 LSB needs about 8 time
constants, 0.4 ns), and the switch size was kept for the tail headroom.
