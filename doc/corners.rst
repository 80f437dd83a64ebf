Corners
=======

The specification's rows hold from 1.62 to 1.98 V and from -20 to 85 C. The locked corners of
``signoff/dawn_trim.toml`` and ``signoff/dt_core.toml`` are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), the slow ones with resistors and capacitors
high and the fast one with them low. Every CI run judges every row there.

Crossed corners
---------------

The locked corners leave out crossings that the ranges allow. We ran each block's shortest bench once
at eight of them, outside CI, from ``benches/crossed.toml`` (``make crossed``):

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_cold_high
     - ss
     - 1.98 V
     - -20 C
     - typical
   * - sf_cold, sf_hot
     - sf
     - 1.8 V
     - -20 C, 85 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.8 V
     - -20 C, 85 C
     - typical
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - -20 C
     - high

Block benches
~~~~~~~~~~~~~

Run: ``signoff sim benches/crossed.toml startup bias_temp loop sa vga_ac vga_dc`` at the eight
corners, on the schematic netlists of commit 895eba1 (dt_core resized but not yet drawn, dt_integ
and dt_sa as first built). bias_temp then still held the tail node at 0.45 V through ammeters, as it
did before it moved to dt_core's ports. Figures that miss their row are marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - figure (row)
     - ff_hot_low
     - ss_cold_high
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - G(0) (at most 0.40)
     - 0.363
     - 0.338
     - 0.348
     - 0.406*
     - 0.321
     - 0.311
     - 0.359
     - 0.369
   * - G(15) (at least 1.9)
     - 2.358
     - 2.187
     - 2.287
     - 2.378
     - 2.141
     - 2.236
     - 1.954
     - 2.601
   * - largest adjacent ratio (at most 1.30)
     - 1.303*
     - 1.271
     - 1.272
     - 1.268
     - 1.275
     - 1.338*
     - 1.256
     - 1.284
   * - G at +-100 mV (0.8 to 1.2)
     - 1.038 to 1.122
     - 1.000 to 1.157
     - 1.000 to 1.164
     - 1.015 to 1.128
     - 0.994 to 1.149
     - 1.063 to 1.119
     - 1.028 to 1.123
     - 0.988 to 1.153
   * - VGA bandwidth, MHz (at least 30)
     - 93.4
     - 97.1
     - 98.9
     - 92.9
     - 97.6
     - 91.6
     - 108.0
     - 86.3
   * - vcmi, V (1.1 to 1.2)
     - 1.164
     - 1.138
     - 1.067*
     - 1.164
     - 1.140
     - 1.238*
     - 1.253*
     - 1.067*
   * - tail current at code 15, uA
     - 103.2
     - 88.9
     - 87.0
     - 104.0
     - 86.8
     - 103.0
     - 105.6
     - 87.5
   * - phase margin DM and CM, deg (at least 45)
     - 75.2, 74.9
     - 69.4, 75.4
     - 69.2, 75.3
     - 74.8, 75.8
     - 69.1, 75.3
     - 75.6, 75.8
     - 66.9, 72.5
     - 76.2, 76.5
   * - OTA gain, dB (at least 66)
     - 102.9
     - 108.6
     - 105.9
     - 105.0
     - 106.3
     - 105.6
     - 101.0
     - 109.4
   * - start-up ratio, 1 us and 1 ms
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
   * - comparator threshold error, mV (at most 10)
     - 1.66
     - 1.86
     - 1.78
     - 1.70
     - 19.98*
     - 19.98*
     - 2.05
     - 1.54
   * - comparator decision, ns (at most 50)
     - 3.7
     - 2.4
     - 2.0
     - 3.0
     - 3.9
     - 3.6
     - 5.0
     - 2.4

The tail current row holds at tt only; it is printed for the record.

Channel
~~~~~~~

The channel deck ran at the two crossings where the blocks left the least margin: fs_hot (largest
gain step, comparator search at its edge) and ss_hot_rc_low (lowest G(15), least phase margin, vcmi
highest). Run: ``signoff sim benches/crossed.toml channel --corner fs_hot,ss_hot_rc_low``, schematic,
commit aa9dd1c with dt_core's own wire estimates already taken out.

.. list-table::
   :header-rows: 1

   * - corner
     - codes after the five trim symbols
     - trim_ok
     - positive and negative symbol, V
     - wrong code, V
     - no signal, V
   * - fs_hot
     - 4 2 3 3 3
     - 1
     - 0.352, -0.352
     - 0.044
     - 0.000006
   * - ss_hot_rc_low
     - 4 2 3 2 2
     - 1
     - 0.392, -0.392
     - 0.049
     - 0.000009

Both meet every channel row, so the trim absorbs the VGA's misses at these corners.

Reruns after the mends
~~~~~~~~~~~~~~~~~~~~~~

The misses above were rerun once dt_core was drawn, its pairs simulated as drawn fingers and its boost
diode grown to 12 fingers (commit 82fca82, dt_core extracted, the other blocks schematic):

- sa at fs_cold and fs_hot: 1.78 and 1.70 mV. The 19.98 mV was the bench's own fault (its search
  clock reached only half the supply, below the kit buffer's trip point at fs), see the failure
  notes. Every crossed corner now meets the three comparator rows.
- vga_dc at sf_hot, fs_hot and ff_hot_low: G(0) 0.379, 0.303 and 0.339, G(15) 2.347, 2.327 and 2.355,
  largest adjacent ratio 1.280, 1.351 and 1.317 (the first step, G(1)/G(0)).
- bias_temp at the eight crossings: vcmi 1.066 to 1.253 V, tail current 79 to 101 uA.
- channel at fs_hot and ff_hot_low, the two crossings where the first gain step misses (commit
  ebeb966, dt_core extracted): codes 4 2 3 3 3 at both, trim_ok high, symbols 0.347 and -0.346 V at
  fs_hot and 0.361 and -0.360 V at ff_hot_low, wrong code 0.043 and 0.045 V, no signal under
  0.00002 V. Every channel row is met there.

What failed, and the second round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the reruns above two crossed misses stood:

- vcmi left 1.1 to 1.2 V at four crossings (1.066 V at sf_cold and ff_cold_rc_high, 1.237 V at
  fs_hot and 1.253 V at ss_hot_rc_low). The first reading blamed the beta multiplier's beta R.
- The first gain step reached 1.351 at fs_hot and 1.317 at ff_hot_low, against the own row's 1.30,
  after the boost diode had already grown to 12 fingers. The first reading blamed fast NMOS at the
  lowest codes.

Operating points at the crossings (schematic) showed both readings wrong; the design failures give
the detail. The IR part of vcmi is nearly PTAT and the same at every process, and the spread comes
from the NMOS threshold in the diode's Vgs and from temperature. The first step comes from the mixer:
at the kit's fs corner the off low-threshold PMOS of the crossed gates conducts about 9 uS when the
VGA's outputs sit within 50 mV of VDD, at code 0. These attempts followed, on the schematic. The vcmi
attempts ran bias_temp at the four locked and eight crossed corners, with vga_dc, loop and startup at
the locked ones; the step attempts ran vga_dc at the locked corners and at fs_hot, ff_hot_low, sf_hot
and fs_cold, and bias_temp at tt:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result (schematic)
   * - vcmi 2
     - MD1 replaced by a substrate PNP (pnp_05v5_W0p68L0p68), RX at 1.41/61
     - vcmi 1.118 to 1.187 V, met, the spread now set by temperature the other way
   * - vcmi 3
     - the PNP, MP3 at four units, RX at 1.41/40 and a divider RY of twenty 0.69/66 segments to VSS
     - vcmi 1.135 to 1.167 V, met; dt_bias draws 19.2 uA at tt (15.9 uA before)
   * - step 2
     - a 2/4 NMOS bleed of 24 units from each VGA output, gate nbias
     - largest step at most 1.291, met, but 20 uA more and the tail row at 108.4 uA against 110
   * - step 3
     - mixer PMOS at standard threshold 30/0.35, lvt NMOS widened from 8 to 18 um
     - largest step at most 1.288, met, VGA bandwidth at ss_hot 60.5 MHz against 80.0 MHz

Attempts vcmi 3 and step 3 were kept. dt_core was redrawn with the four MP3 fingers, the PNP and the
RY row (dt_core.toml: SIGNOFF PASS, 108 devices, 26804 um2 against 24151 um2); the mixer is not part
of the drawing. ``make crossed`` on commit cf7cc0a then gave, dt_core extracted and the other blocks
schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - G(0)
     - G(15)
     - largest adjacent ratio
     - VGA bandwidth, MHz
     - vcmi, V
     - tail current, uA
   * - ff_hot_low
     - 0.369
     - 2.352
     - 1.284
     - 59.1
     - 1.143
     - 97.0
   * - ss_cold_high
     - 0.340
     - 2.308
     - 1.282
     - 60.9
     - 1.158
     - 82.0
   * - sf_cold
     - 0.332
     - 2.312
     - 1.284
     - 62.2
     - 1.147
     - 80.8
   * - sf_hot
     - 0.379
     - 2.345
     - 1.280
     - 58.4
     - 1.151
     - 98.4
   * - fs_cold
     - 0.329
     - 2.292
     - 1.285
     - 61.3
     - 1.151
     - 79.7
   * - fs_hot
     - 0.374
     - 2.311
     - 1.280
     - 57.6
     - 1.155
     - 95.4
   * - ss_hot_rc_low
     - 0.350
     - 1.990
     - 1.266
     - 68.0
     - 1.162
     - 98.1
   * - ff_cold_rc_high
     - 0.360
     - 2.681
     - 1.295
     - 54.3
     - 1.149
     - 81.4

Every row of those benches is met at the eight crossings: the phase margins are at least 69.8 and
76.1 deg, the OTA gain at least 108.7 dB, the start-up ratios 1.00, and the comparator's threshold
error and decision time at most 2.05 mV and 5.01 ns, all at ss_hot_rc_low. The largest step is the
first at every crossing, and the least margin is 1.295 at ff_cold_rc_high, where high resistors raise
every gain. The channel deck at fs_hot and ss_hot_rc_low (same run) settled on codes 4 2 3 3 3 and
4 2 3 2 2 with trim_ok high, symbols of 0.375 and -0.374 V and of 0.381 and -0.381 V, the wrong
code at 0.047 and 0.048 V and no signal under 0.00004 V, so every channel row is met there too. At
the four locked corners the whole run of cf7cc0a holds every row (README).

Channel output over temperature
-------------------------------

The drift rows hold the VGA's gain at the code trimmed at 27 C. The channel's output drifts less,
because R_int C_int and the resistor loads move with it. ``make drift-symbols`` on commit cf7cc0a
(dt_core extracted) ran one positive symbol at that code at -20, 27 and 85 C:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - gain drift, -20 and 85 C
     - symbol at 27 C
     - symbol drift, -20 and 85 C
   * - ss_hot
     - 5
     - -4.7%, +5.7%
     - 0.398 V
     - -2.6%, +2.3%
   * - ff_cold
     - 1
     - -5.7%, +6.3%
     - 0.327 V
     - -3.7%, +2.6%

Top supply with the hot end
---------------------------

No locked corner joins 1.98 V with 85 C, where the code-0 gain is highest: at code 0 the pairs run
near weak inversion, so the gain follows the tail current, which grows with temperature and, before
the cascodes, with the supply. The row ``vga_gain_lowest_hot_top_supply`` of
``signoff/dawn_trim.toml`` therefore runs vga_dc at 1.98 V and 85 C with the transistors and
passives of tt, ss_hot and ff_cold. dt_core, dt_mixer and dt_integ extracted:

.. list-table::
   :header-rows: 1

   * - transistors and passives
     - G(0), before the cascodes (design run)
     - G(0), CI run of b1ed631
   * - tt
     - 0.4049
     - 0.3716
   * - ss_hot
     - 0.4008
     - 0.3662
   * - ff_cold
     - 0.4082
     - 0.3770

The cascodes of MN2 and of the sink's units are in the design failures. At the four locked corners
the same run gives G(0) at most 0.3546 (ss_hot) against 0.3693 before, and G(15) at least 2.2227
(ss_cold) against 2.294.

CI time
-------

Every landing records what its CI run cost, against the aim of 30 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - run
     - wall
     - CPU
     - longest benches, share of the CPU time
   * - ``.ci/run`` on a clean clone of commit f7d2e2e, empty HOME, 8 cores
     - 20 min 20 s
     - 135 min (133.6 user, 1.2 system)
     - vga_dc 27%, channel 26%, drift 19%, offset (20 seeds) 14%, nosig (20 seeds) 7%
   * - ``.ci/run`` on a clean clone of commit eb6ecf4, empty HOME, 8 cores (the same figures)
     - 17 min 9 s
     - 130 min (128.5 user, 1.1 system)
     - not taken again
   * - ``.ci/run`` on a clean clone of commit 9dcfaa3, empty HOME, 8 cores, with the model, logic
       bench, flow, noise bench, two more faults and the datasheet
     - 39 min 0 s
     - 231 min (229.1 user, 2.2 system)
     - channel 31%, mc (20 seeds) 20%, drift 11%, trim 10%, nosig (20 seeds) 8%; the faults took
       7 min 15 s after the rows, most of it the trim bench again at four corners
   * - ``make signoff`` on commit cf7cc0a (steps of 20 ns, drift's symbols left out, the mixer and
       dt_bias changes), 8 cores, both configurations
     - 15 min 13 s
     - not taken (85 minutes of single-thread jobs)
     - channel 33%, mc 24%, trim 8%, drift 8%, nosig 8%, sa 7%; the faults took 196 s
   * - ``.ci/run`` on a clean clone of commit 8fcb1f6, empty HOME, 8 cores (the same figures as the
       run of cf7cc0a, value for value)
     - 13 min 46 s
     - 87 min (85.4 user, 1.5 system)
     - rows 593 s, faults 209 s
   * - ``.ci/run`` on a clean clone of commit 6319c7d, empty HOME, 8 cores, every leaf drawn and
       extracted, the five configurations side by side
     - 71 min 28 s
     - 483 min (478.3 user, 4.3 system), with design runs of about 12 minutes on the same machine at
       its start
     - channel 36%, mc (20 seeds) 19%, trim 10%, drift 7%, vga_dc 7%, nosig (20 seeds) 7%; dawn_trim
       rows 3432 s and faults 802 s, the channel decks 2288 to 2468 s of analysis a corner
   * - ``.ci/run`` on a clean clone of commit 9304d9a, empty HOME, 8 cores, nothing else running
       (the same channel figures as the run of 6319c7d)
     - 69 min 35 s
     - 468 min (463.7 user, 3.8 system)
     - dawn_trim rows 3239 s and faults 907 s
   * - ``.ci/run`` on a clean clone of commit b1ed631, empty HOME, 8 cores, with the code-0 row at
       1.98 V and 85 C; a design run of the drift bench overlapped its first 9 minutes
     - 48 min 35 s
     - 318 min (313.8 user, 3.7 system)
     - dawn_trim rows 2192 s and faults 688 s, the channel decks 1271 to 1478 s a corner
   * - ``.ci/run`` on a clean clone of commit e853962, empty HOME, 8 cores, nothing else running
       (every value of spec/values.csv the same as in the run of b1ed631)
     - 38 min 3 s
     - 259 min (256.3 user, 3.1 system)
     - dawn_trim rows 1793 s and faults 471 s

The shares are taken from the file times of each run folder, so they are approximate. dt_core's
extraction made the channel deck 2.7 times slower than on the schematic (665 to 720 s of analysis
a corner against 243 to 263 s), and vga_dc about four times (11 min a corner at tt), because every
finger and dummy of the flat extraction is its own instance. The vga_dc part was later traced to
gmin stepping at every point of its DC sweep under sign-off's simulator set-up (its HSPICE
compatibility mode), which the earlier check, run without that set-up, could not see. The sweep is now
a slow ramp and vga_dc takes 63 to 87 s a corner (see the design failures).

The run of 9dcfaa3 missed the 30-minute aim by 9 minutes. Its CPU time alone needs 29 minutes on 8
cores, and two waits added the rest: drift (13 min a corner, the longest single job) was started only
after the channel runs, 18 minutes in, and the faults ran after the rows, four trim runs on four
cores for most of their 7 minutes, while 106 core-minutes of the run stood idle.

We then cut the work rather than reorder it, because sign-off starts the benches in the order of the
locked rows:

- Every long transient takes steps of at most 20 ns, ten a chip, where it took 4 or 8 ns. At tt, in
  design runs on commit 97115d7, the channel deck gave every figure the same to 0.01 mV with 10, 20
  and 40 ns (462, 433 and 418 s of analysis), the trim bench's block runs gave the model's parameters the same to 0.01%, and the
  offset deck moved V_os and the no-signal output by 0.1 to 0.2% against 8 ns at seeds 1 and 2.
- drift's three channel symbols at -20, 27 and 85 C, a figure that no row holds, run only with
  ``make drift-symbols``.

``make signoff`` on commit cf7cc0a then took 15 min 13 s for both configurations (dawn_trim 647 s of
rows and 196 s of faults, dt_core 24 s). Its jobs added up to 85 minutes on one thread each: channel
33%, mc 24%, trim, drift, nosig and sa 7 to 8% each. drift again ended last, 634 s in. The CI run
of 8fcb1f6 then took 13 min 46 s in all, within the aim of 30 minutes.

Every leaf extracted
~~~~~~~~~~~~~~~~~~~~

With dt_mixer, dt_integ and dt_sa drawn and every bench on their extractions, the channel deck no
longer fits its old time-out of 20 minutes a corner: the first whole run on commit bbab42b stopped it
at every corner, and drift's trim took 19 min 21 s. That run's other jobs added up to about 270
minutes on one thread each (mc 30%, drift 14%, nosig 14%, trim 12%, sa 7%, loop 6%), before the
channel decks.

We timed the first 36.2 us of the channel deck (the power-up and one trim frame) at tt in design
runs, with one block at a time back on its schematic:

.. list-table::
   :header-rows: 1

   * - blocks extracted
     - analysis
     - time points
     - of which loading the devices
   * - all four
     - 313 s
     - 8438
     - 184 s
   * - all but dt_integ
     - 221 s
     - 8430
     - 141 s
   * - all but dt_sa
     - 300 s
     - 8426
     - 182 s
   * - all but dt_mixer
     - 334 s
     - 9268
     - 197 s

The number of time points does not move, so the cost lies in evaluating the extraction's devices, one
instance a finger, dummies included, where the schematics hold one instance with a multiplier. The
whole deck therefore takes about 35 minutes a corner at tt. Three simulator settings were tried on the
same 36.2 us: ``method=gear`` took 19% longer (9623 points), ``reltol=2e-3`` 9% less with the
output at the end of the frame moved by 7 uV, and ``trtol=20`` changed nothing. None brings the deck
near the aim, and fewer power-up microseconds would save at most 4% of a deck whose 9 frames the rows
need, so the deck keeps its settings and its time-out is 60 minutes. The whole run is now bound by the
channel decks, and ``make signoff`` runs the five configurations side by side so that the leaves'
own runs use the cores that stand idle while the channel decks end.

The CI run of 6319c7d took 71 min 28 s against the aim of 30 minutes, within CI's 120 minutes. Its
wall time is set by the channel decks (38 to 41 minutes of analysis a corner, started 4 minutes in)
and then by the faults, which rerun the trim bench at four corners (802 s). We leave the aim missed
and recorded rather than drop a frame that a row needs.

The CI runs of b1ed631 and e853962 took 48 min 35 s and 38 min 3 s with the same deck settings,
the first with its channel decks at 21 to 25 minutes a corner. The 30-minute aim stays missed.
