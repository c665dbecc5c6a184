==================
qsdac Design Notes
==================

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

1.6 Transient runs many times slower than planned
-------------------------------------------------

The architecture (qsdac architecture, section 3) budgeted 15 s of CPU for a clock cycle of the
whole circuit. The first transient took 73 s
a cycle, with about 230 time points in each cycle and most of them within 0.5 ns of the two clock
edges.

Cause. Every Newton iteration of the whole circuit (about 3,200 PSP devices and 12,000 nodes,
since each device carries internal nodes) costs about 60 ms, and ngspice lowers trtol from 7 to 1
whenever XSPICE devices (the decoder and its bridges) are present, which multiplies the time
points. The first operating point also fell back to gmin stepping (see 1.1).

Fix. The transient decks set ``xtrtol=7``, which keeps the usual truncation-error tolerance, and
KLU. The transient benches solve code 512 first and start from its node voltages, as the static
benches do. The remaining cost is set by the device count, so the whole-circuit benches run
longer than that budget (section 2.1).

1.7 Gmin stepping moves VBN at 85 C
-----------------------------------

The static run at ss_hot gave a superposition error of 0.24 LSB. As in 1.2, the sum of the output
currents stepped by 1.9 uA between two points of the same session.

Cause. One point fell back to gmin stepping, which ends with gmin (1e-12 S) on every node. At
85 C the 1,160 unit gates behind the 100 kohm VBN filter then drew 0.7 nA more than in a direct
solve, which moved VBN by 69 uV. Every later point started from that solution and kept it.

Fix. The operating-point benches set gmin to 1e-15. A session at ss_hot that falls back to gmin
stepping at the same point now repeats each level within 6 nA (0.001 LSB).

1.8 Drain tracks heavier than their estimate
--------------------------------------------

The schematic carried 35 fF of wiring on each unary drain net and the handoff bench 20 fF. The
first drawing of the array, with one full-width Metal2 channel joining each cell's tracks above
the core, gave 110 fF, and the drawing as it stands gives 70.5 fF at tt (extracted, row
drain_excess of cs_array).

Cause. Each unary cell has two full-height Metal3 tracks, one for each half of the core, and
every track runs beside two others and over the VBN and VSS straps: about 30 fF comes from the
neighbouring tracks, 16 fF from VBN and 14 fF from VSS.

Fix. The joining lines above the core were narrowed, the drawn array is held to a budget of
100 fF by the row drain_excess, and the handoff bench now loads the unit drain with those 100 fF.
The handoff rows moved by less than 1 mV (0.4899 V tail and 0.1854 V cascode VDS at ss_cold), and
settle on the extracted array stays at 1.12 ns at ss_cold.

1.9 A continuation stops at a free point
----------------------------------------

Solving the static code points as a .dc sweep of a code index failed at once: Newton iteration
from the last solution does not survive a driver chain that flips from rail to rail, and the
sweep ended in a singular matrix and gmin stepping at the first code change.

Fix. Each code after the first of a sweep is reached through a held point, at which the pair-A
driver chains and trim inverters are moved to the new code while every other node is held at its
seed value by currents that vanish exactly at the free point after it. On the drawn array at tt
the free point of code 511 still failed, so a sweep that stops is started again at the code that
failed, which is then solved from the nodesets as the first point of any sweep. Every gate is
checked at every row, held or free, and a point is read only from a row that matches its index.

1.10 Cascode bias drifts after the clock starts
-----------------------------------------------

The first segmented dac_sine, joined from six runs that each start from an operating point,
differed from the single 69-cycle run by up to 0.044 LSB in its period means, against the
0.01 LSB that the comparison allows. The difference was a gain that grew by about 65 ppm from
the first segment to the later ones, so it came from the start of each run, not from the joins.

Cause. A run of 28 samples at code 1023 (schematic with the drawn array, tt) showed VCAS rising by
0.48 mV over 270 ns with a time constant of about 120 ns, and the full scale by 0.78 uA (0.1 LSB)
with it, through the unit sources' output conductance. The handoffs pump a small charge into VCAS
every cycle, and the branch that sets VCAS (15.6 uA into a diode and 19 kohm of rppd) gives the
node about 23 kohm against some 5 pF. The operating point holds no clock, so every run began
0.55 mV below the clocked level.

Fix. The VCAS branch carries five times the current (78 uA) into five rppd resistors in parallel,
so VCAS sits at the same level with a fifth of the impedance, and both its clocked offset and its
settling time fall five times. The bias takes 0.38 mW at tt (bias bench).

1.11 A transient operating point leaves VBN unsettled
-----------------------------------------------------

dac_static at ff, 85 C, 1.08 V with best-case passives (a crossing, section 2.4) gave 0.63 LSB of
DNL and INL with no mismatch. Every gate sat on its rail, but at code 64 the two output currents
summed to 5.7 uA less than at every other code.

Cause. That point failed Newton, gmin and source stepping, and ngspice took the end of its
transient operating point, 10 us by default, as the solution. The VBN filter (100 kohm against
35 pF, 3.5 us) was then still 1 mV low, and every unit source with it. Solved alone from the
nodesets, code 64 took the same path and came out 28 uA low.

Fix. Every deck of the command benches sets ``optran 1 1 1 1u 60u 0``, so a transient operating
point runs for 17 time constants of VBN. Solved that way, code 64 gave VBN within 1 uV of its
neighbours and the expected current.

1.12 A free point fails on internal nodes of switches that are off
------------------------------------------------------------------

dac_static at tt on the extracted array stopped at the free point of code 352 in every run, and
the restart from the nodesets took a transient operating point. The bench took 4.4 minutes of CPU
alone, of which the restart took about 1.4.

Cause. Newton iteration, gmin stepping and source stepping from the held point all ended in a
singular matrix at internal nodes of switch devices that are off (PSP's noise node of XSWITCH_BP
of U3, the internal gate of XV2 in the bias). Neither itl2 at 400 nor a held point released in
steps (1, 1e-2, 1e-4, 1e-6, 0) got past the last step.

Fix. The operating-point decks set rshunt to 1e14, so every node has 1e-14 S to ground. With
1e-15 S code 352 converged but code 768 failed in the same way, and 1e-13 S moved the level at
code 768 by 145 nA. At 1e-14 S the internal gates of the unit sources draw about 5 pA through the
VBN filter, which lowers every level by 6 ppm (17 nA at code 768), a gain that the endpoint line
takes out. dac_static then ran through without a restart in 0.95 minutes of CPU alone at tt, and
trim in 0.43 minutes against 0.55. None of the 26 runs of dac_static and trim in the CI run of
commit 71fec66 restarted, at any corner or sample.

1.13 A lost make-before-break overlap passes the tail rows
----------------------------------------------------------

A driver whose late PMOS was drawn as wide as its output PMOS (10 um in place of 0.9 um) turned
the overlap into a gap of 64 ps at tt in the handoff bench, yet the tail stayed at 0.64 V and every
handoff row passed. At 2.5 um the overlap was still 14 ps.

Cause. The tail node holds its charge through a gap of tens of picoseconds, so the tail, cascode
and drain rows see a lost overlap only once the gap is long. The overlap itself was printed by the
handoff bench but gated by no row.

Fix. Own rows handoff_overlap (every corner) and handoff_overlap_mismatch (ff_cold, 8 samples)
hold the overlap at 0 ps or more, the make-before-break rule of the design review's R1. The clean
drivers give 46 ps at least (ff_cold sample 8) and 82 ps at tt. The 10 um driver is kept as a
planted fault that handoff_overlap catches.

1.14 Pair B was never checked by a static bench
-----------------------------------------------

The static benches set pair A from the code and hold pair B off, so a slip on pair B alone (a
swapped gate, a switch drawn without its multiplier) reached no row but dac_function, at 13 CPU
minutes a corner.

Fix. The pairs bench solves codes 0 and 1023 on pair A and on pair B from the seed solution (single
operating points, with pair B's master latches tied to its own Q sources), which puts every cell
on both sides of both pairs. The own row pair_b holds the difference at 0.1 LSB at tt; the clean
circuit gives 0, the 1-unit cell's pair-B gates swapped give 1 LSB, and switch BP drawn without
its multiplier 15 LSB. It takes 48 s of CPU alone.

1.15 Skew from current crossings moved with the time step
---------------------------------------------------------

The first cut of the driver bench timed each cell by the crossing of its output current. Between
two reltol settings the quarter-point moved by 20 ps.

Cause. Gate-drain feedthrough of about 250 uA and the plateau at half current during the
make-before-break overlap put the crossing on a shallow slope.

Fix. Each gate's DVDD/2 crossing times the cell, plus an offset for each cell size from the gate
crossing to the centroid of the differential current step, measured in the one-cell runs of the
same bench. At reltol_scale 0.1 the skews then moved by at most 1.5 ps.

1.16 The zero-order hold weighted the edge charges
--------------------------------------------------

The first model weighted every period charge by sinc(f/fs), which put the image of a known pair
skew 2.3 dB off dt/T sin(pi fin T) near fs/10.

Cause. The skew, switching charge, output-capacitance lag and noise are pulses much shorter than a
period at its start, so their spectrum is flat, not that of the hold.

Fix. Only the held charge is weighted by the hold (with its half-period delay). The image of a
pair skew then lands within 0.14 dB of the formula near fs/10 and 1/sinc(fin/fs) above it near
Nyquist, about 3.6 dB at 48.84 MHz, both checked by tests in both signs.

1.17 The driver bench summed its charges too coarsely
-----------------------------------------------------

The first comparison of the model with dac_step put the model's clock-to-output delay 23 to 50 ps
late at tt, ss_cold and ff_cold, and its same-code handoff area at -0.055 LSB ns against the
circuit's -0.007 LSB ns. These runs, and those below, were made on the working tree before commit
1554229: nominal model runs against dac_step on the extracted array, and the driver bench's sizes
run alone at tt on the schematic.

Cause. A same-side handoff carries gate feedthrough lobes of about -17, +5 and +11 fC that net to
nearly zero. The driver bench summed its written output currents by the trapezoid rule, and at
its reltol of 1e-3 the written points lie up to 0.9 ns apart after the edge. The sum read the
same-side charge of a 32-unit cell as -0.31 fC and that of the binary cells with the other sign,
against +0.007 fC with a 10 ps maximum step, so the unary and binary cells no longer cancelled as
they do in the array. The bench also gave the model only the charge into the output a cell ends
on, while the model sums P less N, and the other output took up to 0.19 fC (32 units, ss_cold).

Fix. The sizes run of the driver bench integrates the current of every output on a 1 pF
capacitor in the deck, which the simulator integrates with its own formula at no extra cost, and
each charge is the charge into the output the cell ends on less that into the other output. The
delay then came within 5.7 ps of dac_step and the handoff within 0.006 LSB ns at all three
corners. Two causes that were tested first made no difference: a cell at rest and one after an
opposite-side handoff gave the same charge within 0.001 fC, and both outputs held at the
mid-scale level matched the interpolation between the two bench levels within 0.002 fC.

1.18 The driver bench gave every cell of a size one cell's charges
------------------------------------------------------------------

The model's dynamic terms agreed with dac_step and dac_sine without mismatch (section 2.10), but
against a transistor tone with the draws of CI sample 8 its dynamic error missed HD2 by 3.3 to
6.2 dB and the image by 10.6 to 16.8 dB (section 2.13, attempt 1).

Cause. The driver bench measured one cell of each size with its own drivers and its own mismatch
draws, and every cell of that size took the result, so the 31 unary cells held identical charge
tables and one draw's P/N asymmetry acted on all of them at once. Every switch of a side took the
side's value, so the model had no pair A against pair B charge, and the array run's drivers drew
their own mismatch rather than the whole circuit's.

Fix. The array run of the driver bench now measures every cell's own charges, per entering switch
and kind, on the whole circuit's draws (section 3.4). The kit devices that the top level expands
ahead of the clock buffer are replaced by draw stubs that take exactly their draws (24 for each
MOS device), so the clock buffer, drivers and cells draw as in the macro. The level dependence
comes from a sizes run on the corner's nominal models. In sample 8 the image then came within
2.8 to 4.3 dB and HD2 within 1.8 to 4.3 dB (attempts 2 and 3).

1.19 The sample tone was compared on the other pairs
----------------------------------------------------

With each cell's own charges in, the pair split of section 2.13 put pair B's gain over pair A's
at +206 ppm in the model against -325 ppm in the transistors at tt, and the lateness of pair B at
+0.45 ps against -0.62 ps, each of about the same size with the other sign.

Cause. The model puts sample n of a record on pair A for even n. dac_sine leads its tone with
the tone's own last sample, so the tone's first sample reaches the output on pair B, and the
comparison set the model's pair A samples against the transistors' pair B samples. Every term
that alternates with the pair took the other sign, while HD2, HD3 and the magnitude of the image
did not move.

Fix. The model plays a dac_sine tone turned by the lead-in and turns the result back, so every
sample sits on the pair that carries it in the transistor tone (compare.tone_means). The nominal
tone comparison and the residual fit of section 2.14 use the same function. A test holds that
the tone's first sample and the first sample of every segment land on pair B.

2. Recorded runs
================

2.1 CPU time
------------

The runs of this section were made on the 8-core machine of the present sessions. Its seconds of
analysis are those that ngspice's ``rusage all`` prints, which are elapsed time and not CPU time
(section 2.12), so they read high wherever a run shared its core. ``rusage all``
over dac_step at tt gave 18,058 Newton iterations and 5,736 time points (1,195 of them rejected)
in 584 s of analysis, 530 s (91 %) of it in matrix load, so an iteration of the whole circuit
costs 29 ms here against 19 ms for the same 18,059 iterations on the machine of the earlier
records (commit 9ada3a7). With the shorter start described below, the same bench ran 17,162
iterations and 5,421 time points (1,145 rejected) in 524 s. The budgets of the architecture,
section 3, were set on the earlier machine.
The whole circuit has 3,674 PSP devices: 2,016 in the 72 drivers, 1,156 in the array, 360 in
the cells and 142 in the bias, trim DAC and clock buffer.

The table gives each bench's CPU time for one run at tt on the netlist of this section (extracted
array), measured with at most two other runs on the eight cores, so no run waited for a core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU minutes a run at tt
     - Before this section's changes
     - Budget a run, earlier machine
   * - handoff
     - 5 corners and 16 samples
     - 0.29 (157 s for nine runs)
     - 0.55
     - 0.2
   * - dac_static
     - 5 corners and 8 samples
     - 0.95
     - 4.4, with one restart
     - 1.5
   * - trim
     - 5 corners and 8 samples
     - 0.43
     - 0.55
     - 0.5
   * - dac_function
     - 5 corners
     - 12.96
     - 13.53
     - 8
   * - dac_step
     - 5 corners
     - 9.92
     - 10.12
     - 6
   * - dac_sine
     - tt
     - 61.9 in all, seven segments of 7.9 to 9.8 minutes side by side with one other run
     - 78.8 in all, six segments
     - 40 in all, at most 10 a segment

Two changes made this section's figures. dac_static and trim set rshunt (section 1.12), so they
no longer restart a sweep. The transient benches release reset 1 ns after the start, half way to
the first rising edge, and hold the first code on D from the start, so the first sample
reaches the output at the second falling edge (17 ns) instead of the third (30 ns). That removed
251 of dac_step's 4,541 accepted time points (5.5 %) but only 2 % of its CPU, since the cycles at
reset were the cheapest, and it let dac_sine play seven segments of at most 10 samples, each under
10 minutes, for less CPU in all than the six of before.

A clock cycle of the whole circuit costs about 358 accepted time points, 46 % of them within 1 ns
after the falling edge (the gates and the output) and 42 % within 1 ns after the rising edge (the
master latches open and the decoder's outputs change 0.2 ns later). Its cost therefore follows
the number of devices and cycles, and the tolerances (reltol 1e-5 for transients) and the codes
of the benches stay as the design review set them. The transient benches alone then take about 63 minutes for
dac_function, 50 for dac_step and 62 for dac_sine, more than the 130 minutes of the whole budget
on this machine. A driver whose output latch carried the make-before-break asymmetry itself, in
place of the separate late inverter, would remove 288 devices (8 %), which does not close that gap
and was not built.

Three changes have been tried against the budget, each recorded here. The first (commits 4e7f1df
to 93bfca7) made dac_static and trim continuations and played dac_sine in segments: ``.ci/run``
in a fresh clone of commit 93bfca7, with an empty HOME and one other run sharing the machine,
took 39.7 minutes and 252.7 minutes of CPU. The second (commit 71fec66) is the shunt of 1.12,
the shorter start and the seven segments above: ``.ci/run`` in a fresh clone of commit 71fec66,
with an empty HOME on an otherwise idle machine, took 33.8 minutes and 228.6 minutes of CPU
(user 227.3, system 1.3). Its pytest took 61 s, and signoff/qsdac.toml ran its benches in
31.7 minutes with up to 14 ngspice runs on the eight cores: dac_function took 20.6 to 21.6
minutes a corner, dac_sine 19.0, dac_step 10.2 to 12.6, dac_static 1.6 to 2.2 and trim 0.5 to
1.6. A second ``.ci/run`` in a fresh clone of commit c508f47, which adds one test, took 35.9
minutes and 245.6 minutes of CPU on the same idle machine and printed the same 21 figures, so two
runs of the same benches differ by about 7 % in CPU. A third, of commit c9a050a, in which the
clock source moved from the decks into the generated stimulus with the same timing, took 34.6
minutes and 238.8 minutes of CPU; sine_sfdr moved from 72.9572 to 72.9569 dBc and settle from
1.1160 to 1.1162 ns, as the order of the netlist's elements changed, and the other 19 figures
stayed the same. The third raised the largest time step of dac_step from 200 ps to 1 ns (two runs side by
side at tt, ``rusage all``). It cut the Newton iterations from 17,162 to 16,280 and the accepted
time points from 4,276 to 3,911, but the analysis took 522 s against 524 s, because the load
time of an iteration rose from 27.7 ms to 29.0 ms, and it was not kept. The budget of
30 minutes and 130 minutes of CPU stays unmet on this machine and is listed in signoff/pending.

The model, the agreement, the flow, the pairs bench, the overlap rows and five planted faults
were then added (commits 10c888e to c82b82b). One run alone at tt takes 35 s of CPU for the model
bench (40 runs in CI), 65 s for the agreement bench (4 runs), 48 s for the pairs bench, and about
2.1 minutes for the flow bench. ``.ci/run`` in a fresh clone of commit c82b82b, with an empty HOME
on an otherwise idle machine, took 32.1 minutes and 211.1 minutes of CPU (user 209.0, system 2.1):
pytest 69 s, signoff/cs_array.toml under a minute, and signoff/qsdac.toml 25.7 minutes for its 27
rows and 4.5 minutes for its five faults, ending in SIGNOFF PASS. It took less CPU than the three
runs above although it ran more, which shows again that the CPU of one CI run cannot judge a
change. It meets the 40 minutes that the design review's R16 sets with the model, agreement, flow
and faults in, and misses the 180 minutes of CPU of R23, which that review already judged out of
reach on this machine; both stay in signoff/pending under ci-time.

2.2 Tighter tolerance
---------------------

``make tight`` runs the level-reading benches at ten times tighter reltol. The operating-point
benches were run at reltol 1e-7 against their usual 1e-6 (schematic, tt). Every figure agreed to
six significant digits: dnl_lsb 7.57e-5, inl_lsb 1.57e-4, superposition_lsb 7.14e-5, trim_code 15,
fs_error_pct 0.2291 against 0.2291. dac_step at reltol 1e-6 gave a settling time of 0.741 ns
against 0.750 ns, and dac_function gave no code error with its worst level 0.0792 LSB off the
endpoint line in both runs (schematic, tt).

``make tight-sine`` ran dac_sine at reltol 1e-6 at commit da5c83b (schematic, tt, 52 minutes of
CPU). Against the run at 1e-5 of section 2.1, sfdr_dbc moved from 72.744 to 72.752 dBc and
power_mw from 5.7702 to 5.7711, within the 0.5 dB that the design review allows.
``python3 benches/levels.py compare`` read the two records period by period. The levels settled
at the end of each period agreed within 2e-5 LSB. The period means differed by at most 0.048 LSB,
and a fit left no more than 0.003 LSB of that difference once two linear terms were removed: the
output edge 0.84 ps later and a gain of 1e-4 on the period means, both at the tighter tolerance.
Neither makes a harmonic, which is why the SFDR held. A comparison of two sine records to
0.01 LSB, such as a segmented record against the single run, must therefore run both at one
tolerance.

``make tight-sine`` then ran the segmented dac_sine at reltol 1e-6 at commit 93bfca7 (schematic
blocks with the extracted array, tt, 137 minutes of CPU for the six segments, 33 minutes on the
cores it shared with one other run of six segments). Against the CI run at 1e-5, sfdr_dbc moved
from 73.084 to 73.058 dBc, error_spur_dbc from -80.089 to -80.073 dBc, image_dbc from -96.89 to
-96.72 dBc and power_mw from 5.8456 to 5.8465. The period means differed by at most 0.048 LSB, as
in the single-run comparison above.

2.3 Trim with the reference current off nominal
-----------------------------------------------

``make trim-iref`` ran the trim bench at tt with IREF at 112 uA and at 90 uA (schematic). The
full scale at code 16 was 4.495 mA and 3.626 mA, the procedure chose codes 1 and 30, and the
trimmed full scale was 3.9925 mA (-0.19 %) and 4.0048 mA (+0.12 %), within the 0.5 % that the
design review asks.

2.4 Crossings
-------------

``make crossings`` runs each block's shortest bench (handoff, bias, trim, dac_static) once at
four corners that the specification's ranges allow beyond the five of CI. The runs were made at
commits 56c3f40 and 93bfca7 (schematic blocks with the extracted array). dac_static and trim at
ff_hot_low and ss_hot_bcs were run again after the fix of 1.11, and the handoff and bias benches
at those two corners separately. Every row was met, as the table shows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Handoff tail, drain, cascode VDS (V)
     - Unit drain, bias bench (V)
     - Trim step (%)
     - DNL, INL, superposition (LSB)
     - Trimmed error (%)
   * - ss, 1.08 V, 0 C, bcs passives
     - 0.490, 0.250, 0.239
     - 0.272
     - 0.737 to 0.751
     - 7.2e-5, 2.1e-4, 7.2e-5
     - 0.50
   * - ff, 1.32 V, 0 C, wcs passives
     - 0.815, 0.325, 0.489
     - 0.333
     - 0.745 to 0.751
     - 6.4e-5, 1.5e-4, 6.3e-5
     - 0.68
   * - ff, 1.08 V, 85 C, bcs passives
     - 0.643, 0.269, 0.374
     - 0.285
     - 0.744 to 0.751
     - 2.3e-4, 2.2e-4, 1.1e-4
     - 0.17
   * - ss, 1.08 V, 85 C, bcs passives
     - 0.530, 0.257, 0.272
     - 0.280
     - 0.740 to 0.751
     - 1.7e-4, 3.3e-4, 1.2e-4
     - 0.30

The first run at ff, 1.08 V, 85 C gave 0.63 LSB of DNL, which led to the fix of 1.11.

2.5 Segmented sine against the single run
-----------------------------------------

dac_sine plays its 64 samples as segments side by side, each from the seed solution and its own
reset, with the sample before the segment as one lead-in sample, and joins their period means.
The first three records below had six segments (12, 12, 10, 10, 10 and 10 samples), the fourth
has seven (10, 10, 10, 10, 8, 8 and 8) and the shorter start of section 2.1. ``make sine-single``
plays the same tone as one run. ``python3 benches/levels.py compare`` read both records period by period (schematic
blocks with the extracted array, tt, reltol 1e-5 for both).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Largest difference of period means
     - sfdr_dbc, single / segments
     - Limit
   * - VCAS branch at 15.6 uA (commit 4e7f1df, schematic array)
     - 0.044 LSB
     - 72.744 / 73.010 dBc
     - 0.01 LSB, 0.3 dB
   * - VCAS branch at 78 uA (commit 56c3f40)
     - 0.029 LSB
     - 72.958 / 73.084 dBc
     - 0.01 LSB, 0.3 dB
   * - the same, three lead-in samples a segment
     - 0.021 LSB
     - 72.958 / 72.961 dBc
     - 0.01 LSB, 0.3 dB
   * - seven segments, one lead-in sample, shorter start (commit 71fec66)
     - 0.030 LSB
     - 72.945 / 72.956 dBc
     - 0.01 LSB, 0.3 dB

The SFDR agrees within 0.3 dB, but the period means do not agree within 0.01 LSB. In the first
attempt a gain drift of up to 65 ppm between the runs came from VCAS settling after the clock
starts (1.10). With the stiffer VCAS the gain difference fell to 15 to 30 ppm, and what remains is
mostly the first tone sample of each segment (0.025 to 0.028 LSB, with the sign of its code less
mid-scale): VCAS, now with a time constant near 24 ns, still remembers the sample before the
lead-in, which is the reset code 512 in a segment and the tone's own sample in the single run.
One lead-in sample is therefore not a steady-state entry to 0.01 LSB. The third attempt gave
each segment three lead-in samples, in a run of the six segments made by a script outside the
project with the functions of benches/transient.py at commit 93bfca7, on the single run's
netlist (commit 56c3f40). The SFDR then agreed within 0.003 dB and the period means within 0.021 LSB, and the
first segment, which the single run also starts, now differed too (0.019 LSB in its second and
third samples): the single run's own first samples carry the same settling of VCAS from its
operating point. Neither record is in steady state to 0.01 LSB for about five samples after its
start, so the comparison needs either a lead-in near ten samples in every segment and in the
single run, or a cascode bias that settles within one sample. It stays listed in
signoff/pending with these three attempts. The fourth record, made after the segments were
shortened to keep each run under 10 minutes of CPU, gave the same 0.030 LSB and an SFDR 0.011 dB
apart, so more joins did not widen the difference. The single run took 45.2 minutes of CPU at
tt, with never more runs than cores on the machine, and the seven segments 61.9 in all.
A fifth record, with four segments of 16 samples and the decap cell (the tree of commit
1554229), again gave 0.030 LSB and an SFDR 0.031 dB apart, with the largest difference in the
first three samples after the junction at sample 48. The single run took 47.3 CPU-minutes
(95,896 iterations) and the four segments 55.1 in all.

2.6 Switching order and gradients
---------------------------------

``make gradients`` computes the endpoint INL and DNL of the whole converter for a gradient of
1 % on the unit currents, from the placement in use (tools/floorplan.py, Python, no simulation).
Linear gradients change by 1 % across the core, quadratic ones by 1 % between the centre and the
edge, and the radial one by 1 % between the centre and the corner units, which is the definition
under which the old centre-outward order gives the 0.73 LSB of the architecture review. The table
gives both orders.

.. list-table::
   :header-rows: 1

   * - Gradient, 1 %
     - INL, centre-outward order (LSB)
     - INL, searched order (LSB)
     - DNL, searched order (LSB)
     - Limit on INL (LSB)
   * - linear in x
     - 0.0055
     - 0.0002
     - 0.0002
     - 0.05
   * - linear in y
     - 0.0050
     - 0.0002
     - 0.0002
     - 0.05
   * - quadratic in x
     - 0.172
     - 0.085
     - 0.166
     - 0.25
   * - quadratic in y
     - 1.390
     - 0.166
     - 0.315
     - 0.25
   * - radial
     - 0.734
     - 0.125
     - 0.241
     - 0.25

The order comes from a greedy start at each of the 31 slots followed by a pairwise swap search,
with a fixed order of trials, and takes 1.1 to 1.5 s of CPU. With 1 % at the edge midpoints
instead of the corners, the radial figures double (1.46 and 0.25 LSB). The quadratic DNL of about
0.31 LSB is set by how far the edge-row groups sit from the centre, which no order can change.

2.7 Drawn array
---------------

``make layout`` draws cs_array with gdstk from the same floor plan: 141.8 um x 117.5 um, a unit
pitch of 4.0 um by 2.4 um, 17 tie rows (one under each pair of mirrored rows, for LU.b), VBN on
Metal2, 74 matched-length Metal3 drain tracks to the top edge, and a VSS mesh of 1.0 um Metal4
columns and 1.6 um Metal5 rows over every tie row, fed from a ring on all four sides. From the
drawn widths and the kit's typical sheet resistances, the script estimates the worst difference
between two units' sources at 4 mA as 0.141 mV, between the centre unit (row 17, column 16) and a
corner unit, against the 0.25 mV that keeps the ground drop below the 1 % quadratic case of 2.6.
A 0.141 mV bowl is about 0.12 % of a unit's current at gm/ID 8.3, so its INL is about a tenth of
the radial figure of 2.6 (near 0.015 LSB); the model will carry the profile.

``signoff run signoff/cs_array.toml`` in the CI run of commit 93bfca7 ended in SIGNOFF PASS: no
DRC violation in the kit's KLayout deck (14 s), an LVS match of 1,156 devices and 39 ports (6 s),
capacitance extraction (2,914 fF of wiring, 6 s), the row drain_excess met at every corner
(70.3 fF to 70.6 fF of wiring on the worst unary drain, extracted), and the planted drain overrun
caught by LVS (5 s). The density and antenna rules were not run. Every whole-circuit bench of
signoff/qsdac.toml simulates the extracted array since the array got its layout key there.

2.8 Model records
-----------------

The model bench and the agreement bench were run with ``signoff sim signoff/qsdac.toml model
agreement -j 5`` at commit 10c888e over every corner and sample of their rows (40 model runs, 4
agreement runs, extracted array with schematic blocks): 32.4 minutes of CPU in all, 7.0 minutes of
wall time. Every row was met. sfdr was lowest at fs_cold sample 8 (67.3 dBc) and sfdr_nyquist at
ss_cold sample 8 (60.8 dBc); sample 8 is the worst at every corner because its unit draws do not
change with the corner. model_inl lay between 0.031 and 0.050 LSB over the 4 samples, and the
cell bench's full-scale current within 0.015 to 0.026 LSB of the whole circuit's. One model run
alone at tt took 35 s of CPU (cell bench 8 s, driver bench 26 s, the model 1 s), and one agreement
run 65 s.

The longer records below were made at commit 15bc1a9 (model, Python, with the parameters named).

* ``make model-yield MODEL_PARAMS=<model run at tt, no mismatch>``: 1,000 draws of 2 % unit
  mismatch on the nominal tt parameters gave SFDR near fs/10 of 72.2 dBc median, 63.3 dBc at the
  1st percentile, 61.2 dBc worst, a yield of 99.8 % at 62 dBc; static mismatch alone gave 72.5,
  63.4 and 61.4 dBc. The architecture's 71 and 61.9 dBc came from the 64-sample record, whose own
  quantisation floor is 72.8 dBc; the same draws on that record give 70.1 and 62.9 dBc.
* ``make model-samples``: the cell bench at tt over 100 transistor mismatch samples, each then
  through the model's static levels, gave INL of 0.52 LSB median and 1.05 LSB worst, DNL of 0.33
  and 0.54 LSB, and SFDR of the static levels near fs/10 of 73.1 dBc median, 64.4 dBc at the 1st
  percentile and 62.7 dBc worst; no sample missed a limit.
* ``make model-codes``: INL and DNL of all 1,024 codes over 1,000 draws of 2 % unit mismatch on
  the synthetic set of model/sweeps.py gave 1.33 LSB and 0.75 LSB worst, none over a limit.
* ``make model-frequency MODEL_PARAMS=<model run at tt, no mismatch>``: SFDR falls from 83.0 dBc
  at 5.0 MHz to 74.1 dBc at 50.0 MHz, limited at every frequency by the switching charge, whose
  spur rises from -88.5 to -73.6 dBc; the image stays below -101 dBc.

2.9 Planted faults
------------------

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project. The
table lists what catches each and what it did when it was made, by hand in a copy or through
signoff at tt.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Seen at tt
   * - switch BP drawn without its multiplier in every cell
     - pair_b
     - pair_difference_lsb 15.2; the model's SFDR near fs/10 fell from 81.8 to 38.8 dBc,
       all of it the pair A/B image
   * - the 1-unit cell's pair-B gates swapped in the top (design review R10)
     - pair_b
     - pair_difference_lsb 1.0
   * - the late PMOS of every driver as wide as its output PMOS
     - handoff_overlap
     - overlap -64 ps
   * - the sample's cell currents replaced by nominal ones in the model (R17)
     - model_inl
     - inl_error_lsb 0.49 and 0.44 at samples 1 and 2, against 0.050 and 0.034
   * - the decoder's phase register loads itself
     - decoder_bench
     - 220,898 failures
   * - the array schematic's unit 5 % wide (R3)
     - LVS of cs_array
     - caught by LVS in a signoff run of signoff/cs_array.toml
   * - the drain lines of the array one column long (earlier)
     - LVS of cs_array
     - caught by LVS

The width error of R3 is planted in the schematic generator, since the drawn array has one unit
PCell for every unit. The whole-circuit benches simulate the extracted drawn array, so a
schematic slip in the array reaches them only through LVS, which catches it.

2.10 Model against the transistors
----------------------------------

dac_step plays 511, 512, 513, 511, 512, 513, 513, so a carry and a plain 1-LSB step land on each
pair and the last code adds a same-code handoff. Its delay runs from CLK at the macro pin (DVDD/2
on the falling edge) to the centroid of the plain step, that is the time of an ideal step with
the same area. The 50 % point of the step was given up, because the handoff
transient of every cell swings the output by several LSB around a 1-LSB step and crosses that
level two or three times. The carry's excess area is its area against an ideal step at the clock
crossing less that of the plain step on the same pair, scaled to the carry's height, which
cancels the delay. Each final value is read 0.5 ns before the next output edge. In the older
ten-code records the handoff at the position of the first carry matched the one five samples later
within 0.0002 LSB ns at tt, ss_cold and ff_cold, so the start from the reset state does not
disturb the first measured step. The table gives the figures of the CI run of commit 1554229
(extracted array, no mismatch); the glitch impulse is the larger excess through the 25 ohm loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, worse carry
     - Delay, pair A / B
     - Carry excess, pair A / B
     - Handoff
     - Glitch impulse
   * - tt
     - 0.756 ns
     - 575.7 / 575.7 ps
     - -0.200 / -0.200 LSB ns
     - -0.0072 LSB ns
     - 0.039 pV s
   * - ss_cold
     - 1.116 ns
     - 830.2 / 830.2 ps
     - -0.197 / -0.196 LSB ns
     - -0.0050 LSB ns
     - 0.039 pV s
   * - ss_hot
     - 1.116 ns
     - 822.5 / 822.6 ps
     - -0.329 / -0.329 LSB ns
     - -0.0078 LSB ns
     - 0.064 pV s
   * - fs_cold
     - 0.927 ns
     - 685.9 / 685.9 ps
     - -0.249 / -0.249 LSB ns
     - -0.0072 LSB ns
     - 0.049 pV s
   * - ff_cold
     - 0.460 ns
     - 447.6 / 447.6 ps
     - -0.141 / -0.141 LSB ns
     - -0.0060 LSB ns
     - 0.028 pV s

``make model-compare RUN=<signoff run folder>`` makes the nominal model runs of tt, ss_cold and
ff_cold beside the run and compares them with its dac_step records, with the error spur of its
dac_sine record at tt, and with the SFDR near fs/10 that the 1,024 superposed levels of its
dac_static records give for each tt sample through the model's 8,192-sample record. The model's
gradient term is left out of the comparison. It is the VSS grid estimate of the drawn array, and
the extracted array holds devices and capacitance but no wire resistance, so no transistor run
holds it. The areas are held to 0.02 LSB ns, the resolution of the driver bench: its charges moved
by up to 0.14 fC (0.018 LSB ns) when its reltol was tightened tenfold. A handoff area below
0.01 LSB ns is therefore bounded rather than checked. The table below is the comparison made from
the CI run of commit 1554229.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Tolerance
     - Result
   * - tt delay, pair A / B
     - 571.0 / 571.1 ps
     - 575.7 / 575.7 ps
     - 10 ps
     - met
   * - tt carry excess, pair A / B
     - -0.193 / -0.193
     - -0.200 / -0.200
     - 0.02
     - met
   * - tt handoff
     - -0.0022
     - -0.0072
     - 0.02
     - met
   * - ss_cold delay, pair A / B
     - 825.4 / 825.6 ps
     - 830.2 / 830.2 ps
     - 10 ps
     - met
   * - ss_cold carry excess, pair A / B
     - -0.296 / -0.297
     - -0.197 / -0.196
     - 0.02
     - missed by 0.099 and 0.101
   * - ss_cold handoff
     - -0.0028
     - -0.0050
     - 0.02
     - met
   * - ff_cold delay, pair A / B
     - 442.0 / 441.9 ps
     - 447.6 / 447.6 ps
     - 10 ps
     - met
   * - ff_cold carry excess, pair A / B
     - -0.136 / -0.136
     - -0.141 / -0.141
     - 0.02
     - met
   * - ff_cold handoff
     - -0.0004
     - -0.0060
     - 0.02
     - met
   * - tt error spur of the tone (bin 21)
     - -84.9 dBc
     - -79.8 dBc
     - 3 dB
     - missed by 5.1 dB
   * - static SFDR near fs/10, tt samples 1 to 8
     - 67.76 to 81.47 dBc
     - 66.90 to 80.81 dBc
     - 1 dB
     - met, at most 0.86 dB apart (sample 8)

Three attempts were made on what missed, each recorded with its table, on the working tree
before commit 1554229 (model runs and block runs on the schematic, against the same dac_step
records). The first two mended the
driver bench's charges (section 1.17) and brought the delay, the handoff and the carry excess at
tt and ff_cold within their tolerances. The third led the sizes run of the driver bench with one
unmeasured edge, because its first opposite-side handoff after the operating point had not
settled at ss_cold and split its charge between the outputs. That removed a charge term of
+0.070 LSB ns from the ss_cold excess and left the whole gap of about 0.10 LSB ns in the skew term,
while the transistor excess barely moves from tt to ss_cold. The size offsets explain about
0.05 LSB ns of it, and no block run separated the rest.

The tone's error spur at tt stays 5 dB below the record. The record less the model, period by
period, is a line plus a cubic of -0.27 LSB over the code range with 0.008 LSB rms left, the same in
the seven-segment and the four-segment record. Three mechanisms were ruled out by runs: the
static levels (the nominal dac_static levels less the model's hold a cubic of -0.0003 LSB), the
output delay (0.1 ps in the difference) and same-side handoffs of the whole array into loaded
outputs with ideal bias (linear in the code, -0.22 to +0.22 fC). The same array run with the real
bias and with codes that change side was not made. Both misses are listed in signoff/pending
(model-excess-ss-cold, model-sine-spur).

The driver bench of section 3.4, which takes each cell's own charges on the whole circuit's draws,
moved these comparisons. The table below sets the step figures of its nominal model runs at tt,
ss_cold and ff_cold (commit c4429ed, extracted array, schematic blocks) against the step record
(``make step-record`` at commit e94a6b3, whose figures equal those of the CI run of commit 1554229),
once at the bench's own reltol and once at ten times tighter reltol (``--at reltol_scale=0.1``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
     - Model, reltol / 10
   * - tt delay, pair A / B
     - 575.7 / 575.7 ps
     - 565.4 / 562.5 ps, missed
     - 566.8 / 566.2 ps, met
   * - tt carry excess, pair A / B
     - -0.200 / -0.200
     - -0.223 / -0.223, missed
     - -0.216 / -0.217, met
   * - tt handoff
     - -0.0072
     - -0.0021, met
     - -0.0004, met
   * - ss_cold delay, pair A / B
     - 830.2 / 830.2 ps
     - 816.5 / 814.8 ps, missed
     - 817.9 / 818.0 ps, missed
   * - ss_cold carry excess, pair A / B
     - -0.197 / -0.196
     - -0.278 / -0.279, missed
     - -0.273 / -0.274, missed
   * - ff_cold delay, pair A / B
     - 447.6 / 447.6 ps
     - 443.0 / 438.1 ps, met
     - 440.2 / 440.4 ps, met
   * - ff_cold carry excess, pair A / B
     - -0.141 / -0.141
     - -0.151 / -0.151, met
     - -0.144 / -0.141, met

The ss_cold carry excess came 0.02 LSB ns closer, which is the fourth attempt at that miss, and the
rest of the gap stays. The delay at tt and ss_cold fell by 5 to 15 ps, and the pairs of one
corner came apart by up to 4.9 ps although the nominal tables hold pair A and pair B within
0.001 fC and 0.02 ps. At ten times tighter reltol both pairs come within 0.6 ps of each other and
the tt rows are met, so the driver bench's resolution sets most of the change. Its gate crossings
move by 3.3 to 4.4 ps at reltol 1e-3 with the default chgtol (section 3.4.5), and a tighter chgtol
costs 32 % more iterations of the array run, which the CPU budget of CI cannot pay. The misses are
listed in signoff/pending (model-step-delay, model-excess-ss-cold).

``make model-compare`` on the CI run of commit 89c4ee5 with these nominal runs and the step record
met 15 of its 24 comparisons: the step rows as in the table above, the tone's error spur at tt
-85.0 dBc against -79.8 dBc (missed by 5.2 dB, as before), and the static SFDR of all eight tt
samples within 0.86 dB (sample 8, 67.76 against 66.90 dBc), the same as in the run of commit
1554229, since neither the cell bench's currents nor dac_static moved.

2.11 Decoupling and the supply network
--------------------------------------

The decap cell holds 180 pF of inverted sg13_lv_nmos gate on DVDD and 20 pF on AVDD (12.8 fF/um2
at 1.2 V and tt, ``make decap`` at commit c2e8a17, schematic). The table gives its capacitance and gate leakage at
the three corners of the bench, each at its own supply (1.2 V at tt, 1.32 V at ff_cold, 1.08 V at
ss_hot).

.. list-table::
   :header-rows: 1

   * - Supply
     - Gate area
     - Capacitance, tt / ff_cold / ss_hot
     - Leakage, tt / ff_cold / ss_hot
   * - DVDD to VSS
     - 14,080 um2
     - 180 / 189 / 171 pF
     - 6.3 / 32 / 1.3 uA
   * - AVDD to VSS
     - 1,560 um2
     - 20.0 / 20.9 / 18.9 pF
     - 0.69 / 3.6 / 0.14 uA

The leakage at tt adds 8.4 uW. ``make supply`` plays the tone of dac_sine at tt with the draws of
CI sample 8, once with AVDD, DVDD and VSS each behind 1 nH and 0.5 ohm from ideal sources (the
loads and pads stay on the board's supply and ground) and once with ideal supplies, in the four
segments of dac_sine. It was run on the working tree just before commit 1554229, whose netlist
and benches differed from that commit only in comments of the decap cell and in dac_sine's own
time-out (extracted array, schematic blocks and decap). The network's ring cost about 2.6 times
the time points of the ideal run (18,414 against 7,003 accepted in the first segment), about
43 CPU-minutes a segment as the process table showed them, since the network deck's own control
block leaves out ``rusage all``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Network
     - Ideal supplies
   * - DVDD less VSS at the pins, worst droop in a period / before the next edge
     - -21.2 / -3.0 mV
     -
   * - AVDD less VSS, worst droop / before the next edge
     - -26.0 / -1.5 mV
     -
   * - VSS against board ground, worst bounce / before the next edge
     - +76.6 / +2.2 mV
     -
   * - SFDR of the 64-sample tone
     - 67.57 dBc
     - 67.63 dBc
   * - Largest error spur (bin 14)
     - -67.57 dBc
     - -67.63 dBc
   * - Image at fs/2 - fin
     - -73.58 dBc
     - -73.65 dBc
   * - Supply power
     - 5.83 mW
     - 5.83 mW

The difference record, network less ideal period by period, stays below -104.6 dBc at every bin
but the tone's own (worst at bin 21). Its image bin is -112.8 dBc and its DC bin -111.5 dBc. The
tone's own bin is -72.4 dBc, which is a gain of +113 ppm and a timing 3.1 ps earlier than with
ideal supplies. That part is linear in the code, moves neither a harmonic nor the image, and the
trim takes up the gain, so it is not counted as a spur of the supplies. VSS therefore stays one
pin. The droop of DVDD stays within the 30 mV of the architecture at every edge of the tone.

2.12 Cost of CI counted
-----------------------

Every ngspice run of the benches now ends with ``rusage all``, and benches/spicerun.py appends the
process's own CPU time to each log, because the analysis time of the kit's ngspice is elapsed time
and grows with the load of the machine (a run sharing its core printed 17.8 s against 8.9 s of
CPU). ``python3 tools/cost.py build/signoff/qsdac`` sums both over the runs of each bench and
corner. Commit 0e1afd5 was exported to a scratch folder, given the same ``rusage all`` lines, and
run bench by bench at tt beside 3 to 12 other ngspice runs on the eight cores. The current column
was run in the same way on the working tree before commit 1554229, which includes the block decap
(6 more circuit equations); every whole-circuit run has the extracted array. The table gives iterations, time points (rejected among them) and the
CPU of the whole ``signoff sim`` command.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Iterations, 0e1afd5
     - Iterations, now
     - Time points (rejected), now
     - CPU minutes, 0e1afd5
     - CPU minutes, now
   * - handoff
     - 10,474
     - 10,474
     - 4,630 (41)
     - 0.29
     - 0.22
   * - dac_static
     - 1,309
     - 1,317
     - 0
     - 1.19
     - 1.09
   * - trim
     - 282
     - 283
     - 0
     - 0.54
     - 0.56
   * - dac_function
     - 23,305
     - 18,799
     - 5,904 (1,258)
     - 11.41
     - 10.00
   * - dac_step
     - 17,444
     - 12,982
     - 4,064 (851)
     - 8.65
     - 6.69
   * - dac_sine
     - 122,489
     - 108,865
     - 34,633 (7,391)
     - 59.9
     - 55.1
   * - pairs
     -
     - 369
     - 0
     -
     - 0.81
   * - model
     -
     - 4,562
     - 950 (172)
     -
     - 0.80
   * - agreement
     -
     - 2,663
     - 0
     -
     - 1.36
   * - flow
     -
     -
     -
     -
     - 2.32
   * - decoder
     -
     -
     -
     - 0.10
     - 0.10

dac_step plays 7 codes in place of 10 (section 2.10), which removed 4,462 iterations a run (26 %);
its present column comes from the CI run of commit 1554229, whose iterations do not depend on the
load, and its CPU from a run at tt beside two others. dac_function plays 11 codes in place of 14. Codes 480, 992 and 511 were dropped, since the unary
cells weigh the same and the transistor bench sees only how many are on, which 32, 512 and 1023
already show, and the decoder's own testbench checks the thermometer of every code. That removed
4,506 iterations a run (19 %). dac_sine plays four segments of 16 samples in place of seven, which
removed 13,624 iterations (11 %). Each segment takes 13 to 14 CPU-minutes, which is over the
10 minutes a run of the architecture's budget, but it starts with the other long benches and ends
before them on eight cores. The segmented record differs from the single run by 0.030 LSB in its
period means and 0.031 dB in SFDR, the same as with seven segments, since the difference lies in
the first three samples after each junction.

Each planted fault was run alone, in a copy of the project with its patch, as the one check that
it aims at (``signoff run CONFIG --only =CHECK --items=ROW -j 1``, as the faults check runs it).

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Iterations
     - CPU minutes
     - Wall minutes
   * - pair_b_swap
     - pair_b
     - 369
     - 0.97
     - 1.0
   * - switch_bp_width
     - pair_b
     - 459
     - 1.00
     - 1.0
   * - model_nominal_currents
     - model_inl (4 samples)
     - 10,680
     - 6.37
     - 6.6
   * - decoder_phase_stuck
     - decoder_bench
     -
     - 0.10
     - 0.1
   * - driver_no_overlap
     - handoff_overlap (5 corners)
     - 53,504
     - 1.62
     - 1.9
   * - cs_array_drain_overrun, unit_width
     - lvs
     -
     - 0.07 each
     - 0.1 to 0.2

The model bench grew from 35 to about 50 CPU-seconds a run with the driver bench's integrators and
lead edge (section 1.17 and 2.10), about 10 CPU-minutes over its 40 runs in CI.

``.ci/run`` in a fresh clone of commit 1554229, with an empty HOME on an otherwise idle 8-core
machine, took 34.8 minutes and 224.3 CPU-minutes (user 221.9, system 2.3), against 32.1 and 211.1
for commit c82b82b in an earlier session. pytest passed 350 tests in 82 s, signoff/cs_array.toml
ended with SIGNOFF PASS, and signoff/qsdac.toml met its 27 rows in 1,634 s and caught its five
faults in 318 s, then ended with SIGNOFF PASS. ``make cost RUN=<that run>`` sums the CPU of
every ngspice process in it: dac_sine 54.6, dac_function 49.7, dac_step 33.6, model 33.3,
dac_static 14.2, trim 9.2, agreement 6.2 and pairs 0.8 CPU-minutes (handoff's runs, made by
signoff itself, carry no CPU line). The whole stays above the 180 CPU-minutes that design review
R23 judged out of reach on this machine, and that row stays listed (ci-time).

Commit c2e8a17 moved the step and crossing measurements into benches/measure.py and gave the
supply run's network deck its rusage line. ``.ci/run`` in a fresh clone of it, with an empty HOME on
an otherwise idle 8-core machine, took 32.7 minutes and 210.1 CPU-minutes (user 208.0, system 2.1)
and printed the same figures as the run of commit 1554229, every row met and every fault caught.
The two runs differ by 14 CPU-minutes on the same benches, as much as the cuts of this section,
which is why iterations and not CPU judge a change.

The driver bench that takes each cell's own charges (section 3.4) is the addition of commits
ee088b6 to 89c4ee5, with the output capacitance against voltage (section 2.14), and it was paid for
by three cuts in the same change: CI's dac_step plays the first five codes of the step record,
which the settle row needs, and the seven-code record became ``make step-record``; dac_function
turns on the binary cells in three codes in place of five (benches/stimulus.py says why every
binary cell still moves a level); and the cell bench solves its five points in one continuation.
The table gives each at tt alone, in Newton iterations and the CPU of its ngspice runs, before and
after, from ``tools/cost.py`` on runs of the working trees of those commits beside at most three
other ngspice runs (CPU varies by about 20 % with that load).

.. list-table::
   :header-rows: 1

   * - Change, bench at tt
     - Runs in CI
     - Iterations before
     - Iterations after
     - CPU s before
     - CPU s after
   * - each cell's own charges: array run of nine edges, sizes run on nominal models, model bench
     - 40
     - 5,259
     - 4,669
     - 33.1
     - 50.2
   * - output capacitance at four levels, small_signal run
     - 40
     - 112
     - 196
     - 0.5
     - 0.6
   * - cell bench in one continuation, in the model and agreement benches
     - 44
     - 908
     - 237
     - 9.2
     - 3.9
   * - dac_step, first five codes of the record
     - 5
     - 12,982
     - 10,139
     - 290
     - 235
   * - dac_function, three binary codes in place of five
     - 5
     - 18,799
     - 15,938
     - 362
     - 313

Over CI's runs the four changed benches took the iterations below. The figures before are those of
``signoff sim signoff/qsdac.toml dac_step model``, ``agreement`` and ``dac_function`` on the tree
of commit 0b9720c, whose benches are those of commit c2e8a17, and the figures after those of the
CI run of commit 89c4ee5. The other benches did not change, and their iterations do not depend on
the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations, c2e8a17
     - Iterations, 89c4ee5
     - CPU minutes in the CI run of 89c4ee5
   * - model (40 runs)
     - 247,630
     - 249,746
     - 41.2
   * - dac_function (5 corners)
     - 95,049
     - 80,579
     - 28.3
   * - dac_step (5 corners)
     - 66,060
     - 51,573
     - 18.6
   * - agreement (4 samples)
     - 10,680
     - 8,148
     - 3.6

``make cost`` on the CI run of commit 89c4ee5 summed 752,449 Newton iterations over every ngspice
run of the signoff run, against 781,822 for commit c2e8a17 (its unchanged benches from the same run
and the four changed ones from the runs above), 3.8 % fewer. ``.ci/run`` in a fresh clone of commit
89c4ee5, with an empty HOME on an otherwise idle 8-core machine, took 24.5 minutes and 159.3
CPU-minutes (user 157.8, system 1.5): pytest passed 496 tests, signoff/cs_array.toml ended with
SIGNOFF PASS, and signoff/qsdac.toml met its 27 rows in 1,165 s and caught its five faults in 206 s,
then ended with SIGNOFF PASS. The machine ran faster than in the earlier CI runs: dac_sine took
37.3 CPU-minutes for the same 108,865 iterations against 54.6 in the CI run of commit 1554229,
dac_static 9.1 against 14.2 and trim 6.2 against 9.2, about 0.68 times the CPU for the same work.
At that ratio the unchanged benches took what they did before, and the change moved the CPU of
the four changed benches from about 83.5 minutes of this run's speed (their 1554229 figures times
0.68) to 91.7: the model bench grew by about 18.5 minutes, since its array run costs about 13 ms
an iteration against 2 ms for the sizes run that it replaced, and the three cuts paid about 10.
Scaled back to the speed of the earlier runs, this CI run would have taken about 222 to 236
CPU-minutes, at or over the 224 of the budget, while its Newton iterations fell 3.8 %. The
measured 159.3 CPU-minutes are within the budget, but the budget's margin in CPU is gone, so this
is listed in signoff/pending (ci-time), and a further addition must be paid for in CPU as well as
in iterations.

``make cost`` on the CI run of commit 4cd41f1, which changed only documents and a comment of the
decoder, summed the same 752,449 iterations, bench by bench. That ``.ci/run``, in a fresh clone
with an empty HOME on an 8-core machine, took 52.5 minutes, and its ngspice runs took 308
CPU-minutes by their own CPU lines (the handoff runs print none). The total CPU of the whole
``.ci/run`` was not measured. For the same iterations dac_sine took 78.0 CPU-minutes against 37.3
in the run of commit 89c4ee5 and 54.6 in that of commit 1554229, so this machine ran the same work
at about 2.1 and 1.4 times their CPU. In CPU this run was over the 224 minutes of the budget,
which stays listed in signoff/pending (ci-time).

2.13 Model against the transistors at one mismatch sample
---------------------------------------------------------

The comparison of section 2.10 holds the model's dynamic terms against transistor runs without
mismatch. This one plays the tone of dac_sine with the draws of CI sample 8 and sets the dynamic
error of the whole circuit beside the model's, each from the same draw. The transistor error is
the tone's period means less the superposed dac_static levels of the same codes, so the static
mismatch of the draw drops out. The model error is the model's period means less its held levels,
that is its edge and delay terms, with the parameters of the model bench of the same corner and
sample and without the gradient term. HD2, HD3 and the image at fs/2 - fin of both error spectra
are compared in dBc of each side's fundamental, and each row is held to 3 dB.

``make model-compare-sample`` runs every bench at one CI sample as signoff's header of that sample
would (the kit's mismatch sections and ``.option seed=8``), since signoff runs samples only two
or more at a time. The near-Nyquist tone is 31 cycles of 64 with the phase that the ideal codes of
dac_sine use. Because 31 and 7 are both prime to 64, it plays the same 64 codes in another order
and has the same ideal SFDR of 72.76 dBc. Each tone is played in the four segments of dac_sine.
``make model-compare-sample-table`` forms the table from the run folders alone, so a model run
with another driver bench can be compared with the same transistor records by setting
``SAMPLE_MODEL_RUNS``. The command fails when a row misses.

The corner runs were made at commit 6d40e71 (``QSDAC_SEGMENT_WORKERS=1 make -j2
model-compare-sample-tt model-compare-sample-fs_cold SAMPLE_JOBS_fs_cold=2``, extracted array with
schematic blocks and decap), and the table at commit 45be9c6. The draws are those of CI: dac_static
gave an INL of 0.72785 LSB at tt, the inl_mismatch figure of tt sample 8, and the model bench an
SFDR near fs/10 of 66.974 dBc at fs_cold, the sfdr figure of fs_cold sample 8. The tone at tt
gave 67.63 dBc, the SFDR of the ideal-supply run of section 2.11. The runs cost as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations
     - CPU minutes
   * - tone near fs/10, tt
     - 110,226
     - 36.0
   * - tone near fs/10, fs_cold
     - 119,082
     - 38.6
   * - tone near Nyquist, fs_cold
     - 119,131
     - 38.6
   * - dac_static, tt / fs_cold
     - 1,332 / 1,379
     - 0.77 / 0.82
   * - model bench, tt / fs_cold
     - 5,418 / 6,286
     - 0.55 / 0.65

The first table gives the comparison as it was first made, with the driver bench of commit
0b9720c (attempt 1 below). Three of its nine rows are within 3 dB.

.. list-table::
   :header-rows: 1

   * - Tone, bin
     - Model
     - Transistors
     - Difference
     - Result
   * - tt, 7 cycles, HD2 (bin 14)
     - -89.1 dBc
     - -85.8 dBc
     - -3.3 dB
     - missed
   * - tt, 7 cycles, HD3 (bin 21)
     - -83.2 dBc
     - -83.8 dBc
     - +0.6 dB
     - met
   * - tt, 7 cycles, image (bin 25)
     - -92.9 dBc
     - -76.1 dBc
     - -16.8 dB
     - missed
   * - fs_cold, 7 cycles, HD2 (bin 14)
     - -87.8 dBc
     - -83.6 dBc
     - -4.2 dB
     - missed
   * - fs_cold, 7 cycles, HD3 (bin 21)
     - -82.9 dBc
     - -87.7 dBc
     - +4.8 dB
     - missed
   * - fs_cold, 7 cycles, image (bin 25)
     - -90.5 dBc
     - -75.8 dBc
     - -14.7 dB
     - missed
   * - fs_cold, 31 cycles, HD2 (bin 2)
     - -84.3 dBc
     - -90.6 dBc
     - +6.2 dB
     - missed
   * - fs_cold, 31 cycles, HD3 (bin 29)
     - -78.8 dBc
     - -80.2 dBc
     - +1.5 dB
     - met
   * - fs_cold, 31 cycles, image (bin 1)
     - -87.6 dBc
     - -77.0 dBc
     - -10.6 dB
     - missed

The transistor tones themselves gave the figures below. SFDR, error spur and image are those
that dac_sine prints, of the record against the line through its codes, so they hold the static
mismatch of the draw. The last four columns are those of the dynamic error alone.

.. list-table::
   :header-rows: 1

   * - Tone
     - SFDR
     - Error spur
     - Image
     - Dynamic spur
     - Dynamic HD2 / HD3 / image
   * - tt, 7 cycles
     - 67.63 dBc
     - -67.63 dBc (bin 14)
     - -73.64 dBc
     - -76.09 dBc (bin 25)
     - -85.8 / -83.8 / -76.1 dBc
   * - fs_cold, 7 cycles
     - 67.05 dBc
     - -67.05 dBc (bin 14)
     - -73.23 dBc
     - -75.81 dBc (bin 25)
     - -83.6 / -87.7 / -75.8 dBc
   * - fs_cold, 31 cycles
     - 65.44 dBc
     - -65.44 dBc (bin 2)
     - -73.85 dBc
     - -77.00 dBc (bin 1)
     - -90.6 / -80.2 / -77.0 dBc

Attempt 1, the driver bench of commit 0b9720c. The image was the largest bin of every
transistor error, 10.6 to 16.8 dB above the model's. The command splits each error near fs/10 by
least squares into an offset, a gain on the held level and a delay of the step, each common to
both pairs and alternating with the pair. It put the image in a gain that alternates with the
pair, of about 330 ppm of the held level, against 3 ppm in the model. The term is not static:
pair B's levels at codes 0 and 1023 differ from pair A's by at most 0.0056 LSB at tt and 0.0061
LSB at fs_cold in the same draw (``make model-compare-sample-pairs``), where 330 ppm would take
0.17 LSB. It does not follow the step either, since the image stays at -75.8 and -77.0 dBc from
fs/10 to near Nyquist, where a timing term would rise by 9.4 dB. That driver bench gave every
switch of a side the same charge and drew its own driver mismatch (section 1.18), so the model
had no such term.

Attempt 2, the driver bench of section 3.4, which takes each cell's own charges per pair and side
on the whole circuit's draws. The model runs were made with ``signoff sim
build/model-compare-sample.toml sample_model`` at tt and fs_cold on the working tree of commit
1057587 and compared with the same transistor records. The first comparison of this attempt
played the model's samples on the other pairs from the transistor tone (section 1.19), which
flipped the sign of every alternating term, and the table below is the one made after that was
mended (commit c5c150e). The pair gain of the model is now 244 ppm against 325 to 335 ppm,
and pair B's steps lag pair A's by 0.7 to 0.8 ps in the model against 0.6 ps, both with the same
sign as in the transistors.

Attempt 3, the same model runs at ten times tighter reltol (``--at reltol_scale=0.1``), to find
whether the driver bench's resolution sets what is left. It moved no row by more than 0.8 dB.

.. list-table::
   :header-rows: 1

   * - Tone, bin
     - Transistors
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - tt, 7 cycles, HD2 (bin 14)
     - -85.8 dBc
     - -89.1 dBc, missed
     - -88.4 dBc, met
     - -88.5 dBc, met
   * - tt, 7 cycles, HD3 (bin 21)
     - -83.8 dBc
     - -83.2 dBc, met
     - -83.2 dBc, met
     - -83.4 dBc, met
   * - tt, 7 cycles, image (bin 25)
     - -76.1 dBc
     - -92.9 dBc, missed
     - -78.9 dBc, met
     - -78.9 dBc, met
   * - fs_cold, 7 cycles, HD2 (bin 14)
     - -83.6 dBc
     - -87.8 dBc, missed
     - -85.9 dBc, met
     - -86.0 dBc, met
   * - fs_cold, 7 cycles, HD3 (bin 21)
     - -87.7 dBc
     - -82.9 dBc, missed
     - -81.6 dBc, missed by 3.1 dB
     - -81.6 dBc, missed by 3.1 dB
   * - fs_cold, 7 cycles, image (bin 25)
     - -75.8 dBc
     - -90.5 dBc, missed
     - -78.8 dBc, missed by 0.01 dB
     - -78.8 dBc, met
   * - fs_cold, 31 cycles, HD2 (bin 2)
     - -90.6 dBc
     - -84.3 dBc, missed
     - -94.9 dBc, missed by 1.3 dB
     - -94.9 dBc, missed by 1.3 dB
   * - fs_cold, 31 cycles, HD3 (bin 29)
     - -80.2 dBc
     - -78.8 dBc, met
     - -80.2 dBc, met
     - -80.2 dBc, met
   * - fs_cold, 31 cycles, image (bin 1)
     - -77.0 dBc
     - -87.6 dBc, missed
     - -81.3 dBc, missed by 1.3 dB
     - -82.1 dBc, missed by 2.1 dB

With each cell's own charges the three largest other bins of each error near fs/10 (27, 11 and 23)
agree within 1 dB, and the split leaves 0.031 to 0.038 LSB rms in the model against 0.033 to
0.034 LSB in the transistors. Three rows still miss after the three attempts: HD3 near fs/10 at
fs_cold, where the model is 6.1 dB above the transistors although it agrees within 0.6 dB at tt,
and HD2 and the image of the tone near Nyquist, where the model is 4.3 and 4.3 to 5.1 dB low. The
model's pair gain is 1 to 3 dB short of the transistors' at both corners, which accounts for the
image near Nyquist. They are listed in signoff/pending (model-sample-dynamics).

The segment junctions limit the resolution. The segmented record differs from the single run by up
to 0.03 LSB in the three samples after each of its four junctions (section 2.5). Those twelve
samples add about -104 dBc to a bin if they add at random and up to -93 dBc if they add in phase,
so the near-Nyquist HD2 of -90.6 dBc is uncertain by a few dB. The pair split of the near-Nyquist
tone is refused, because there each step is nearly twice the level and the basis has a condition
number of 41. Not run: the split of a tone without mismatch, other samples, and the transistor
tones at tighter reltol.

2.14 Output capacitance against voltage
---------------------------------------

The small_signal run of the driver bench measures the capacitance of a 32-unit cell steered onto
its output, of one steered away from it, and of the bare output bus at several output levels. It
was first run at eight levels, from AVDD - 0.15 V to AVDD + 0.025 V in steps of 25 mV, and CI's
bench measures four of them, as the end of this section gives. Each output is fed from its level through 1 ohm
and takes an AC current of 1 A, and its capacitance is the imaginary part of 1/V over 2 pi f,
averaged over 10 to 50 MHz. The level is set by alter after the two noise analyses, and every AC
analysis solves its own operating point. The feed was 25 ohm before, which held the ON cell's node
3.1 mV below its level. The table goes into dynamics.json as c_out_f.by_voltage, and the three
values at AVDD - 0.05 V stay beside it under their old keys.

The table below is the one that the nominal model run at tt of commit ccae0b1 wrote (schematic
cells and bias, no mismatch). The bus is a linear capacitor in the kit, so its column is flat.
Over the output swing the capacitance per unit falls with rising voltage, by 3.4 % when the unit
is steered onto the output and by 1.5 % when it is steered away.

.. list-table::
   :header-rows: 1

   * - Output voltage
     - Bus
     - Per unit on
     - Per unit off
     - All 1,023 units on, with the bus
   * - 1.050 V
     - 150.0 fF
     - 1319.4 aF
     - 939.0 aF
     - 1499.7 fF
   * - 1.075 V
     - 150.0 fF
     - 1306.2 aF
     - 935.4 aF
     - 1486.3 fF
   * - 1.100 V
     - 150.0 fF
     - 1293.8 aF
     - 931.8 aF
     - 1473.6 fF
   * - 1.125 V
     - 150.0 fF
     - 1282.1 aF
     - 928.2 aF
     - 1461.5 fF
   * - 1.150 V
     - 150.0 fF
     - 1270.8 aF
     - 924.7 aF
     - 1450.0 fF
   * - 1.175 V
     - 150.0 fF
     - 1259.9 aF
     - 921.2 aF
     - 1438.9 fF
   * - 1.200 V
     - 150.0 fF
     - 1249.4 aF
     - 917.7 aF
     - 1428.1 fF
   * - 1.225 V
     - 150.0 fF
     - 1239.2 aF
     - 914.3 aF
     - 1417.7 fF

At AVDD - 0.05 V the value per unit on moved from 1272.1 aF to 1270.8 aF with the new feed, as the
slope of the table and the former 3.1 mV offset predict.


The capacitance term of each period is the charge that each output's capacitance takes as the
output moves from its previous voltage to its present one, the integral of C(V) dV, with C(V) of
the present code's units on and off. C(V) is linear between the points of the table, so the
integral is exact for the table. A constant C gives the former term -R (C_p dI_p - C_n dI_n), and
the tests check both that and the analytic charge of a C linear in V. The model refuses an output
voltage outside the table.

A part of C that is linear in V takes the same charge on both outputs and cancels in P less N.
What remains is the difference of the on and off slopes, weighted by the units that change side
with the voltage, and the curvature of the table. Both give a charge in the change of the cube of
the output voltage, which lands on the third harmonic and grows with frequency.


The transistor record is dac_sine at tt with no mismatch, four segments, extracted array, from
decks written at commit 0b9720c (SFDR 72.98 dBc), with its levels read by this branch. The model
records are the period means of the nominal model runs at tt, one made at commit 0b9720c and one
at commit ccae0b1, each evaluated by ``python3 model/residual.py <tone run> <model run>`` of
commit d365868, with ``--constant`` for the constant C of the values at AVDD - 0.05 V. The cubic
is that of the record less the model, fitted as a line plus a cubic in the code scaled to -1 to +1
over 0 to 1023, in LSB at the end of the range, and the rms is what that fit leaves. The table
below gives the results.

.. list-table::
   :header-rows: 1

   * - Record
     - Error spur (bin 21)
     - Cubic of record less model
     - Rms left
   * - Transistors
     - -79.82 dBc
     -
     -
   * - Model, constant C, commit 0b9720c
     - -84.90 dBc
     - -0.2735 LSB
     - 0.0085 LSB
   * - Model, constant C, commit ccae0b1
     - -84.90 dBc
     - -0.2735 LSB
     - 0.0086 LSB
   * - Model, C(V), commit ccae0b1
     - -84.85 dBc
     - -0.2692 LSB
     - 0.0084 LSB

The voltage dependence of the output capacitance does not explain the cubic. It raises the model's
error spur by 0.05 dB and removes 0.0043 LSB (1.6 %) of the cubic, so the model stays 5.03 dB
below the transistor record and a cubic of -0.269 LSB is left. In the model bench's own
8,192-sample tone near fs/10 the capacitance mechanism rose from -128.2 dBc to -110.0 dBc and the
SFDR fell from 82.37 to 82.35 dBc, and near Nyquist the mechanism moved from -124.1 to -123.3 dBc.
The constant-C row of commit ccae0b1 matches that of commit 0b9720c within 0.0001 LSB, so neither
the new feed nor the rerun moved the other parameters. Because a line and a cubic in the code
leave only 0.008 LSB rms, what is left is a function of the code itself. A charge proportional to
a voltage step depends on the change of the code from one period to the next instead, and differs
between the rising and the falling half of the tone at the same code.


The eight AC analyses each solve an operating point of about 25 iterations. The table below gives
the small_signal run and the whole model bench at tt, from ``python3 tools/cost.py`` on the two
model runs above. The CPU seconds were measured beside four and five ngspice processes of other
runs on the eight cores, so only the iterations compare.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Iterations, 0b9720c
     - Iterations, ccae0b1
     - CPU seconds, 0b9720c
     - CPU seconds, ccae0b1
   * - small_signal
     - 112
     - 308
     - 0.53
     - 0.70
   * - model bench, four ngspice runs
     - 5,259
     - 5,455
     - 34.4
     - 32.1

Over the 40 model runs of CI the table adds about 7,800 iterations and 7 CPU-seconds. The bench was then cut to four of the levels, AVDD - 0.15, - 0.10, - 0.05 and + 0.025 V. Evaluated on the table of the run above, the four levels gave the model's tone error within 0.002 dB of the eight and its SFDR near fs/10 within 0.002 dB. The small_signal run at tt then took 196 iterations, 84 more than before the table, about 3,400 over the 40 model runs of CI.


The model bench was run at tt only. The other corners and the mismatch samples of CI were not run,
and neither was ``make model-compare``. The table spans 50 mV more swing than a 4 mA full scale
needs, and a cell bench full scale more than 50 % above nominal would make the model refuse its
output voltages.

2.15 Model figures with each cell's own charges
-----------------------------------------------

In both CI mismatch samples that were run, the 31 unary cells now hold 31 different tables of
each kind, where the old bench gave them one. Their middle-level charges spread by 0.32 and
0.38 fC (same side) and by 0.54 and 0.56 fC (opposite side, standard deviations over cells and
switches), and the same-side charge is set by the timing of a cell's pair A against its pair B,
with P-N differences below 0.001 fC. The old bench gave every unary cell of sample 1 same-side
charges of +0.17 fC into P and -0.41 fC into N, one draw's P/N asymmetry, and in sample 2 -0.11
and -0.78 fC. With the end levels as means, the same-side charge of a 32-unit cell on the nominal
models is +0.002 to +0.0035 fC, against -0.062 fC before.

The model's figures are compared below, from model.txt of the model runs of commit 0b9720c and of
commit ee088b6 (extracted array, schematic blocks). INL and DNL did not change.

.. list-table::
   :header-rows: 1

   * - Run
     - SFDR near fs/10
     - SFDR at Nyquist
     - Image near fs/10
     - Image at Nyquist
   * - tt, 0b9720c
     - 82.37 dBc
     - 74.89 dBc
     - -100.65 dBc
     - -101.92 dBc
   * - tt, ee088b6
     - 82.46 dBc
     - 75.08 dBc
     - -97.91 dBc
     - -92.54 dBc
   * - tt sample 1, 0b9720c
     - 72.20 dBc
     - 65.82 dBc
     - -87.84 dBc
     - -75.91 dBc
   * - tt sample 1, ee088b6
     - 72.94 dBc
     - 67.21 dBc
     - -101.61 dBc
     - -90.56 dBc
   * - tt sample 2, 0b9720c
     - 74.22 dBc
     - 63.20 dBc
     - -96.74 dBc
     - -90.73 dBc
   * - tt sample 2, ee088b6
     - 74.35 dBc
     - 72.05 dBc
     - -84.47 dBc
     - -82.81 dBc
   * - ss_cold, ee088b6
     - 81.41 dBc
     - 73.95 dBc
     - -97.81 dBc
     - -91.93 dBc
   * - ss_hot, d0b7e28
     - 80.19 dBc
     - 72.57 dBc
     - -97.98 dBc
     - -92.36 dBc
   * - ff_cold, ee088b6
     - 83.42 dBc
     - 76.09 dBc
     - -98.02 dBc
     - -92.73 dBc
   * - fs_cold, ee088b6
     - 81.86 dBc
     - 74.56 dBc
     - -97.82 dBc
     - -92.02 dBc

At tt without mismatch the image figures are those of the codes themselves (-98.95 and -92.95 dBc
for ideal cells), and the error image of all mechanisms together fell from -113.6 and -96.4 dBc to
-116.6 and -119.0 dBc. The switching charge spur at Nyquist fell from -69.8 and -66.1 dBc to -74.5
dBc in both samples, the level of the nominal run, since the old per-size asymmetry acted on all 31
unary cells at once. The pair A/B difference spur near fs/10 rose in sample 2 from -95.9 to -84.0
dBc, because each cell now has its own pair A against pair B charges and skews, which the old bench
did not measure.

The NRZ figures of the sign-off rows over CI's 40 model runs are set beside the old ones below,
from model.txt of ``signoff sim signoff/qsdac.toml model`` on the tree of commit 0b9720c and of the
signoff run of commit 89c4ee5 (extracted array, schematic blocks, fixed-seed samples 1 to 8). The
worst sample of each corner is named in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR near fs/10, worst / median, before
     - after
     - SFDR near Nyquist, worst, before
     - after
     - Image near Nyquist, highest, before
     - after
   * - tt
     - 68.3 (8) / 73.2 dBc
     - 67.8 (8) / 73.6 dBc
     - 61.9 (8) dBc
     - 64.3 (8) dBc
     - -75.9 dBc
     - -78.0 dBc
   * - ss_cold
     - 67.6 (8) / 72.1 dBc
     - 68.0 (8) / 72.5 dBc
     - 60.4 (2) dBc
     - 61.8 (8) dBc
     - -73.6 dBc
     - -71.3 dBc
   * - ss_hot
     - 69.6 (7) / 72.8 dBc
     - 70.2 (8) / 74.2 dBc
     - 61.5 (1) dBc
     - 65.5 (8) dBc
     - -75.0 dBc
     - -71.6 dBc
   * - ff_cold
     - 67.4 (8) / 73.0 dBc
     - 66.8 (8) / 73.2 dBc
     - 61.3 (8) dBc
     - 63.4 (8) dBc
     - -78.6 dBc
     - -78.2 dBc
   * - fs_cold
     - 67.0 (8) / 72.5 dBc
     - 67.1 (8) / 72.6 dBc
     - 61.6 (2) dBc
     - 63.0 (8) dBc
     - -75.1 dBc
     - -76.6 dBc

The sfdr row's worst moved from 66.97 dBc (fs_cold sample 8) to 66.76 dBc (ff_cold sample 8), and
the sfdr_nyquist row's from 60.39 dBc (ss_cold sample 2) to 61.76 dBc (ss_cold sample 8), both met.
The mechanism table of the new worst sample and of the nominal tt run is given below, before and
after (nominal tt from the model runs of commits 0b9720c and c4429ed). Static mismatch still sets
SFDR near fs/10. The pair A/B difference rose from -100.7 to -78.9 dBc near fs/10 in ff_cold
sample 8, because each cell now carries its own pair A against pair B charges and skews, and near
Nyquist the switching charge and the pair difference now stand within 4 dB of static mismatch.
Without mismatch the pair difference fell from -110.2 and -96.4 dBc to -126.8 and -119.4 dBc, and
the output capacitance rose from -128.2 to -110.0 dBc near fs/10 with its voltage dependence.

.. list-table::
   :header-rows: 1

   * - Mechanism, spur near fs/10 / near Nyquist (dBc)
     - ff_cold sample 8, before
     - after
     - tt nominal, before
     - after
   * - static mismatch
     - -67.3 / -63.1
     - -67.3 / -63.1
     - none / none
     - none / none
   * - gradient (VSS grid)
     - -94.1 / -89.9
     - -94.1 / -89.9
     - -94.9 / -90.8
     - -94.9 / -90.8
   * - output impedance
     - -175.0 / -172.6
     - -175.0 / -172.6
     - -173.4 / -171.0
     - -173.4 / -171.0
   * - driver skew
     - -99.9 / -98.0
     - -98.5 / -94.8
     - -103.1 / -99.1
     - -102.2 / -98.2
   * - switching charge
     - -85.2 / -75.6
     - -85.9 / -75.7
     - -84.2 / -74.4
     - -84.3 / -74.5
   * - output capacitance
     - -128.5 / -124.4
     - -109.8 / -122.5
     - -128.2 / -124.1
     - -110.0 / -122.8
   * - pair A/B difference
     - -100.7 / -90.6
     - -78.9 / -79.9
     - -110.2 / -96.4
     - -126.8 / -119.4
   * - noise (estimate)
     - -111.0 / -107.4
     - -111.0 / -107.4
     - -110.7 / -107.2
     - -110.7 / -107.2
   * - total, SFDR
     - 67.4 / 61.3
     - 66.8 / 63.4
     - 82.4 / 74.9
     - 82.4 / 75.1

3. Benches
==========

This section describes how each command bench runs its decks and reads its results. The rows
that the benches feed are in signoff/qsdac.toml, and the figures of their runs are in section 2.

3.1 Operating points of the whole circuit
-----------------------------------------

Every whole-circuit command bench runs its decks in a folder of its own with one ngspice thread,
and appends the process's CPU time to each log after ``rusage all``. An operating-point deck holds
CLK low, so every driver's master latch holds its state and the output latch passes it. Each
master latch node is tied through 1 kohm to the Q source of its own level, which sets the state
without ``.nodeset``, since ngspice drops nodesets when it falls back to gmin stepping. At the
solution those resistors carry no current.

A deck solves one code or a continuation. Node CODE carries the code in volts, and the Q sources
of static_drive.inc follow it. In a continuation VINDEX is swept by ``.dc`` over 0, 1, 2 and on,
and tables of the index set CODE, TRIMCODE and HOLD, so each point starts from the solution of
the one before. Every new analysis in an ngspice session starts from zero and the nodesets again,
and within a ``.dc`` sweep only its first point does, so itl2 is raised to the 100 iterations of
itl1. A sweep reaches every later code through a held point, at which the drivers are moved to
the new code while the other nodes are kept at their nodeset values, and then solves that code
free. Every switch gate is checked against its code at every point, held or free, before a level
is used.

gmin is set to 1e-15. ngspice ends gmin stepping with gmin on every node, and 1e-12 S at the
gates of 1,160 unit sources draws 0.7 nA through the VBN filter resistor at 85 C, which moved VBN
by 69 uV and the full scale by 0.05 % whenever one point fell back to gmin stepping. rshunt puts
1e-14 S from every node to ground. Without it the free point after a held one at code 352 (tt,
extracted array) ended in a singular matrix at internal nodes of switches that are off, and the
sweep had to start again through a transient operating point. With 1e-15 S the same happened at
code 768. The internal gates of the unit sources then draw 5 pA through the VBN filter, a gain of
6 ppm, which the endpoint line takes out.

dac_static solves the held-out codes first and the codes of the linearity second, each sweep from
the seed's nodesets, so that a state jump carried along one sweep shows as a superposition error.
trim solves code 1023 at 27 C and 1.2 V from scratch, in a deck written from the corner's header
with only its temperature and supplies replaced, then the untrimmed and trimmed points at the
corner in one sweep from the nodesets of that first solution. pairs solves codes 0 and 1023 on
each pair.

3.2 Transient benches
---------------------

dac_function, dac_step and dac_sine run benches/dac_<name>.sp with the corner's header and cells.
The first operating point starts from nodesets that a solve of the same circuit at code 512
gives, because ngspice otherwise falls back to gmin stepping, which takes minutes on the whole
circuit. The code sequences and read times are in benches/stimulus.py, from which
tools/netlists.py writes the PWL includes. Each level is read from the load currents through the
0 V sense sources, 0.5 ns before the next output edge.

dac_step plays the first five codes of the step record (511, 512, 513, 511, 512), which put the
511-to-512 carry on each pair, and prints the settling time of the worse one. ``make
step-record`` plays the whole seven-code record at tt, ss_cold and ff_cold, which adds a plain
step on each pair and a same-code handoff, and prints the delay, carry excess and handoff areas
of section 2.10 beside the settling time.

dac_sine plays the 64-sample tone as the segments of stimulus.SINE_SEGMENTS side by side, each in
a folder of its own and led in by the sample before it, and joins their period means.
QSDAC_SEGMENT_WORKERS limits how many run at once on a shared machine, and ``make sine-single``
plays the whole record in one run as the reference for the segments. ``python3 benches/levels.py
compare RUN RUN`` compares two records of the tone period by period.

3.3 Model and agreement benches
-------------------------------

The model bench runs the cell bench and the driver bench in its run folder, with the corner's
header and the sample's seed, reads the two parameter files they write (static.json and
dynamics.json), and evaluates the model. No whole-circuit run is read. Each parameter file
carries the corner and seed of the bench that wrote it, which must equal the run's own, and
model.txt names the files with them beside the table of spurs by mechanism. Every array of the two
files is per cell in the order of the floor plan's CELLS, with the switches of a cell in the order
AP, AN, BP, BN, and keys that the model does not read are allowed.

``make model-compare`` sets the model beside the transistor records of a signoff run and the step
record (section 2.10), with the model's gradient term set to zero: it is the VSS grid estimate of
the drawn array, and the extracted array carries devices and capacitance but no wire resistance,
so no transistor run holds it. ``make model-compare-sample`` does the same at the draws of one CI
sample (section 2.13).

The agreement bench holds the model's INL against the whole circuit's at 64 codes that no
parameter came from. The whole circuit's levels come from one static continuation through code 0,
the 64 codes and code 1023, so both INLs are read against the endpoint line of their own end
codes. The 64 codes are drawn once with a fixed seed from the codes that dac_static does not
solve. draw_check_lsb compares the full-scale current of output P of both at code 1023, which
shows that the cell bench's units took the same mismatch draws as the whole circuit: other draws
would move it by about 0.6 LSB, matched ones by the cells' own devices only.

3.4 Driver bench
----------------

The driver bench (benches/dynamics.py) gives the Python model its dynamic parameters at the
corner and sample of a model run, and writes them to dynamics.json. The model bench runs it after
the cell bench in the same folder. It makes the three ngspice runs listed below, in this order.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Mismatch draws
     - Gives
   * - small_signal
     - bias and trim DAC at trim code 16, four unary cells with one unit device of m = 32 each
     - the sample's, bias first as in the macro
     - VBN and VCAS for the other runs, output capacitance, noise
   * - sizes
     - two copies of one cell of each size with their own drivers and unit devices, clock buffer
     - none, the corner's nominal models
     - level step of each size and kind
   * - array
     - clock buffer, the 72 drivers and 36 cells in the order of the top level, one unit device of
       m = units for each cell
     - the whole circuit's, behind draw stubs
     - each cell's charges at the middle level, its offset, skew and delay

VBN and VCAS are sources at the operating point of the small_signal run in the sizes and array
runs. Every transient runs at reltol 1e-3 times reltol_scale. Each output of each cell reaches
its held level through its own 0 V source, whose current is integrated on a 1 pF capacitor in the
deck (section 1.17 of the design notes), and every charge, centroid and end level is read from
these integrals.

3.4.1 Array run
~~~~~~~~~~~~~~~

The clock buffer drives all 72 drivers, with the 120 fF clock wires of the top level. All cells
take the same Q sources, which move in 60 ps from the start of each rising clock edge, so every
measured falling edge follows a rising edge that loads its data. Both outputs of every cell are
held at AVDD - 0.05 V, half way between the two levels of the model's tables, so the level step of
the sizes run enters there with no weight. The conducting switch moves as the table shows. Edge 1
is a lead edge and is not measured, and the other eight make every (entering switch, kind) pair
once.

.. list-table::
   :header-rows: 1

   * - Edge
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Leaving
     - BN
     - AP
     - BP
     - AN
     - BN
     - AP
     - BN
     - AN
     - BP
   * - Entering
     - AP
     - BP
     - AN
     - BN
     - AP
     - BN
     - AN
     - BP
     - AP
   * - Kind
     - opposite
     - same
     - opposite
     - same
     - opposite
     - opposite
     - same
     - opposite
     - same

The lead edge is needed. In an array run alone at ss_cold on the working tree before commit ee088b6
and in the model run at tt of that commit (nominal models, extracted array), the handoff at edge 1
differed from the same handoff at edge 5 by 0.089 fC in the charge of a 32-unit cell and by 0.32 ps
in its gate crossing at ss_cold, and by 0.014 fC at tt.

3.4.2 Mismatch draws
~~~~~~~~~~~~~~~~~~~~

With the kit's mismatch sections and .option seed, each kit device instance takes the next draws
of the sample's sequence as the deck is expanded. The top level expands XBIAS, XTRIM and XARRAY
(the extracted array in sign-off runs) first, then XCLK, then XDRVA, XDRVB and XCELL of every cell,
and XDECAP last. The array run stands a stub in for every kit device ahead of the clock buffer,
a 1e15 ohm resistor from node DRAWS to ground whose value holds as many agauss calls as the device
takes draws. The clock buffer, drivers and cells then take the whole circuit's draws, and the
unit devices follow them at the end of the deck.

The draws of one instance of each kit device are given below. They were found with the tt mismatch
sections and seed 5 by comparing the operating point of probe devices behind one real instance
with that behind stubs of 0 to 30 calls, and exactly one count matched each time. A MOS device
evaluates the four agauss calls of all six instance lines of its subcircuit, inactive .if
branches included, so its count does not depend on w, l, m or the extracted areas.

.. list-table::
   :header-rows: 1

   * - Kit device
     - Draws
   * - sg13_lv_nmos, sg13_lv_pmos
     - 24
   * - rsil, rhigh, rppd
     - 3
   * - cap_cmim
     - 2
   * - cparasitic
     - 0

The bench counts the kit devices of each instance ahead of XCLK in the cells' netlist it is given
($SIGNOFF_NETLIST), so the extracted array counts as drawn. It fails on a kit device that the
table does not hold, on a random function in a line of the project's own subcircuits, and on a top
level whose drawing instances from XCLK on do not come in the order of the array run. At commit
ee088b6 the stubs take 30,685 draws: 925 for the bias, 2,016 for the trim DAC and 27,744 for the
1,156 units of the array. tests/test_dynamics.py runs probe devices behind the real bias, trim DAC
and a three-unit extracted array, and behind their stubs, and requires the same currents, and
different ones behind stubs one draw short. The array run spends about 4.5 CPU-seconds before its
analysis with the 1,300 stubs, as the old array run did without them.

3.4.3 Sizes run
~~~~~~~~~~~~~~~

The sizes run holds two copies of one cell of each size with their own drivers. Copy H has output
P at AVDD and output N at AVDD - 0.1 V, and copy L has them the other way round. The clock buffer
carries the clock inputs of the 48 absent drivers as 3.05 fF on CLKD and 2.27 fF on CLKDB each.
The conducting switch starts on BN, a lead edge hands the current to AP, and two measured edges
hand it AP to BP (same side) and BP to AN (opposite side). Both copies of a size share one offset,
the mean of their two opposite-side handoffs, so that the level moves their charges and not their
step. The level step of a size and kind is the charge with the output the cell ends on at AVDD
and the other at AVDD - 0.1 V less the charge with the levels swapped, which is the high copy's
charge less the low copy's.

The sizes run uses the corner's nominal models. A draw of its own would put that draw's P/N and
A/B asymmetry into the level step of every cell of a size, and two copies with their own draws
would leave the difference of two draws. On nominal models the two copies differ in their levels
alone. At tt the level step of the opposite-side charge is 1.868 fC for 32 units and 0.091 fC for
1 unit, and that of the same-side charge is below 0.0001 fC at every size (commit ee088b6, model
run at tt, extracted array).

3.4.4 Definitions
~~~~~~~~~~~~~~~~~

The fields of dynamics.json are defined below, in SI units, with cells in the order of
netlists.CELLS and switches in the order AP, AN, BP, BN. Each window runs for 5 ns from 1 ns before
the falling edge of the clock source and ends before the next rising edge. Each ideal step runs
from the output's mean current over the first 0.5 ns of the window to its mean current over the
last 0.5 ns. Charges carry the sign of the output current (into the pin).

.. list-table::
   :header-rows: 1

   * - Field
     - Definition
   * - offset_s
     - Per cell, the mean time from the entering gate's DVDD/2 crossing to the centroid of the
       differential current step over the cell's four opposite-side handoffs (array run).
   * - skew_s
     - Per cell and switch, the time from the falling edge of the clock source to the entering
       gate's crossing in the opposite-side handoff into the switch, plus the cell's offset, less
       the mean of all 144 entries.
   * - delay_s
     - The mean of the same 144 times, from CLK at the macro pin crossing DVDD/2.
   * - charge_middle_c
     - Per kind, cell and switch, the charge into the output the cell ends on less that into the
       other output, each beyond an ideal step at the entering gate's crossing plus the cell's
       offset, both outputs at AVDD - 0.05 V (array run).
   * - charge_other_middle_c
     - The charge into the other output alone, as above.
   * - level_step_c
     - Per size and kind, the level step of the sizes run.
   * - charge_same_c, charge_opposite_c
     - [cell][switch][level], charge_middle_c plus half the level step of the cell's size at level 0
       and less half of it at level 1. The level is that of the output the cell ends on, AVDD or
       AVDD - 0.1 V (level_v), with the other output at the other level.
   * - c_out_f
     - The fixed part is the bare output bus wire. per_unit_on and per_unit_off are what one unit
       adds to an output when steered onto it or away from it, at AVDD - 0.05 V and as the mean of
       10 to 50 MHz (small_signal run). The fixture's 1 pF pad is not included.
   * - noise_a2_hz
     - An estimate from .noise, the mean one-sided PSD of the differential output current at full
       scale from 1 to 50 MHz (small_signal run, noise_spectrum has the points).

Since the step of every handoff sits at the cell's mean offset, the opposite-side charge at the
middle level holds the departure of that handoff's own centroid from the cell's mean, -2 I
(t_centroid - t_gate - offset) for a cell current I. Current crossings are not used, because
gate-drain feedthrough of a few hundred uA and the make-before-break plateau at half current move
them by tens of ps with the time step.

The noise difference of the two cells holds twice one cell's own noise (units, cascode, switch),
which scales with the 1,023 units at full scale. Their sum adds four times the bias noise that both
cells take in phase through the mirror, which scales with the square of the units. Above about
15 MHz the sum falls slightly below the difference, and the bias noise is taken as zero wherever
it does.

3.4.5 Numerical resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~

The end levels of each ideal step were first read from the written points, which lie up to 2 ns
apart late in a window, while the current still settles by about 30 nA there. The table compares
the same-side charge of a 32-unit cell read both ways in runs of the working tree before commit
ee088b6 (tt, nominal models, extracted array). The reltol 1e-4 and chgtol runs are three-edge
array runs with the same cells.

.. list-table::
   :header-rows: 1

   * - Run
     - End levels from the points
     - End levels as 0.5 ns means
   * - array run, reltol 1e-3, BP, AN, BN, AP
     - -0.061, -0.065, -0.065, -0.037 fC
     - +0.0035, +0.0030, +0.0030, +0.0021 fC
   * - three edges, reltol 1e-3, BP
     - -0.061 fC
     - +0.0035 fC
   * - three edges, reltol 1e-4, BP
     - -0.004 fC
     - +0.0060 fC
   * - three edges, reltol 1e-3 and chgtol 1e-15, BP
     - -0.002 fC
     - +0.0060 fC

The end levels from the points moved the charge by 0.03 fC with the placement of the points alone
(AP enters at the last edge, whose points lie differently), which is most of the 0.06 fC by which
the old sizes run's charges moved at reltol_scale 0.1. With the means, the charge lies within
0.0025 fC of the reltol 1e-4 run, and means over 0.25 ns and over 1 ns give the same value within
0.0015 fC.

The time step holds the error of each charge to reltol times the larger of the charge and chgtol,
and the default chgtol of 1e-14 C exceeds the charge of most nodes of the drivers. chgtol 1e-15
brought the gate crossings within 0.22 ps of the reltol 1e-4 run, against 3.3 to 4.4 ps with the
default, for 32 % more iterations. It is not used, since the run is already over its CPU target.

The bench was run at tt at the first two CI mismatch samples with reltol_scale 0.1 (commit
ee088b6, extracted array) beside the same runs at reltol_scale 1. Each cell's P-N difference is
half its middle-level charges into AP and BP less those into AN and BN, and its A-B difference
half those into AP and AN less those into BP and BN. The table gives the larger figure of the two
samples.

.. list-table::
   :header-rows: 1

   * - Difference
     - Spread over the cells
     - Moved, largest
     - Moved, rms
   * - same-side P-N
     - 0.0002 fC
     - 0.0022 fC
     - 0.0009 fC
   * - same-side A-B
     - 0.52 fC
     - 0.0026 fC
     - 0.0013 fC
   * - opposite-side P-N
     - 0.61 fC
     - 0.086 fC
     - 0.037 fC
   * - opposite-side A-B
     - 0.72 fC
     - 0.12 fC
     - 0.063 fC

The spread is the standard deviation over the 36 cells. The opposite-side differences are the
departures of each switch's centroid from the cell's mean, and they moved because the centroids
themselves moved by up to 0.66 ps against each other, while the skews moved by up to 0.62 ps,
the offsets by up to 1.3 ps, delay_s by 2.9 ps and the level step of 32 units by 0.019 fC. The
model's SFDR near fs/10 and at Nyquist moved by at most 0.05 dB (72.94 to 72.97 and 67.21 to 67.23
dBc in sample 1, 74.35 to 74.33 and 72.05 to 72.09 dBc in sample 2). The tight runs took 8,568 and
8,560 iterations and 85 CPU-seconds each.

3.4.6 Cost
~~~~~~~~~~

The options timed for the budget are listed below, as ngspice iterations and CPU seconds of the
run named. The single runs were made on the working tree before commit ee088b6 at tt on the nominal
models, beside up to eight other ngspice runs on the eight cores, and their CPU varies by about
20 % with that load. The three-edge array runs (lead edge and two handoffs) serve to compare the
simulator options.

.. list-table::
   :header-rows: 1

   * - Run and option
     - Iterations
     - CPU s
     - Result
   * - array, nine edges
     - 3,248
     - 41 to 51
     - in use
   * - array, three edges
     - 1,118
     - 18 to 20
     - reference for the rows below
   * - data edges on the clock edges
     - 1,114
     - 21.9
     - no gain
   * - abstol 1e-10, vntol 1e-5
     - 1,083
     - 18.7
     - 3 % fewer iterations, charges within 0.0001 fC, not used
   * - trtol 30
     - 713
     - 13.4
     - offsets moved by 9 to 12 ps, refused
   * - chgtol 1e-13
     - 744
     - 14.4
     - offsets moved by 11 to 12 ps, refused
   * - chgtol 1e-15
     - 1,474
     - 23.0
     - closer to reltol 1e-4, over the budget
   * - reltol 1e-4
     - 2,127
     - 28.2
     - reference for resolution
   * - method=trap
     - 823
     - 15.0
     - same-side charges of 7 to 24 fC and offsets off by up to 1.4 ns, refused
   * - bypass 0 or 1, itl4 6 or 25
     - 1,118
     - 18
     - no change
   * - sizes, two copies, lead edge and four handoffs
     - 1,753
     - 10.3
     - level steps within 0.0003 fC of the row below
   * - sizes, two copies, lead edge and two handoffs
     - 1,072
     - 5.5
     - in use
   * - cells, three .dc sweeps (commit 0b9720c)
     - 908
     - 9.2
     -
   * - cells, one .dc continuation
     - 601
     - 6.4
     - currents within 3e-9 and conductances within 0.12 % of the three sweeps
   * - cells, one continuation from bias nodesets
     - 237
     - 3.9
     - in use, currents within 7e-7, conductances within 0.11 %, gm/ID within 1e-4
   * - cells, with nodesets on the unit drains too
     - 336
     - 4.6
     - slower

The whole model run at tt and at the first two CI mismatch samples is given below, from
tools/cost.py on the runs of commit 0b9720c and of commit ee088b6 (extracted array, schematic
blocks). The other corners were run without mismatch on commit ee088b6, ss_hot on commit d0b7e28,
which changes only the descriptions in dynamics.json, and not on commit 0b9720c. The array run
took 3,178 to 3,347 iterations at every corner and sample, and the cell bench 170 to 884, most at
fs_cold, where the solver fell back to gmin stepping twice (once at tt).

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations, 0b9720c
     - Iterations, ee088b6
     - CPU s, 0b9720c
     - CPU s, ee088b6
   * - tt
     - 5,259
     - 4,669
     - 33.1
     - 50.2 to 58.7
   * - tt sample 1
     - 5,519
     - 4,699
     - 35.6
     - 51.0
   * - tt sample 2
     - 5,348
     - 4,717
     - 33.5
     - 50.0
   * - ss_cold
     -
     - 5,557
     -
     - 52.6
   * - ss_hot
     -
     - 5,679
     -
     - 52.3
   * - ff_cold
     -
     - 4,664
     -
     - 49.8
   * - fs_cold
     -
     - 6,010
     -
     - 53.8

The iterations fell by 11 to 15 %, while the CPU time grew by a half to three quarters, since an
iteration of the array run evaluates 2,530 PSP devices in about 13 ms where one of the old sizes
run evaluated 430 in about 2 ms. The nine edges of the array run cost about 3,250 iterations
whatever the options above, and the target of about 42 CPU-seconds for a model run at tt is
missed by 8 to 17 s.


3.5 Cell bench
--------------

The cell bench (benches/cells.py) runs ahead of the driver bench in every model run and gives the
model its static parameters in static.json: every cell's current on each pair, its output
conductance and the units' gm/ID. The deck holds the macro's bias, trim DAC and array, expanded
first and in the order of the top level, so that the units take the same mismatch draws as in the
whole circuit. The cells follow without their drivers. Their gates are held at the rails by
sources, and each cell reaches output P through a 0 V source of its own, which reads its current.
The cells' own devices (cascode and switches) therefore draw other values than in the whole
circuit, where the drivers come between them.

One .dc continuation of an index source solves the five points listed below, each from the
solution of the one before. The first starts from nodesets on the bias nodes, and pair B comes
last, since all its switches turn over at once. Output N is held at AVDD throughout.

.. list-table::
   :header-rows: 1

   * - Index
     - Pair on
     - Output P
     - Unit gates
     - Gives
   * - 0
     - A
     - AVDD - 0.05 V
     - VBN
     - current_a, the reference level v_ref
   * - 1
     - A
     - AVDD - 0.1 V
     - VBN
     - conductance, with indices 0 and 2
   * - 2
     - A
     - AVDD
     - VBN
     - conductance
   * - 3
     - A
     - AVDD - 0.05 V
     - VBN - 1 mV
     - gm/ID
   * - 4
     - B
     - AVDD - 0.05 V
     - VBN
     - current_b

The conductance is the slope of a line through the three pair A levels. A source between the
bias's VBN and the array moves every unit gate by -1 mV, the same as a 1 mV rise of the unit
sources without body effect, which gives the units' gm/ID. The model turns the VSS grid's source
voltages into each cell's current error with it. Every row of the table is checked against the
output, gate and unit gate levels of its index before a current is used.

3.6 Supply run
--------------

``make supply`` plays the dac_sine tone at one mismatch sample twice, with ideal supplies and with
AVDD, DVDD and VSS each behind a series inductance and resistance, and prints the droop at the
macro's pins and the spectrum of the difference between the two records. signoff runs samples
only two or more at a time, so the bench runs without samples and sets the kit's mismatch
sections and the sample's seed in the header itself, as signoff's header of that sample does.

3.7 Cost of a run
-----------------

``make cost RUN=<run folder>`` reads every ngspice log beside its deck under spec/BENCH/CORNER,
segment folders included, and sums the lines of ``rusage all`` and the process CPU time for each
bench and corner. The analysis time of ``rusage`` is elapsed time in the kit's ngspice, so it
grows with the load of the machine. Decks that signoff runs itself (handoff, bias) have no CPU
line and are shown with "-".

3.8 Tools
---------

The table lists the scripts under tools/ and what each writes.

.. list-table::
   :header-rows: 1

   * - Script
     - Target
     - Output
   * - netlists.py
     - ``make netlists``
     - spice/cs_array.spice, spice/qsdac.spice, benches/static_drive*.inc, benches/latch_ic.inc and
       benches/stimulus_*.inc, which are generated and must not be edited
   * - tables.py
     - ``make tables``
     - gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at VDS = vdd / 2 for several lengths, an FO4
       inverter delay at each corner, and the unit source and cascode at their own bias
   * - floorplan.py
     - ``make gradients``
     - the net of every unit in the 32 x 32 core, a check that the committed switching order is
       the one the search gives, and the INL and DNL of the gradient profiles
   * - plots.py
     - ``make plots``
     - the datasheet's curves from the runs of the last ``signoff run``
   * - cost.py
     - ``make cost``
     - the Newton iterations, time points and CPU of every ngspice run of a run folder
