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

The table gives the comparison. Three of its nine rows are within 3 dB.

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

What agrees. HD3 agrees within 0.6 dB at tt and within 1.5 dB near Nyquist, and the largest bin
outside the compared ones, bin 27 of the tone near fs/10, within 0.3 dB at tt (-89.3 against
-89.0 dBc) and 0.4 dB at fs_cold. The command also splits each error near fs/10 by least squares
into an offset, a gain on the held level and a delay of the step, each common to both pairs and
alternating with the pair. The common delay of the model lies within 2.4 ps of the transistors'
(564.3 against 561.9 ps at tt, 672.7 against 671.0 ps at fs_cold), and what the split leaves
is 0.029 LSB rms in the model against 0.033 to 0.034 LSB in the transistors.

What misses. The image is the largest bin of every transistor error, 10.6 to 16.8 dB above the
model's. The split puts it in a gain that alternates with the pair. The period means of pair B
lie 325 ppm of the held level below those of pair A at tt and 335 ppm at fs_cold, against 3 ppm
in the model, while pair B's steps lead pair A's by only 0.6 ps. The term is not static. Pair B's
levels at codes 0 and 1023 differ from pair A's by at most 0.0056 LSB at tt and 0.0061 LSB at
fs_cold in the same draw (``make model-compare-sample-pairs`` with ``SAMPLE_JOBS=2``, run on the
working tree whose benches commit 45be9c6 holds), where 325 ppm would take 0.17 LSB. It does not
follow the step either: the image stays at -75.8 and -77.0 dBc from fs/10 to near Nyquist, where
a timing term would rise by 9.4 dB. The model has no such term by construction. Its driver bench
gives every switch of a side the same charge, and the drivers of its array run draw their own
mismatch rather than the whole circuit's, so the model's pair A against pair B terms belong to
another draw. The model's own pair-B static levels add -116 to -118 dBc at the image. For scale, a
charge into the output that a cell drives of about 0.013 fC a unit in every period (0.4 fC for a
32-unit cell), lower when pair B carries the current than when pair A does, would give this gain.
No run has shown which mechanism it is. HD2 misses by 3.3 to 6.2 dB and HD3 at fs_cold by 4.8 dB, the model higher in
some rows and lower in others.

The segment junctions limit the resolution. The segmented record differs from the single run by up
to 0.03 LSB in the three samples after each of its four junctions (section 2.12). Those twelve
samples add about -104 dBc to a bin if they add at random and up to -93 dBc if they add in phase,
so the near-Nyquist HD2 of -90.6 dBc is uncertain by a few dB. The pair split of the near-Nyquist
tone is refused, because there each step is nearly twice the level and the basis has a condition
number of 41.

Not run. The split of a tone without mismatch, which would show whether the pair gain needs the
draw, other samples, runs at tighter reltol, and a driver bench on the whole circuit's draws.
