=======================================
qsdac Design Review of the Architecture
=======================================

1. Result
=========

Before any design work the architecture (qsdac architecture, sections 1 to 6) was checked against
the requirements for faults that a concrete failing case shows. Each finding below came with its
failing case, and the architecture was changed to remove it. No requirement was eased. The table
gives, for each finding, the failing case, its severity, the fix and the test or run that covers
it. Where the covering part is not built yet, the finding is also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gate crossing at 60 % of the swing leaves both switches at 0.65 V at ss_cold, so the
       tail falls to about 0.11 V and the unit drains discharge during every handoff.
     - blocks the specification
     - Make-before-break is budgeted in volts. The outgoing gate falls only after the incoming
       gate has passed about 90 % of DVDD, and the tail stays at or above 0.42 V, the cascode
       VDS at or above 0.12 V and the unit drains at or above 0.20 V.
     - handoff bench on the macro's own bias, rows handoff_tail, handoff_cascode and handoff_drain
       at every corner (lowest tail 0.490 V, cascode VDS 0.186 V, both at ss_cold); one run at
       ff, 85 C, 1.08 V (tail 0.643 V)
   * - R2
     - Output levels near 1.1 V read at reltol 1e-4 are accepted within about 110 uV, which is
       more than the 98 uV settle band and the 79 uV of a -62 dBc spur.
     - blocks the specification
     - Benches read the load currents through 0 V sense sources in series with the load
       resistors, at reltol 1e-6 for operating points and 1e-5 for transients.
     - ``make tight``: dac_static, trim, dac_step and dac_function at ten times tighter reltol
       moved no figure by more than 1e-6 LSB, 1e-5 % and 0.009 ns; ``make tight-sine``: dac_sine
       at 1e-6 moved sfdr_dbc by 0.008 dB as one run and by 0.026 dB in segments on the
       extracted array (design notes, section 2.2)
   * - R3
     - Cell currents read inside the running macro need an ammeter between blocks, and drawn
       device names change on extraction.
     - blocks the specification
     - dac_static reads output levels at 38 isolating codes, builds all 1,024 codes by
       superposition and checks 8 held-out codes directly.
     - dac_static prints superposition_lsb (own row superposition, at most 0.05 LSB, at most
       1.6e-4 LSB at the corners); the model reads cell currents at the cells of a cell bench
       (benches/cells.py). The planted 5 % width error sits in the array's schematic generator,
       since the drawn array has one unit PCell, and LVS of cs_array catches it (design notes,
       section 2.9)
   * - R4
     - Extracted array, corners and faults add up to about 42 minutes of CI on 8 cores.
     - blocks the CI aim
     - Static figures from operating points, a short function sequence, faults aimed at short
       rows, timed runs.
     - timed runs of each bench and of the whole CI run, recorded in the design notes
   * - R5
     - A unary cell written as one device with m = 32 draws dW and dL once, so its sigma is
       0.51 % instead of 0.36 % and INL rises by half.
     - costs margin
     - Every unit is its own instance, in the schematic as in the layout.
     - cs_array is generated with 1,024 separate instances; dac_static prints unary_sigma_pct in
       each mismatch sample, and the stretch row unary_sigma prints their mean. The first run gave
       0.316 %, below the review's 0.36 +/- 0.02 % band, which assumed a 2.0 % unit (the unit here
       is 1.95 %, which predicts 0.345 %); a cell lumped as m = 32 would give 0.51 %. The band is
       listed as a miss in the pending list.
   * - R6
     - At nominal tt the model and transistor INL are both only the output-impedance bow, so a
       model with no mismatch or swapped binary cells would still agree.
     - blocks the specification
     - Agreement over 4 mismatch samples at 64 unused codes, with the model's parameters from
       block benches of the same sample (changed by R17).
     - row model_inl over 4 samples at tt: 0.031 to 0.050 LSB (``signoff sim`` at commit
       10c888e, extracted array); the planted model fault (R17) gave 0.44 and 0.49 LSB at
       samples 1 and 2; dropping g_k moved the agreement by under 0.001 LSB, so it is not planted
   * - R7
     - A 64-sample, 7-cycle ideal 10-bit tone gives 65.7 to 72.8 dBc depending on its phase.
     - costs margin
     - The phase is fixed where the ideal sequence gives 72.8 dBc, and ideal_sfdr_dbc is printed.
     - measurement tests of the FFT (72.8 dBc at the fixed phase, factor of 2 and bin slip);
       dac_sine prints ideal_sfdr_dbc beside sfdr_dbc (72.74 dBc against 72.76 dBc at tt,
       schematic, whole run of commit 9ada3a7)
   * - R8
     - Alternating 511 and 512 lands every step on the same pair, so one handoff direction is
       never measured.
     - minor
     - The pattern 511, 511, 512, 512, 512 alternates the pair of the step; the worse direction
       is reported.
     - dac_step; measurement test of two directions settling at known times, in both orders
   * - R9
     - A linear trim rule on a ratio trim leaves -1.5 % at e = +12 %.
     - costs margin
     - TRIM = clip(round(133 / (1 + e) - 117), 0, 31).
     - trim procedure tests (codes 31, 31, 24, 16, 8, 2); ``make trim-iref`` at tt ended at
       -0.19 % (112 uA) and +0.12 % (90 uA)
   * - R10
     - A 1-unit cell steered to the wrong side on pair B is one differential LSB off, which a
       1 LSB threshold does not count.
     - minor
     - Threshold 0.5 LSB at the tight tolerance, and a sequence that puts every cell on both sides
       of both pairs.
     - dac_function sequence and threshold; the pairs bench and own row pair_b at tt (codes 0
       and 1023 on each pair), which caught the planted swap at 1.0 LSB against 0.1 (design notes,
       sections 1.14 and 2.9)

A note on noise was raised as well and counted as no fault. The bias chain's noise reaches every
cell through the mirror gain of 32, and VBN is filtered for that reason.

2. Review of the first whole circuit
====================================

The first whole circuit, its runs and its CPU times were checked the same way once it met every
transistor row on the schematic. The findings are numbered on from the first table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The first whole CI took 34 minutes on an idle 8-core machine, set by one 69-cycle dac_sine
       run, with the drawn array, the model, the agreement, the flow and four faults still to
       come. dac_static spent about 13 s on each operating point.
     - blocks the specification
     - dac_static and trim solve their code points as one continuation (a .dc sweep of a code
       index); dac_sine plays its tone as seven segments side by side, joined at steady state; the
       ngspice helpers of the command benches have one home (spicerun.py).
     - CPU time of each bench at tt and one whole CI run, in the design notes, section 2.1; the
       segmented record against the single run (section 2.5), whose period means still differ by
       0.030 LSB against 0.01 (pending)
   * - R12
     - U1 to U31 switch in the centre-outward order in which they are placed, so 1 % of
       quadratic gradient between the centre and the edge rows gives 1.39 LSB of INL, and 1 %
       radially 0.73 LSB.
     - costs margin, up to blocking INL
     - The slot order comes from a short deterministic search over the 31 slots of a quadrant
       that keeps the INL of quadratic gradients in x, y and radially small at once.
     - ``make gradients`` prints the INL of each 1 % gradient: linear 0.0002 LSB, quadratic x
       0.085, quadratic y 0.166, radial 0.125 LSB; tests rebuild the old order's 1.39 and 0.73 LSB
       and refuse a garbled placement
   * - R13
     - The array sinks 4 mA, and 1.2 mV between the centre and the edge of its VSS grid is the
       1 % quadratic case of R12, which capacitance-only extraction cannot show.
     - costs margin, up to blocking INL
     - A VSS mesh on Metal4 and Metal5 over every tie row and column, fed from a ring on all
       four sides.
     - ``make layout`` prints the worst source difference at 4 mA from the drawn widths and the
       kit's sheet resistances: 0.141 mV (limit 0.25 mV), between the centre and a corner unit
   * - R14
     - The make-before-break overlap rests on minimum-length driver devices, so driver
       mismatch moves it, and the handoff rows held no mismatch.
     - costs margin
     - The handoff rows also run 8 fixed-seed samples at the corners where each is tightest.
     - rows handoff_tail_mismatch and handoff_cascode_mismatch at ss_cold, handoff_drain_mismatch
       at ff_cold, 8 samples each: lowest 0.487 V, 0.182 V and 0.267 V (CI run of commit 93bfca7)
   * - R15
     - L1's two units share one column 8.5 columns off centre, and L0 sits on the top row.
     - minor
     - L1 takes two point-symmetric centre units, and L0 and the spare unit the other two.
     - ``make gradients`` and the floor plan tests (point symmetry of L1, L0 and the spare unit)
   * - R16
     - The CPU budget summed to 226 minutes, not 200, and divided CPU measured alone by 8
       although each run's CPU grows about 1.7 times when eight share the cores.
     - blocks the specification
     - The budget of the architecture, section 3, is in CPU alone with the load factor stated,
       and faults are aimed at short rows.
     - one whole CI run in a clean clone, timed and recorded in the design notes, section 2.1:
       34 minutes and 229 CPU-minutes on an idle machine whose Newton iteration of the whole
       circuit costs 1.5 times the budget machine's, so the budget is not met (pending, three
       attempts recorded); with the model, agreement, flow and five faults in, 32.1 minutes
       (at most 40) and 211 CPU-minutes (commit c82b82b)
   * - R17
     - With cell currents read from the whole-circuit run that it is compared with, the
       model's INL cannot move by more than 0.001 LSB when a term is dropped, so the agreement
       row cannot fail.
     - blocks the specification
     - The model takes its parameters from block benches of the same corner and sample, and
       the planted model fault replaces the sample's currents with nominal ones.
     - the model bench takes its parameters from the cell bench and the driver bench of the same
       corner and sample, checks the corner and seed recorded in both parameter files, and names
       them in its report; the cell bench's full scale lies within 0.026 LSB of the whole
       circuit's, which shows the same unit draws; the planted model fault fails model_inl
   * - R18
     - A model whose charge and skew terms are the same for every cell is linear in the data,
       so it can show no harmonic from them.
     - costs margin
     - Charge and skew per cell and per pair, at the output levels of the code, and a table of
       spurs by mechanism.
     - the model bench prints each mechanism's spur alone beside the total (datasheet, section
       5.3); skew per gate and pair from the driver bench, charge per cell size at two output
       levels; tests in which matched charges give no harmonic and one mechanism changes only its
       own line
   * - R19
     - A continuation can carry one wrong latch state into every point, where superposition
       shows nothing.
     - minor
     - Every switch gate is checked at every point, and the held-out codes are solved in a
       second sweep from the seed solution.
     - a test case with one latch forced wrong at one point stops the sweep with an error naming
       the code and the gate; tests of a sweep started again at the code that failed
   * - R20
     - Pair A and pair B alternate, so a timing difference between them lands at fs/2 - fin:
       10 ps gives -70 dBc near fs/10 and -60 dBc near Nyquist.
     - costs margin
     - dac_sine prints the image bin of the circuit's own error (image_dbc) beside the largest
       error spur (error_spur_dbc); the model will carry skew and charge per pair.
     - measurement tests: a pair skew gives the image of the formula in both signs; dac_sine at
       tt printed an image of -96.9 dBc and an error spur of -80.1 dBc (commit 56c3f40, extracted
       array); the model carries skew per gate and pair and the cells' pair currents, and prints
       the image: at most -73.6 dBc near Nyquist over every corner and sample (commit 10c888e); a
       test sets a pair skew and finds the image of the formula in both signs. Charge per pair is
       not carried, since the driver bench measures charge per cell size

3. Review of the model and the supplies
=======================================

With the model, the agreement bench, the flow and the planted faults in place, the model's dynamic
terms, the supplies and the cost of CI were checked once more. The findings are numbered on from
the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - model_inl compares INL, which charge and skew do not touch, so the sfdr row could rest on
       dynamic terms wrong by a factor of 2 with no check failing. A net glitch area read
       against the clock is mostly clock-to-output delay (-0.78 LSB ns for the tt carry, whose
       output first moves 0.30 ns after CLK).
     - blocks the specification
     - dac_step prints the clock-to-output delay, the carry's excess area over a plain 1-LSB
       step on the same pair and the same-code handoff area. The model carries an absolute
       delay and reproduces these, dac_sine's error spur and, for each CI sample, the SFDR of
       dac_static's superposed levels.
     - dac_step prints delay_a_ps, delay_b_ps, excess_a_lsb_ns, excess_b_lsb_ns, handoff_lsb_ns
       and glitch_pvs at every corner (CI run of commit 1554229: delay 448 ps at ff_cold to 830 ps at
       ss_cold, carry excess -0.14 to -0.33 LSB ns, handoff -0.004 to -0.008 LSB ns); tests of an ideal
       step delayed by a known time, of doublets of known size in both signs, of a factor of 2
       and a swapped edge that must fail, and of missing or garbled records; ``make
       model-compare`` on that run: 21 of the 24 comparisons met; the carry excess at
       ss_cold and the tone's error spur at tt missed after three recorded attempts and are
       listed in signoff/pending (design notes, section 2.10). Since commit e94a6b3 CI's
       dac_step plays the record's first five codes for the settle row alone, and ``make
       step-record`` plays the seven codes at tt, ss_cold and ff_cold; its run of that commit
       printed the figures of the CI run of commit 1554229
   * - R22
     - Every bench holds AVDD, DVDD and VSS ideal, while each falling edge draws 4.5 pC from
       DVDD in under 100 ps. A supply run without mismatch passes by construction, since quad
       switching makes that charge nearly code-independent.
     - costs margin
     - A recorded run plays the tone with the draws of tt sample 8 behind 1 nH and 0.5 ohm on
       each of AVDD, DVDD and VSS and again with ideal supplies, and the difference record is
       judged against -80 dBc at every bin.
     - ``make supply`` at commit 1554229: every bin of the difference record but the
       tone's own below -104.6 dBc, the image at -112.8 dBc; the tone's bin is -72.4 dBc, a gain
       of +113 ppm and 3.1 ps of timing, linear in the code, so VSS stays one pin (design notes,
       section 2.11)
   * - R23
     - The model, agreement, flow and faults add about 70 CPU-minutes, while the cheap cuts
       save about 30, and three CI runs of the same benches spread by as much as a cut.
     - costs margin
     - Each addition is timed once alone, the step, function and sine sequences are cut to
       their purpose, and a change is judged by each bench's Newton iterations at tt against
       commit 0e1afd5.
     - the table of each bench's Newton iterations at tt at commit 0e1afd5 and now, and the CPU
       of each addition and fault timed once (design notes, section 2.12): dac_step 26 %,
       dac_function 19 % and dac_sine 11 % fewer iterations; .ci/run of commit 1554229 in a clean clone took 34.8
       minutes (within 40) and 224.3 CPU-minutes, and of commit c2e8a17 32.7 minutes and 210.1
   * - R24
     - 4.54 pC on the 150 pF first planned droops 30.3 mV, and a 2 nH, 1 ohm loop rings with it
       at 291 MHz, within 3 % of the third clock harmonic.
     - costs margin
     - The decap block holds about 180 pF of thin-oxide MOS capacitance on DVDD, sized with the
       ring included.
     - the decap cell, 180 pF on DVDD and 20 pF on AVDD, in the top netlist; the supply run's DVDD
       droop at most 21.2 mV in a period and 3.0 mV before the next edge (design notes, section
       2.11); the power row still met (5.854 mW at tt, CI run of commit 1554229)
   * - R25
     - With six dac_step codes the next output edge comes 20 ns after each step, so a final
       value read 20 ns after the edge falls into the next transition.
     - minor
     - dac_step reads each final value 0.5 ns before the next output edge, as the other
       transient benches do.
     - dac_step reads each final value 0.5 ns before the next output edge, and its settle time
       ends at the next output edge; the step tests read the same times

4. Review of the plan for the modes and drawn blocks
====================================================

The plan for the return-to-zero and DEM modes and the drawn drivers and cells (qsdac architecture,
section 6) was read against the circuit as built. Each finding changed the plan. The modes and the
drawn blocks are not built yet, so R27 to R30 are covered by the parts that will build them, which
signoff/pending lists (rz-mode, drawn-drivers-cells, dem-mode).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - CI takes 210 to 224 CPU-minutes, and an RZ segment in dac_function at five corners, drawn
       drivers and cells at 20 % more iterations and a DEM segment bring it to 270 to 285, at
       least 135 minutes on a 2-core machine.
     - blocks the specification (CI aim)
     - One budget of at most 224 CPU-minutes, with no more Newton iterations in all than commit
       c2e8a17. Every addition is timed once alone at tt and paid for by a cut in the same
       change; the RZ segment runs at tt and ss_cold only, the handoff bench covers RZ at every
       corner, and the extracted drivers and cells cost no more iterations than their schematics.
     - the cost table of the design notes, section 2.12, with each addition and cut of the
       driver bench change; .ci/run of commit 89c4ee5 in a clean clone: 24.5 minutes and 159.3
       CPU-minutes, about 222 to 236 scaled to the speed of the earlier CI runs, and 752,449
       Newton iterations against 781,822 for commit c2e8a17; the CPU margin is listed in
       signoff/pending (ci-time)
   * - R27
     - With matched cells the switching charge alone limits SFDR at 50 MHz to 74.1 dBc and the
       image reaches -73.6 dBc at ss_cold, neither of which DEM touches; the 1 ps skew budget left
       out the 1/sinc factor of 3.7 dB.
     - costs margin
     - The DEM row holds near fs/10 only (at least 75 dBc), and the Nyquist figure is printed.
     - not built yet (dem-mode in signoff/pending)
   * - R28
     - A zero split through the carrying pair alone alternates between pair A's and pair B's
       switch mismatch every sample, a tone near -53 dBc at fs/2 that the model lacks.
     - blocks the mode
     - The zero raises all four gates of every cell, so the split is the same every period; the
       supply run is repeated in RZ.
     - not built yet (rz-mode in signoff/pending)
   * - R29
     - With a split through the carrying pair, the incoming pair's latched bit could rise while
       ZD is still high, and both switches of the new pair would conduct for a race-dependent time.
     - blocks the mode
     - With the four-switch split of R28 the falling edge raises no gate, so the ZD to CLKD skew
       moves only the length of the overlap.
     - not built yet (rz-mode in signoff/pending)
   * - R30
     - A static DEM pin reaching the decoder's logic without a register can change inside the
       output register's setup window and leave a cell with no switch on for a period.
     - blocks the mode
     - DEM passes a two-flop synchronizer into the input register beside D, and the flow times
       that path.
     - not built yet (dem-mode in signoff/pending)
   * - R31
     - The driver bench measured one cell of each size and gave its charges to every cell of that
       size, so one draw's P/N asymmetry acted on all 31 unary cells at once.
     - costs margin
     - The driver bench measures every cell's own charges, per entering switch and kind, with
       the whole circuit's draws behind draw stubs for the devices ahead of the clock buffer.
     - dynamics.json of every model run holds 36 cells' own tables (design notes, section 3.4);
       a test compares probe devices behind the real bias, trim DAC and array with the same
       behind their stubs, and one draw short; against a transistor tone of CI sample 8 (design
       notes, section 2.13) HD2 within 2.3 and 2.6 dB near fs/10 and 4.3 dB near Nyquist after
       three recorded attempts, the Nyquist row listed in signoff/pending (model-sample-dynamics)
   * - R32
     - The model had no pair A/B charge difference, and the transistor tone of one CI draw at
       fs_cold held an image about 10 dB above the model's highest.
     - costs margin
     - Each cell's charges are given per pair and side on the whole circuit's draws, and the model
       carries them.
     - the comparison of section 2.13 of the design notes: the image near fs/10 within 2.8 and
       3.0 dB at tt and fs_cold, the pair gain of the model 244 ppm against 325 to 335 ppm;
       near Nyquist the image still 4.3 dB low after three attempts, listed in signoff/pending
       (model-sample-dynamics)
   * - R33
     - The datasheet claimed a switch on in every cell from power-up, gave a two-cell noise
       estimate as the circuit's, and the decap leakage at 1.2 V.
     - misleads a user
     - Datasheet sections 1, 3, 6.1 and 7 corrected
     - no run
