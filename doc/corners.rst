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

What failed
~~~~~~~~~~~

- vcmi leaves 1.1 to 1.2 V at four crossings (1.066 V at sf_cold and ff_cold_rc_high, 1.237 V at
  fs_hot and 1.253 V at ss_hot_rc_low). Its IR part is the beta multiplier's current through a
  resistor, which runs in moderate inversion and so moves with beta R across the crossed passives.
  Listed in ``signoff/pending``.
- The first gain step reaches 1.351 at fs_hot and 1.317 at ff_hot_low, against the own row's 1.30.
  Fast NMOS put the boost and the pairs deepest in weak inversion at the lowest codes. Listed in
  ``signoff/pending``. The channel still trims to 0.347 V at fs_hot and 0.361 V at ff_hot_low.
- G(0) at sf_hot (0.406) and the comparator at the fs corners were mended, as above.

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
