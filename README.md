# qsdac

qsdac is a 10-bit, 100 MS/s current-steering DAC hard macro for IHP SG13G2. It drives the
Mach-Zehnder modulator driver of an optical-link transceiver, into 25 ohm to the supply on each
side, and its main figure is SFDR near fs/10. The five MSBs drive 31 unary cells of 32 LSB and the
five LSBs drive binary cells of 16 to 1 LSB. Every cell is an NMOS cascoded current source with a
quad switch: two differential switch pairs, A and B, each fed by its own latched driver. At every
clock edge the conducting switch hands its current to a switch of the other pair, on the side the
data selects, so each cell makes exactly one transition per sample whatever the code. A 5-bit
ratio trim sets the full scale over -12 % to +11.3 % in steps of 0.75 %.

## Block diagram

```
 D[9:0] RST_N                    CLK                     IREF (100 uA out)  TRIM[4:0]
    |                             |                          |                 |
 +--v------------------+     +----v----+              +------v-----------------v--+
 | decoder (SV)        |     | clkbuf  |              | bias + trim_dac           |
 | input reg, thermo,  |     +----+----+              | PMOS ref -> steered trim  |
 | quad map, out reg   |          | CLKD/CLKDB        | -> master diode: VBN VCAS |
 +---------+-----------+          |                   +------+--------------------+
           | Q[143:0] = 36 x {AP AN BP BN}                   | VBN, VCAS
 +---------v----------------------v--------+          +------v-------------------+
 | 72 x driver (one per pair, falling edge)|--gates-->| 36 x dac_cell            |
 +-----------------------------------------+          | cascode + 4 switches     |
                                                      +---^-------------+--------+
                                                          | 36 drains   | IOUTP IOUTN
                                                      +---+--------+    v
                                                      | cs_array   |  25 ohm to AVDD
                                                      | 32 x 32    |  || 1 pF, each side
                                                      +------------+
```

## Results

The table lists every row of the sign-off configuration as the `signoff run` of `.ci/run` printed
it, in a fresh clone of commit be29f70 on an otherwise idle 8-core machine (35 minutes, 156
minutes of CPU). The circuit is that of commit 7d37ee4, whose run gave the same figures. Every
figure comes from the schematic, since no block is drawn yet, and the model rows wait for the
Python model. Worst is
the worst value over the five corners, or over the eight fixed-seed mismatch samples for the rows
named mismatch. The run ended with `SIGNOFF OPEN`: every row that failed is in signoff/pending.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function | at most 0 | 0 | codes | tt | met on the schematic |
| sine_sfdr | at least 62 | 72.744 | dBc | tt | met on the schematic |
| dnl | at most 0.8 | 0.00026486 | LSB | ss_hot | met on the schematic |
| dnl_mismatch | at most 0.8 | 0.37917 | LSB | tt sample 6 | met on the schematic |
| inl | at most 1.5 | 0.00033392 | LSB | ss_hot | met on the schematic |
| inl_mismatch | at most 1.5 | 0.76577 | LSB | tt sample 8 | met on the schematic |
| settle | at most 5 | 1.1217 | ns | ss_cold | met on the schematic |
| fs_trimmed | at most 3 | 0.60283 | % | ff_cold | met on the schematic |
| fs_trimmed_mismatch | at most 3 | 0.36083 | % | tt sample 1 | met on the schematic |
| fs_untrimmed (stretch) | no limit | 0.51377 | % | tt | measured on the schematic (stretch) |
| power | at most 12 | 5.7702 | mW | tt | met on the schematic |
| sfdr (model) | at least 62 | - | dBc | - | not measured (pending) |
| sfdr_nyquist (model, stretch) | at least 58 | - | dBc | - | not measured (pending) (stretch) |
| model_inl | at most 0.2 | - | LSB | - | not measured (pending) |
| decoder_bench | at most 0 | 0 | count | tt | met |
| decoder_reset | at most 0 | 0 | count | tt | met |
| flow_setup | at least 0 | - | ns | - | not measured (pending) |
| flow_hold | at least 0 | - | ns | - | not measured (pending) |
| flow_route | at most 0 | - | count | - | not measured (pending) |
| handoff_tail | at least 0.42 | 0.48975 | V | ss_cold | met on the schematic |
| handoff_drain | at least 0.2 | 0.2694 | V | ff_cold | met on the schematic |
| handoff_cascode | at least 0.12 | 0.18563 | V | ss_cold | met on the schematic |
| superposition | at most 0.05 | 0.00015746 | LSB | fs_cold | met on the schematic |
| unary_sigma (stretch) | no limit | 0.31591 | % | tt, mean of 8 samples | measured on the schematic (stretch) |

## Tools

The project needs these tools on the path.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim | every circuit bench |
| Icarus Verilog 13 | the decoder, its testbench, and the decoder inside ngspice |
| Python 3 with numpy, pytest and gdstk | benches' measurements, netlist generators, the array's layout script, tests |
| KLayout | the kit's unit PCell, drawn once, and the layout plot |
| IHP SG13G2 under `$PDK_ROOT` | device models, PCells, DRC and LVS rules |

## Use

Two commands do all the set-up and work on a fresh machine.

```
make sim      # the whole circuit at the typical corner through the decoder, with its figures
make check    # build everything, run the measurement tests, then signoff run on each configuration
```

`make check` is what continuous integration runs (`.ci/run` installs the packages first). It ends
by printing `signoff/pending`, the list of every row not met and every part not built yet, each
with its reason. Longer runs are separate targets: `make tables` (gm/ID and delay tables of the
kit devices), `make netlists` (the generated netlists and stimuli), `make layout` (the drawn
current-source array and its VSS drop), `make gradients` (the INL of 1 % gradients for the
switching order), `make rtl-test` (the decoder testbench). The recorded runs outside CI are
`make tight` and `make tight-sine` (the level-reading benches at ten times tighter reltol),
`make sine-single` (the tone as one run, against which the segments of dac_sine are compared),
`make crossings` (each block's shortest bench at the crossings of process, supply, temperature and
passives) and `make trim-iref` (the trim with IREF off nominal); their results are in the design
notes.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; cs_array.spice and qsdac.spice are generated by tools/netlists.py |
| layout/ | cs_array.py (gdstk) draws the array from the floor plan; unit_pcell.py draws the kit's unit PCell |
| rtl/, tb/ | decoder.sv and its self-checking testbench |
| benches/ | ngspice decks, their stimuli and the measurement scripts |
| model/ | the trim procedure |
| signoff/ | the locked limits, the configurations of the macro (qsdac.toml) and of the drawn array (cs_array.toml), and the pending list |
| tests/ | measurement tests; cases/ holds inputs written here, faults/ the planted faults |
| doc/ | design review, design notes |
| tools/ | floor plan and switching order, netlist generator, device tables |
