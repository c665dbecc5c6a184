===============
qsdac Datasheet
===============

1. Description
==============

qsdac is a 10-bit, 100 MS/s current-steering DAC hard macro for IHP SG13G2. Its differential
current output drives 25 ohm to AVDD on each side, with 1 pF of pad capacitance, and it feeds the
Mach-Zehnder modulator driver of an optical-link transceiver. The five MSBs are thermometer coded
onto 31 unary cells of 32 LSB, and the five LSBs drive binary cells of 16, 8, 4, 2 and 1 LSB.

Every cell is an NMOS cascoded current source of sg13_lv devices followed by a quad switch. The
two differential pairs of a cell, A and B, take turns: at every falling CLK edge the conducting
switch hands the cell's current to a switch of the other pair, on the side the data selects. Each
cell therefore makes exactly one transition per sample whatever the code, and the switching error
of a cell depends only on its present bit. The drivers make the handoff before they break it, so
from the first falling CLK edge after power-up one switch of every cell is always on and the tail
never collapses. Before that edge a cell can have every switch off (section 3). The decoder is
delivered as synthesisable SystemVerilog and has been placed and routed with the kit's standard
cells.

Figures below name the run that made them and say whether they come from the Python model, the
schematic, or the schematic with the drawn current-source array extracted (capacitance only).

2. Pins
=======

The macro's pins are listed in the table below. Q[143:0] come from the decoder, which is placed
beside the macro and is not part of the analog netlist.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - AVDD
     - supply
     - bias and trim DAC, 1.08 to 1.32 V; 20 pF of decoupling to VSS on chip
   * - DVDD
     - supply
     - switch drivers and clock buffer, 1.08 to 1.32 V; 180 pF of decoupling to VSS on chip
   * - VSS
     - supply
     - ground of every block, and the return of the output current
   * - IREF
     - output
     - reference current of 100 uA drawn out of the macro by the user; the pin sits about
       0.5 to 0.85 V below AVDD
   * - TRIM[4:0]
     - input
     - full-scale trim, static CMOS levels to AVDD; code 16 is nominal
   * - CLK
     - input
     - 100 MHz sample clock; the output changes at its falling edge
   * - Q[4k+3:4k]
     - input
     - BN, BP, AN, AP of cell k from the decoder (k = 0 to 30 are the unary cells, 31 to 35 the
       binary cells of 1 to 16 LSB)
   * - IOUTP, IOUTN
     - output
     - differential current output, 25 ohm to AVDD on each side

The decoder's own pins are D[9:0] (offset binary, code 512 at mid scale), CLK, RST_N (active low,
asynchronous; it holds code 512 on pair A) and Q[143:0].

3. Timing
=========

The decoder samples D at the rising CLK edge and launches Q at the next rising edge. The drivers'
master latches take Q while CLK is high and pass it to the switches at the falling edge, so a code
reaches the output at the falling edge 1.5 cycles after the edge that sampled it. The table gives
the timing figures and their sources.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Latency, sampling edge to output edge
     - 1.5 clock cycles (15 ns at 100 MS/s)
     - decoder and drivers by design; dac_function and dac_step read every code there
   * - D change window
     - D changes between 0.1 ns and 2.0 ns after a rising edge and is sampled at the next one
     - decoder constraints of the OpenROAD flow, met at the slow and fast corners with 5 %
       derate (setup slack 2.755 ns, hold slack 0.134 ns, CI run of commit 1554229)
   * - Q valid before the falling edge
     - 1.0 ns, with Q held 0.5 ns past it
     - decoder constraints of the OpenROAD flow (budget of the drivers' master latches)
   * - CLK falling edge at the pin to the switch gates (DVDD/2)
     - 509 ps at tt
     - driver bench (dynamics.py) of the model run at tt, commit 15bc1a9, schematic, mean of
       the 144 gates
   * - CLK falling edge at the pin to the centroid of a 1-LSB output step (load current)
     - 576 ps at tt, 448 ps at ff_cold to 830 ps at ss_cold
     - the seven-code dac_step of the CI run of commit 1554229, extracted array; ``make
       step-record`` at commit e94a6b3 gave the same at tt, ss_cold and ff_cold
   * - Settling to 0.5 LSB after a 511-to-512 step
     - 0.76 ns at tt, 1.12 ns worst (ss_cold)
     - dac_step, CI runs of commits 1554229 and 89c4ee5
   * - Glitch impulse of the 511-to-512 carry beyond a plain 1-LSB step, differential
     - 0.039 pV s at tt, 0.064 pV s worst (ss_hot)
     - the seven-code dac_step of the CI run of commit 1554229; the carry's excess area (-0.20 LSB
       ns at tt) through 25 ohm

The decoder's reset is asynchronous and must be released clear of a rising CLK edge, as the
benches do half way to the first rising edge.

From power-up until the first falling CLK edge the drivers hold the state that their latches
powered up in, and a cell can have every switch off. That edge turns every such cell on at once
and kicks VBN, which recovers through the 100 kohm, 35 pF bias filter, so the full scale is far
outside the specification's 3 % for microseconds and settles to 0.5 LSB only tens of
microseconds after the clock first runs. The bias settles over a similar time after power-up.
CLK must run, with RST_N low, for that time before the output is used. The whole-circuit
transient benches start from the latch states of a running clock, and no run of the project has
measured this wait.

4. Performance of the transistor circuit
========================================

The figures below come from the ``signoff run`` of ``.ci/run`` at commit 1554229, whose figures
the CI run of commit 89c4ee5 repeated: the schematic blocks with the drawn current-source array
extracted, no mismatch unless stated. The glitch impulse comes from the seven-code step sequence,
which CI played until commit e94a6b3. The README's table of results lists every row of the later
run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Resolution
     - 10 bits
   * - Sample rate
     - 100 MS/s
   * - Full-scale current (each side)
     - 4 mA, trimmed within 0.61 %
   * - DNL, corners / 8 mismatch samples
     - 0.0002 LSB / 0.40 LSB
   * - INL, corners / 8 mismatch samples
     - 0.0003 LSB / 0.73 LSB
   * - Settling to 0.5 LSB, 511 to 512
     - 1.12 ns worst (ss_cold)
   * - Glitch impulse of the major carry beyond a plain step, tt / worst
     - 0.039 / 0.064 pV s (ss_hot)
   * - SFDR, 10.9 MHz tone, tt, 64 samples
     - 73.0 dBc (ideal sequence 72.8 dBc)
   * - Largest spur of the circuit's own error, tt
     - -79.8 dBc (third harmonic)
   * - Image at fs/2 - fin, tt
     - -96.3 dBc
   * - Supply power, tt
     - 5.85 mW
   * - Supply
     - 1.08 to 1.32 V, 0 to 85 C

The SFDR of a 64-sample record sits at the quantisation floor of its codes, so the largest spur
of the period means less the ideal levels is given beside it. The step response at tt on the
extracted array is shown below for the carry on each pair (dac_step in the CI run of commit
1554229, ``make plots PLOTS=step``).

.. image:: plots/step_tt.png

5. Linearity and SFDR from the model
====================================

5.1 Model
---------

The Python model (model/dac.py) computes the output of every code and the spectrum of an
8,192-sample coherent tone at 0 dBFS, near fs/10 (9.998 MHz) and near Nyquist (48.840 MHz), from
parameters that block benches measure at the same corner and mismatch sample:

* the cell bench (benches/cells.py): the bias, trim DAC and drawn array, expanded in the order of
  the top netlist so that the units take the whole circuit's mismatch draws, with the cells held
  by their gates; it gives each cell's current on pair A and on pair B, its output conductance,
  and the units' gm/ID, which turns the VSS grid's source voltages of the drawn array into each
  cell's gradient error;
* the driver bench (benches/dynamics.py): the clock buffer with all 72 drivers and 36 cells, on
  the whole circuit's mismatch draws, hands each cell's current through all eight pairs of
  entering switch and kind (same side or opposite side) and gives each cell's switching charge
  per pair and side and each gate's timing; a sizes run on the corner's nominal models gives the
  dependence of the charge on the output levels; AC runs at four output levels give the
  code-dependent output capacitance and its dependence on voltage; .noise of two unary cells on
  one bias gives an estimate of the output noise (section 7), added as a seeded sequence.

The devices that the macro expands ahead of the clock buffer (bias, trim DAC and array) are
replaced in the driver bench by stubs that take exactly their mismatch draws, so every driver and
cell of the bench draws as in the macro without the cost of simulating the array again. The cell
bench's own cascodes and switches still take other draws than in the macro, where the drivers
come between them.

The model's INL agrees with the transistors' at 64 codes that no parameter came from: at most
0.050 LSB over the 4 fixed-seed samples at tt, against a limit of 0.2 LSB (agreement bench,
CI runs of commits 1554229 and 89c4ee5, extracted array). The cell bench's full-scale current lies
within 0.026 LSB of the whole circuit's in the same runs, which shows the same unit draws; other
draws would move it by about 0.6 LSB.

The model's dynamic terms were compared with transistor tones played with the draws of CI sample
8 (design notes, section 2.13), each error taken as the period means less the same draw's static
levels. Near fs/10 the model's HD2, HD3 and image lie within 3 dB of the transistors' at tt and
its HD2 at fs_cold; HD3 at fs_cold is 6.1 dB high, and near Nyquist HD2 and the image are 4.3 dB
low. The transistor image, the largest bin of the dynamic error at -76 to -77 dBc, comes from a
gain of pair B over pair A of about 330 ppm of the signal, of which the model holds 244 ppm.

5.2 SFDR and linearity over corners
-----------------------------------

The table gives the worst of the 8 fixed-seed mismatch samples at each corner, from the model
bench in the CI run of commit 89c4ee5 (parameters from the extracted array and the schematic
blocks). Sample 8 is the worst at every corner, because its unit draws are the same at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR near fs/10 (dBc), worst / median
     - SFDR near Nyquist (dBc), worst
     - Image near Nyquist (dBc), highest
     - INL / DNL (LSB), worst
   * - tt
     - 67.8 / 73.6
     - 64.3
     - -78.0
     - 0.74 / 0.42
   * - ss_cold
     - 68.0 / 72.5
     - 61.8
     - -71.3
     - 0.79 / 0.45
   * - ss_hot
     - 70.2 / 74.2
     - 65.5
     - -71.6
     - 0.62 / 0.36
   * - ff_cold
     - 66.8 / 73.2
     - 63.4
     - -78.2
     - 0.81 / 0.46
   * - fs_cold
     - 67.1 / 72.6
     - 63.0
     - -76.6
     - 0.81 / 0.46

The INL and DNL of every code of the sample with the largest INL among the agreement samples are
shown below with the transistor points of the agreement bench (``make plots PLOTS=model`` from the
same run, with the nominal tt model run of ``make model-compare`` beside it).

.. image:: plots/linearity.png

5.3 Spurs by mechanism
----------------------

Each mechanism was applied alone to matched cells, and its largest spur in the error record is
listed below beside the total, for the nominal tt parameters (model run at tt of commit c4429ed,
the nominal run of ``make model-compare``) and for the worst sample (ff_cold sample 8, CI run of
commit 89c4ee5). Near fs/10 static mismatch sets the SFDR, and near Nyquist the switching charge
and the pair A/B difference join it.

.. list-table::
   :header-rows: 1

   * - Mechanism
     - tt nominal, fs/10 / Nyquist (dBc)
     - ff_cold sample 8, fs/10 / Nyquist (dBc)
   * - static mismatch
     - none / none
     - -67.3 / -63.1
   * - gradient (VSS grid)
     - -94.9 / -90.8
     - -94.1 / -89.9
   * - output impedance
     - -173.4 / -171.0
     - -175.0 / -172.6
   * - driver skew
     - -102.2 / -98.2
     - -98.5 / -94.8
   * - switching charge
     - -84.3 / -74.5
     - -85.9 / -75.7
   * - output capacitance
     - -110.0 / -122.8
     - -109.8 / -122.5
   * - pair A/B difference (image)
     - -126.8 / -119.4
     - -78.9 / -79.9
   * - noise (estimate)
     - -110.7 / -107.2
     - -111.0 / -107.4
   * - total, SFDR
     - 82.4 / 75.1
     - 66.8 / 63.4

The spectra of the worst corner and sample near fs/10 and near Nyquist, and the SFDR against
frequency of the worst sample and of the nominal tt parameters, are shown below (model, the CI run
of commit 89c4ee5 and the nominal tt run of commit c4429ed).

.. image:: plots/spectrum_fs10.png

.. image:: plots/spectrum_nyq.png

.. image:: plots/sfdr_frequency.png

5.4 Yield
---------

Eight samples show the spread only coarsely, so the yield was estimated with the model over
larger sets, recorded in the design notes, section 2.8. The table summarises them.

.. list-table::
   :header-rows: 1

   * - Set
     - SFDR near fs/10, median / 1st percentile / worst (dBc)
     - Yield at 62 dBc
     - INL, DNL worst (LSB)
   * - 1,000 draws of 2 % unit mismatch on the nominal tt parameters (``make model-yield``)
     - 72.2 / 63.3 / 61.2
     - 99.8 %
     - 1.33, 0.75 (``make model-codes``, synthetic set)
   * - 100 transistor mismatch samples of the cell bench at tt, static levels
       (``make model-samples``)
     - 73.1 / 64.4 / 62.7
     - 100 % of 100
     - 1.05, 0.54

6. Power
========

The supply currents at tt divide as the table shows, from an operating point of the cell bench
at commit 10c888e (AVDD branches) and the supply currents of the dac_sine run in the CI at commit
c82b82b, averaged over the tone (extracted array).

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
     - Power at 1.2 V
   * - AVDD, cell currents into the loads (full scale, either side)
     - 4.02 mA
     - 4.82 mW, of which 0.40 mW in the 25 ohm loads
   * - AVDD, bias and trim DAC, IREF included
     - 0.32 mA
     - 0.38 mW
   * - AVDD in all, during the tone
     - 4.33 mA
     - 5.20 mW
   * - DVDD, 72 drivers and the clock buffer at 100 MHz
     - 0.57 mA
     - 0.69 mW
   * - Total, dac_sine at tt
     -
     - 5.85 mW

The branch currents are averaged over each segment's tone periods and add up to 5.89 mW, while
the bench's own figure over the 64 periods of the record is 5.85 mW. The decoder's own power is
not included.

6.1 Decoupling and supply network
---------------------------------

The macro carries its own decoupling of thin-oxide NMOS gate capacitance to VSS (decap cell,
``make decap`` at commit c2e8a17, schematic), as the table gives at each corner's own supply
(1.2 V at tt, 1.32 V at ff_cold, 1.08 V at ss_hot).

.. list-table::
   :header-rows: 1

   * - Supply
     - Capacitance, tt / ff_cold / ss_hot
     - Gate area
     - Gate leakage, tt / ff_cold / ss_hot
   * - DVDD
     - 180 / 189 / 171 pF
     - 14,080 um2
     - 6.3 / 32 / 1.3 uA
   * - AVDD
     - 20.0 / 20.9 / 18.9 pF
     - 1,560 um2
     - 0.69 / 3.6 / 0.14 uA

Each falling clock edge takes about 4.5 pC from DVDD in under 100 ps, nearly the same for every
code. With 1 nH and 0.5 ohm in series with each of AVDD, DVDD and VSS, the supplies move as the
next table gives over the 64 periods of the tone at tt, with the mismatch draws of CI sample 8
(``make supply`` at commit 1554229, extracted array, schematic blocks and decap).

.. list-table::
   :header-rows: 1

   * - At the macro's pins
     - Worst in a period
     - Before the next edge
   * - DVDD less VSS
     - -21.2 mV
     - -3.0 mV
   * - AVDD less VSS
     - -26.0 mV
     - -1.5 mV
   * - VSS against board ground
     - +76.6 mV
     - +2.2 mV

The tone behind the network differs from the same tone with ideal supplies by less than
-104 dBc at every bin but its own, the image bin at -112.8 dBc, and its SFDR moves from 67.63 to
67.57 dBc. At its own bin the tone is 113 ppm larger and 3.1 ps earlier, a change of gain and
delay that the trim and the system's timing take up. VSS is one pin for that reason. The
decoupling's leakage adds 8.4 uW at tt.

7. Noise
========

The output noise was estimated by scaling two unary cells on one bias to full scale (.noise in
the driver bench of the model run at tt, commit 15bc1a9, schematic). The cells' own noise adds in
power over the units, and the bias noise that both take through the mirror adds coherently. The
estimate is 6.3e-22 A^2/Hz of differential output current noise at full scale, averaged over 1
to 50 MHz at tt. That scaling leaves out part of the noise that the cascode bias and the
reference mirror couple into every cell at once, and the noise below 1 MHz, so the whole
circuit's noise is higher and its SNR lies below the 84 dB that the estimate gives against a
full-scale tone of 2.83 mA rms. The project has no .noise run of the whole circuit. The model
adds the estimate as a seeded sequence, and its spur contribution is listed in section 5.3.

8. Full-scale trim
==================

The trim is a ratio, I_master = 1.25 IREF (117 + TRIM)/133, so the full scale moves from -12.0 %
at code 0 to +11.3 % at code 31 in steps of 0.75 %. Errors between -10.1 % and +13.7 % can be
trimmed. Each part is trimmed once in production:

1. Apply 1.2 V to AVDD and DVDD at 27 C, draw 100 uA from IREF, and set TRIM to 16.
2. Hold code 1023 and measure the current into IOUTP, I_FS.
3. Compute e = I_FS / 4 mA - 1 and TRIM = clip(round(133 / (1 + e) - 117), 0, 31)
   (``python3 model/trim.py --measured-ma X`` prints it).
4. Store TRIM in the part's fuses or register; it is held over supply and temperature.

The trim bench follows these steps at every corner and sample, and the model prints the same code
from its own full-scale current (trim codes 13 to 18 over the corners and samples of section 5.2).

9. Current-source array
=======================

The 1,024 unit sources of the cells and a ring of dummy units are drawn as one block, cs_array,
141.8 um by 117.5 um, from the floor plan that also generates its schematic. Each unary cell has
four groups of eight units at mirror positions about the array centre, so linear gradients
cancel, and the thermometer switches the groups in an order chosen so that quadratic gradients do
not accumulate. The binary cells share the centre group of each quadrant, with L1 and L0 on
point-symmetric places. The layout is shown below (``make layout-plot``).

.. image:: plots/cs_array_layout.png

The table gives the array's figures from ``make layout``, ``make gradients`` and the
``signoff run`` of signoff/cs_array.toml (extracted).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - INL of a 1 % linear gradient (x, y)
     - 0.0002 LSB
   * - INL of a 1 % quadratic gradient (x, y, radial)
     - 0.085, 0.166, 0.125 LSB
   * - Worst source difference of two units at 4 mA (VSS mesh)
     - 0.141 mV
   * - Largest cell current error from the VSS grid, at gm/ID 8.2
     - 0.076 %
   * - Wiring on the worst unary drain net, extracted
     - 70.6 fF (budget 100 fF)
   * - DRC, LVS
     - no violation, 1,156 devices matched

10. Decoder implementation
==========================

The decoder was placed and routed by the kit's stock OpenROAD flow (flow/run.py) with the
constraints of section 3. The table gives the figures of its bench in the CI run at commit
1554229.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Standard cells after synthesis
     - 418
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 2.755 ns (slow corner)
   * - Worst hold slack
     - 0.134 ns (fast corner, D inputs)
   * - Routing and antenna violations
     - 0

Both corners use the platform's single set of parasitics, so slow and fast differ in their cells
only.
