========================================================
Voltage dependence of the output capacitance
========================================================

1. Measurement
==============

The small_signal run of the driver bench measures the capacitance of a 32-unit cell steered onto
its output, of one steered away from it, and of the bare output bus at eight output levels, from
AVDD - 0.15 V to AVDD + 0.025 V in steps of 25 mV. Each output is fed from its level through 1 ohm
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

2. Model
========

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

3. Comparison with the transistor tone
======================================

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

4. Cost
=======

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

5. Not done
===========

The model bench was run at tt only. The other corners and the mismatch samples of CI were not run,
and neither was ``make model-compare``. The table spans 50 mV more swing than a 4 mA full scale
needs, and a cell bench full scale more than 50 % above nominal would make the model refuse its
output voltages.
