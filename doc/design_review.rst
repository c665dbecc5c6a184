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
       at 1e-6 moved sfdr_dbc by 0.008 dB (design notes, section 2.2)
   * - R3
     - Cell currents read inside the running macro need an ammeter between blocks, and drawn
       device names change on extraction.
     - blocks the specification
     - dac_static reads output levels at 38 isolating codes, builds all 1,024 codes by
       superposition and checks 8 held-out codes directly.
     - dac_static prints superposition_lsb (own row superposition, at most 0.05 LSB, at most
       1.6e-4 LSB at the corners); the planted 5 % width error is not built yet (pending)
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
     - Agreement over 4 mismatch samples, cell currents from the whole netlist, 64 unused codes.
     - not built yet (the model and the agreement bench are pending)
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
     - dac_function sequence and threshold; the planted swap is not built yet (pending)

A note on noise was raised as well and counted as no fault. The bias chain's noise reaches every
cell through the mirror gain of 32, and VBN is filtered for that reason.
