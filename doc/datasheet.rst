==============
qsdac Datasheet
==============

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
one switch of every cell is always on and the tail never collapses.

2. Pins
=======

The macro's pins are listed in the table below. Q[143:0] come from the synthesized decoder, which
is delivered as SystemVerilog and is not part of the analog netlist.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - AVDD, DVDD, VSS
     - supply
     - analog and driver supplies, 1.08 to 1.32 V; ground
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

The decoder samples D[9:0] at the rising CLK edge. The code appears at the output at the falling
edge 1.5 cycles later. An active-low reset holds code 512 on pair A.

3. Full-scale trim
==================

The trim is a ratio, I_master = 1.25 IREF (117 + TRIM)/133, so the full scale moves from -12.0 %
at code 0 to +11.3 % at code 31 in steps of 0.75 %. The trim code is found once per part, at 27 C
and 1.2 V, from one full-scale measurement at code 16 with relative error e:

    TRIM = clip(round(133 / (1 + e) - 117), 0, 31)

Errors between -10.1 % and +13.7 % can be trimmed. The code is then held over supply and
temperature. ``python3 model/trim.py --measured-ma X`` prints the code for a measured full scale.

4. Performance
==============

The figures below come from the `signoff run` of `.ci/run` at commit 71fec66: the schematic
blocks with the drawn current-source array extracted, no mismatch unless stated. Figures of the
Python model are not available yet.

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
   * - SFDR, 10.9 MHz tone, tt
     - 73.0 dBc (ideal sequence 72.8 dBc)
   * - Largest spur of the circuit's own error, tt
     - -79.9 dBc (third harmonic)
   * - Image at fs/2 - fin, tt
     - -97.6 dBc
   * - Supply power, tt
     - 5.85 mW
   * - Supply
     - 1.08 to 1.32 V, 0 to 85 C

The SFDR of a 64-sample record sits at the quantisation floor of its codes, so the largest spur
of the period means less the ideal levels is given beside it. The step response and the spectrum
of the tone at tt are shown in doc/plots/step_tt.png and doc/plots/sine_tt.png, drawn by
tools/plots.py from the whole run of commit 9ada3a7 (schematic array).

5. Current-source array
=======================

The 1,024 unit sources of the cells and a ring of dummy units are drawn as one block, cs_array,
141.8 um by 117.5 um, from the floor plan that also generates its schematic. Each unary cell has
four groups of eight units at mirror positions about the array centre, so linear gradients
cancel, and the thermometer switches the groups in an order chosen so that quadratic gradients do
not accumulate. The binary cells share the centre group of each quadrant, with L1 and L0 on
point-symmetric places. The layout is shown in doc/plots/cs_array_layout.png (``make
layout-plot``).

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
   * - Wiring on the worst unary drain net, extracted
     - 70.6 fF (budget 100 fF)
   * - DRC, LVS
     - no violation, 1,156 devices matched

