Driver bench
============

1 Design
--------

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

2 Array run
-----------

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

3 Mismatch draws
----------------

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

4 Sizes run
-----------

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

5 Definitions
-------------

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

6 Numerical resolution
----------------------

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

7 Cell bench
------------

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

8 Cost
------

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

9 Results
---------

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
