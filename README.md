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

## Supplies and decoupling

The macro has three supply pins, listed below with what each feeds. The output loads return to
the board's supply, so AVDD carries only bias current.

| Pin | Feeds | On-chip decoupling to VSS |
|---|---|---|
| AVDD | bias and trim DAC | 20 pF of thin-oxide NMOS gate |
| DVDD | 72 switch drivers and the clock buffer | 180 pF of thin-oxide NMOS gate |
| VSS | the common return, the 8 mA of the array included | |

Each falling clock edge takes about 4.5 pC from DVDD in under 100 ps. With 1 nH and 0.5 ohm in
series with each pin, DVDD less VSS droops at most 21.2 mV at an edge and 3.0 mV before the next
one, against 30 mV allowed, and the tone's difference from a run with ideal supplies stays below
-104 dBc at every bin but the tone's own, whose -72 dBc is a gain of +113 ppm and 3.1 ps of timing
(`make supply` at commit 1554229, tt, CI mismatch sample 8, extracted array). VSS is therefore
one pin. The decoupling leaks 7 uA at tt and 36 uA at ff_cold (`make decap` at commit c2e8a17,
schematic).

## Results

The table lists every row of the sign-off configuration as the `signoff run` of `.ci/run`
printed it, in a fresh clone of commit 89c4ee5 with an empty HOME (24.5 minutes, 159.3 minutes of
CPU, on an otherwise idle 8-core machine). The CI runs of commits 1554229 and c2e8a17, which the
documents also name, printed the same figures but for the two model SFDR rows, which the driver
bench of each cell's own charges moved (design notes, section 2.15). Every whole-circuit figure comes from the schematic
with the drawn current-source array extracted (capacitance only) in place of its schematic; the
handoff figures come from the schematic alone, since the handoff bench holds one cell and its own
unit sources. The model rows come from the Python model with its parameters from the cell and
driver benches of the same corner and sample (extracted array, schematic blocks). Worst is the
worst value over the five corners, or over the fixed-seed mismatch samples where the row has
them. Both configurations ended with `SIGNOFF PASS`: signoff/qsdac.toml with every row met and
its five planted faults caught, and signoff/cs_array.toml, the drawn array alone, with no DRC
violation, an LVS match of 1,156 devices, the row drain_excess at 70.6 fF (at most 100 fF) and
its two planted faults caught by LVS.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| function | at most 0 | 0 | codes | tt | met, extracted array |
| sine_sfdr | at least 62 | 72.982 | dBc | tt | met, extracted array |
| dnl | at most 0.8 | 0.00017 | LSB | ss_hot | met, extracted array |
| dnl_mismatch | at most 0.8 | 0.40036 | LSB | tt sample 5 | met, extracted array |
| inl | at most 1.5 | 0.00032 | LSB | ss_hot | met, extracted array |
| inl_mismatch | at most 1.5 | 0.72785 | LSB | tt sample 8 | met, extracted array |
| settle | at most 5 | 1.1161 | ns | ss_cold | met, extracted array |
| fs_trimmed | at most 3 | 0.60309 | % | ff_cold | met, extracted array |
| fs_trimmed_mismatch | at most 3 | 0.31966 | % | tt sample 1 | met, extracted array |
| fs_untrimmed (stretch) | no limit | 0.51292 | % | tt | measured, extracted array (stretch) |
| power | at most 12 | 5.854 | mW | tt | met, extracted array |
| sfdr | at least 62 | 66.755 | dBc | ff_cold sample 8 | met, model |
| sfdr_nyquist (stretch) | at least 58 | 61.755 | dBc | ss_cold sample 8 | met, model (stretch) |
| model_inl | at most 0.2 | 0.05024 | LSB | tt sample 1 | met, model against extracted array |
| decoder_bench | at most 0 | 0 | count | - | met, logic simulation |
| decoder_reset | at most 0 | 0 | count | - | met, logic simulation |
| flow_setup | at least 0 | 2.7552 | ns | slow corner | met, routed decoder |
| flow_hold | at least 0 | 0.1336 | ns | fast corner | met, routed decoder |
| flow_route | at most 0 | 0 | count | - | met, routed decoder |
| handoff_tail | at least 0.42 | 0.48988 | V | ss_cold | met on the schematic |
| handoff_drain | at least 0.2 | 0.26959 | V | ff_cold | met on the schematic |
| handoff_cascode | at least 0.12 | 0.18535 | V | ss_cold | met on the schematic |
| handoff_overlap | at least 0 | 53.547 | ps | ff_cold | met on the schematic |
| handoff_tail_mismatch | at least 0.42 | 0.48673 | V | ss_cold sample 2 | met on the schematic |
| handoff_drain_mismatch | at least 0.2 | 0.26684 | V | ff_cold sample 7 | met on the schematic |
| handoff_overlap_mismatch | at least 0 | 45.785 | ps | ff_cold sample 8 | met on the schematic |
| handoff_cascode_mismatch | at least 0.12 | 0.18222 | V | ss_cold sample 3 | met on the schematic |
| superposition | at most 0.05 | 0.00008 | LSB | ss_hot | met, extracted array |
| pair_b | at most 0.1 | 0 | LSB | tt | met, extracted array |
| unary_sigma (stretch) | no limit | 0.33761 | % | tt, mean of 8 samples | measured, extracted array (stretch) |

The planted faults of signoff/qsdac.toml and what caught them in that run are listed below.

| Fault | Caught by | Figure |
|---|---|---|
| decoder's phase register loads itself | decoder_bench | 220,898 failures |
| switch BP of every cell drawn without its multiplier | pair_b | 15.2 LSB |
| the 1-unit cell's pair-B gates swapped in the top | pair_b | 1.0 LSB |
| every driver's late PMOS as wide as its output PMOS | handoff_overlap | -88.4 ps (fs_cold) |
| the model's cell currents replaced by nominal ones | model_inl | 0.49 LSB (tt sample 1) |

CI's dac_step plays only the codes that the settle row needs. The seven-code step record (`make
step-record` at commit e94a6b3, extracted array) gives the clock-to-output delay (CLK at the pin to
the centroid of a 1-LSB step: 576 ps at tt, 448 ps at ff_cold and 830 ps at ss_cold), the carry's
excess area over a plain step (-0.14 to -0.20 LSB ns, a glitch impulse of at most 0.039 pV s at
those corners) and the same-code handoff area (at most 0.008 LSB ns) on each pair. `make
model-compare` on the CI run above and that record (model against extracted array) reproduced 15
of the model's 24 comparisons, among them the static SFDR of each tt sample. The driver bench that
gives every cell its own charges moved the delay at tt and ss_cold and the carry excess at tt out
of their tolerances, which ten times tighter reltol brings back at tt; these, the carry excess at
ss_cold and the tone's error spur at tt are listed in signoff/pending with their attempts. Against
transistor tones with the draws of CI sample 8 the model's dynamic error holds 5 of 9 harmonic and
image bins within 3 dB (design notes, section 2.13), and the other four are listed too.

## Tools

The project needs these tools on the path.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim | every circuit bench |
| Icarus Verilog 13 | the decoder, its testbench, and the decoder inside ngspice |
| Python 3 with numpy, pytest and gdstk | benches' measurements, the model, netlist generators, the array's layout script, tests |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with OpenROAD and Yosys | the decoder placed and routed, the flow bench |
| matplotlib (`make plots` installs it) | the datasheet's curves, outside CI |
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
passives), `make trim-iref` (the trim with IREF off nominal), and the model's long records: `make
model-yield` (SFDR near fs/10 over 1,000 draws of unit mismatch), `make model-samples` (the cell
bench over 100 transistor mismatch samples), `make model-codes` and `make model-frequency`, `make step-record` (the seven-code step
record at tt, ss_cold and ff_cold, of which CI's dac_step plays the first five codes), `make
model-compare RUN=<run folder>` (the model against the step record and the tone and static
records of a signoff run), `make model-compare-sample` (the
model's dynamic error against tones played with the draws of CI mismatch sample 8), `make decap` (the decoupling's
capacitance and leakage), `make supply` (the tone behind a supply network) and `make cost
RUN=<run folder>` (Newton iterations, time points and CPU of every ngspice run); their results
are in the design notes. `make plots` draws the datasheet's curves from a run folder.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; cs_array.spice and qsdac.spice are generated by tools/netlists.py |
| layout/ | cs_array.py (gdstk) draws the array from the floor plan; unit_pcell.py draws the kit's unit PCell |
| rtl/, tb/ | decoder.sv and its self-checking testbench |
| benches/ | ngspice decks, their stimuli and the measurement scripts |
| model/ | the Python model (equations, parameter files, spectrum, long records, comparison with the transistors) and the trim procedure |
| flow/ | the decoder through the kit's OpenROAD flow: configuration, constraints and run script |
| signoff/ | the locked limits, the configurations of the macro (qsdac.toml) and of the drawn array (cs_array.toml), and the pending list |
| tests/ | measurement tests; cases/ holds inputs written here, fixtures/ a header that signoff wrote, faults/ the planted faults |
| doc/ | datasheet, design review, design notes, and the datasheet's plots |
| tools/ | floor plan and switching order, netlist generator, device tables, plots, the cost of a run |
