Channel model
=============

``model/dt_ana_model.sv`` is a real-number model of the read channel for Icarus. It advances one
chip per clock edge and runs beside ``rtl/dt_trim.sv`` itself, so the trim search it exercises is the
logic that is synthesised. ``tb/dt_model_tb.sv`` drives it with the frame of the channel deck: 128
integrating chips, chip 128 in which both comparators decide and dt_trim samples them, and chip 129
in which the integrator and the VGA input are reset.

Equations
---------

For chip n of a symbol at code k, with the sensor drive d(n) and its level d_r at the last reset:

- VGA: v_vga = eta(k) T_k(V_step (d(n) - d_r)), where T_k is the differential DC transfer of code k,
  interpolated linearly on a 5 mV grid over +-150 mV.
- Mixer: v_mix = +v_vga while pn is high and -v_vga while pnb is high. With both low the integrator
  holds.
- Integrator: v_out <- v_out (1 - leak) + s(n) g (v_mix + V_os) + V_res/128, clipped to the measured
  swing, where g = T_chip/(R_int C_int) per chip (A = 128 g) and s(n) = 1 - d_start for the first chip
  after reset and 1 otherwise.
- Comparators: cmp_a is high when v_out > V_ref_a + e_a(V_ref_a), and cmp_b likewise with e_b. The
  errors e_a and e_b are interpolated between the five references -0.2, 0.2, 0.3, 0.4 and 0.5 V.

``symbol_output(code, step, sign)`` gives the end-of-symbol output by the same functions, without
the frame, for benches that need the search rule from the model.

Several sensors on one line
---------------------------

For the multi-channel mode the model holds up to 32 sensors on one line and as many lanes, set up
through ``set_line``, ``set_sensor`` and ``set_sign``. Sensor i and lane i use the main code shifted by
s_i chips, and every lane has the block runs of lane 0 (the same tables, eta, integrator and
comparator errors). For chip n:

- Line: the VGA reads the sum of every sensor's change since the last reset, V_in = sum V_step,i
  (d_i(n) - d_r,i). A silent sensor holds its level, so it adds nothing. A sum outside the table is
  fatal, as for one sensor (DR21).
- Settling memory: v_vga = eta(k) (T_k(V_in(n)) + m(k)/(1 - m(k)) T_k(V_in(n-1))), with V_in(-1) = 0
  after reset. eta is measured on a pattern to which the chip before adds nothing, so it already holds
  the share m that a chip loses.
- Lanes: each lane integrates v_vga times its own code, with the integrator of lane 0.
- Comparators: every dt_sa draws (V_ref + V_lane)/1 MOhm, in differential terms, from its reference
  pair, so through the source resistance R_src each threshold moves by
  -R_src sum_j (V_ref + V_lane,j)/1 MOhm (DR23). The comparator errors were measured with one dt_sa on
  2 kOhm, which holds that lane's own share at 2 kOhm, so the model adds the other lanes' shares and
  (2 kOhm - R_src)(V_ref + V_lane,i)/1 MOhm for its own.

The single channel runs on the ports as before, with no memory and no loading term. Over a symbol of
the main code alone the chip before adds nothing but through the leak's weighting (0.2 uV at ss_hot),
and the comparator errors already hold the one lane's loading at 2 kOhm.

``tb/dt_model_tb.sv`` runs the line from a file of commands (``+line=FILE``): ``lanes COUNT R_SRC``,
``sensor INDEX SHIFT STEP_UV``, ``trim LABEL`` (the search on lane 0 with every sensor sending +),
``fixed CODE`` and ``frame LABEL SIGN ...``. Each trim and frame writes one row with the code, every
lane's output 10 ns into chip 128 and both decisions of every lane.

Parameters
----------

Each parameter file is written by the bench that runs the model, from block runs that the same bench
makes at its own corner and seed through sign-off's header and netlist (dt_core extracted, the other
blocks as schematics). Nothing is shared between benches. The file names the runs that wrote it.

============  ==============================================================================
Parameter     Block run
============  ==============================================================================
T_k           the vga_dc deck as it stands, one ramp a code over +-150 mV
g, leak,      the offset deck's read path with the VGA held in reset and both comparators with
d_start,      their references as loads (DR18): a 15 mV test source of either sign read after 16,
V_os          32 and 64 chips. The half-difference gives g, the leak and the start-up delay and
              the half-sum gives V_os. g is referred to the voltage that reaches the integrator's
              input pins, because the test source sees the held VGA's output resistance in series
              (7% of the source at tt)
swing         the same read path with a 0.1 V test source of either sign, read after 40 chips
eta(k)        eight chips of the sensor (pattern 11001100, one level change per high chip as in
              the main code) through dt_core, the mixer and dt_integ at codes 0 and 15, from
              chip 5 after reset with the mixer passing before it, against g and T_k; linear in
              the code between them
m(k)          the eta run: the VGA output averaged over the pattern's first chip, which has the
              sensor's edge and no mixer edge, against its levels before the edge and at the end
              of the next chip; linear in the code between codes 0 and 15
e_a, e_b      the sa_offset deck as it stands
V_res         the offset deck (mc only; with no mismatch drawn it is some microvolts and is
              written as 0)
============  ==============================================================================

The leak is signed, and at tt it reads -2e-6 per chip over the first 64 chips. Read over a whole
symbol (32, 64 and 128 chips) it was -6e-5 per chip at tt, because the ramp steepens by about 0.8%
in the second half of the symbol, at 5 mV as at 15 mV of test source. The model does not carry that
late steepening, which leaves it about 0.4% low on a full symbol; the readings stop at 64 chips to
halve the run. The eight-chip pattern ends low, so the
charge that the mixer's output node returns to the integrator when the mixer opens carries no signal,
as after chip 127 of a symbol. Read after one chip instead, that charge made eta 1.13, and a mixer
left open before the pattern let the integrator's inputs float (see the design failures).

Benches
-------

``trim`` (every corner) writes ``model.params`` and ``trim_sweep.dat`` in its run folder and prints
the least and largest settled output and the most symbols over steps of 10 to 40 mV in 1 mV steps,
each with the step at which it occurs. ``agree`` (tt) runs the model's trim at 25 mV, one positive
symbol on transistors at the code the model picked, and the model's symbol at that code and at the
step read on the transistors, and prints their difference. ``mc`` (tt, 20 seeds) runs the offset and
sa_offset decks at each seed and the model with no signal at code 15, one frame after power-up.
``agree4`` (tt) makes the same block runs and the vga_dc4 deck, scales the VGA tables by the four-lane
load that it reads (``model4.params``), trims the model with four sensors of 25 mV on shifts 0, 32,
64 and 96, every sensor sending + and the references on 500 Ohm, then runs one + + + + frame of
dt_ana4 on transistors at that code (the multi_frame deck with its own stimulus, a 2 us power-up) and
the model's frame at the same code and at the step read on the transistors. It prints each lane's
output from both and the largest difference (row multi_model_agreement).

Make targets
------------

=======================  ========================================================================
Target                   What it does
=======================  ========================================================================
``make model``           the trim bench at the four corners into ``build/model``, then the
                         parameters of every corner as one table
``make trim STEP=25m``   the code and the settled output of the model at tt for one step from
                         10m to 40m, on the parameters of the last tt run (made first if missing)
``make mc``              the mc and nosig benches over 20 seeds, with each seed's figures, the
                         model's no-signal output beside the transistors', and their rms and worst
``make trim-seeds``      after ``make model`` and ``make mc``: the trim over 10 to 40 mV in 0.1 mV
                         steps at every corner with each seed's comparator errors (DR12)
``make agree-ends``      the agree bench at 10 and 40 mV at ss_hot and ff_cold
``make capacity``        after ``make model``: 1 to 32 sensors sharing one line at every corner,
                         and the smallest step ratio to lane 0 that a lane decides right
=======================  ========================================================================

Results
-------

The figures below come from the whole ``signoff run`` of ``signoff/dawn_trim.toml`` that ``make
signoff`` started at 10:03 UTC on 2026-12-20 on commit cf7cc0a (SIGNOFF PASS), and from the design
runs named with them, on the same commit. Every figure is the model's, on parameters from block runs
of the extracted dt_core with dt_mixer, dt_integ and dt_sa as schematics; the agree figures set the
model against one symbol on those transistors.

Parameters from the trim bench's block runs:

=========================  ========  ========  ========  ========
Parameter                  tt        ss_hot    ss_cold   ff_cold
=========================  ========  ========  ========  ========
A = 128 g                  44.77     34.16     36.04     60.23
leak over a symbol         -0.03%    -0.04%    -0.05%    -0.02%
swing (differential)       1.30 V    0.99 V    1.04 V    1.65 V
eta at code 0 and 15       1.005,    1.004,    1.005,    1.007,
                           1.001     0.999     1.000     1.002
=========================  ========  ========  ========  ========

Trim over 10 to 40 mV in 1 mV steps (trim bench, rows trim_low, trim_high and trim_symbols):

=========  ==================  ==================  =======
Corner     least output        largest output      symbols
=========  ==================  ==================  =======
tt         0.3154 V at 40 mV   0.3942 V at 11 mV   5
ss_hot     0.3260 V at 40 mV   0.3977 V at 21 mV   5
ss_cold    0.3371 V at 36 mV   0.3981 V at 14 mV   5
ff_cold    0.3143 V at 31 mV   0.4047 V at 40 mV   5
=========  ==================  ==================  =======

Every step ended with trim_ok high.

Model against transistors, one positive symbol at the code the model's trim picked, at the step read
on the transistors:

=======  ========  ====  ==========  ===========  ==========
Corner   step      code  model       transistors  difference
=======  ========  ====  ==========  ===========  ==========
tt       24.60 mV  3     0.3718 V    0.3686 V     3.24 mV
ss_hot   9.94 mV   14    0.3791 V    0.3761 V     3.03 mV
ff_cold  9.91 mV   8     0.3796 V    0.3762 V     3.43 mV
ss_hot   39.30 mV  1     0.3203 V    0.3177 V     2.58 mV
ff_cold  38.71 mV  0     0.3918 V    0.3886 V     3.16 mV
=======  ========  ====  ==========  ===========  ==========

The tt row is the agree bench of the whole run (row model_agreement); the others are ``make
agree-ends``, started at 10:33 UTC.

No signal over 20 seeds at tt (mc bench of the whole run, row no_signal_mismatch): the model's
output at code 15 was at most 0.0299 V (seed 14), against 0.0293 V on transistors in the nosig bench
(seed 5, row no_signal_transistors_mismatch). Their rms over the 20 seeds is 11.5 and 10.8 mV
(``make mc`` on a clean clone of commit 8fcb1f6, the same figures). The two decks draw different
devices at the same seed (DR15), so only their spreads compare.

Trim with each seed's comparator offsets (DR12, ``tclsh scripts/trim_seeds.tcl`` on the folders of
the same whole run, as ``make trim-seeds`` does on those of ``make model`` and ``make mc``; 80
corner and seed pairs, steps of 0.1 mV from 10 to 40 mV): no step ended outside 0.3 to 0.5 V and no
trim failed.

=========  ===============================  ===============================
Corner     least output                     largest output
=========  ===============================  ===============================
tt         0.3091 V, seed 1, 39.2 mV        0.4008 V, seed 3, 39.7 mV
ss_hot     0.3195 V, seed 1, 39.2 mV        0.4009 V, seed 3, 39.7 mV
ss_cold    0.3260 V, seed 1, 34.8 mV        0.4009 V, seed 15, 14.1 mV
ff_cold    0.3092 V, seed 1, 30.5 mV        0.4047 V, seed 1, 40.0 mV
=========  ===============================  ===============================

The least outputs sit 9.1 mV above 0.3 V at tt and 9.2 mV at ff_cold, both at seed 1, whose
comparator a decides 5.1 mV below its 0.4 V reference (mc bench), so that the SAR stops at a lower
output.

Four lanes against transistors
------------------------------

The agree4 bench was run once at tt as a design run (``signoff sim signoff/dt_ana4.toml agree4
--corner tt``), on the extracted dt_core, dt_mixer, dt_integ and dt_sa. The model's trim with four
sensors of 25 mV, every sensor sending +, ended at code 3. The transistor frame read a step of 24.59 mV, and the model's frame at the same code and step gives:

=====  ===========  ===========  ==========
Lane   model        transistors  difference
=====  ===========  ===========  ==========
0      0.3445 V     0.3201 V     24.4 mV
1      0.3444 V     0.3201 V     24.4 mV
2      0.3486 V     0.3191 V     29.5 mV
3      0.3444 V     0.3111 V     33.4 mV
=====  ===========  ===========  ==========

The largest difference, 33.38 mV, is the figure of row multi_model_agreement (at most 40 mV), so the
row holds with 6.6 mV to spare. The model reads higher on every lane, as the single channel's agree
bench does (13.41 mV at tt in the last whole run), and on transistors lane 3 reads 9 mV below lanes 0
and 1, which the model does not show. The settling memory read in the same eta run was 0.0197 at code 0
and 0.0208 at code 15, and the vga_dc4 deck gave 0.903 and 0.904 of the one-lane gain at codes 0 and 15.

A first run of the bench, with the one-lane tables in the four-lane model, failed the row: the model
read 0.3791 V on lanes 0, 1 and 3 and 0.3837 V on lane 2 against the same transistor outputs, 68.06 mV
apart. The VGA drives four integrators in dt_ana4, which the one-lane tables do not see, so the bench
now scales the tables by the four-lane load that it reads from the vga_dc4 deck.

Capacity
--------

``make capacity`` runs the model with N = 1 to 32 sensors on one line sharing its 100 mV, each with a
step of 100/N mV and its own lane, the references on 500 Ohm. Lane 0 is trimmed with every sensor
sending +. Each of four seeds then runs one frame of random signs, one with random signs and one sensor
silent, and a last frame with every sensor silent gives each lane's no-signal output. The signs come from
the minimal standard generator seeded with 1000 s + N and 2000 s + N for seeds s = 1 to 4. Every lane
has the one-lane VGA tables. The load of N integrators on the VGA is not modelled here, because the trim
absorbs a gain that is lower at every code as long as code 15 still reaches 0.3 V (the agree4 run above
shows the four-lane load at tt).

The product rule and the shared-product rule ask that no three and no four register states of a set XOR
to zero. That is the condition on the columns of a binary code of distance 5 with 7 check bits, so no set
of 12 shifts keeps both. The exhaustive search in ``scripts/capacity.tcl`` finds 11 at most, and the
first it finds, 0 3 6 9 12 15 18 21 25 31 38, gives the sets of 1 to 11 sensors as its first N shifts.
Beyond 11 we add one shift at a time, the one that keeps the spacing rule with the fewest faults. Those
sets break the shared-product rule from 12 sensors (3 pairs share a product) and the product rule from
14 (3 products land on the set). At 32 sensors 371 pairs share a product and 60 products land on the
set.

The figures below come from ``tclsh scripts/capacity.tcl`` on the parameter files of design runs of
the trim bench at the four corners, made after the block runs were set to the corner's supply (see
the design failures), the same block runs as the agree4 run above at tt. The margin is the least of sign times output less 0.2 V over every
sending lane, frame and corner, and the silent-lane output the largest over the silent frames and
corners, also given less the lane's no-signal output.

=======  ========  ================  ===============  ===========  =====================
Sensors  Step      Least margin      Wrong decisions  Silent lane  Silent less no-signal
=======  ========  ================  ===============  ===========  =====================
1        100 mV    0.325 V ss_cold   0                0.025 V      0.0 mV
2        50 mV     0.131 V ss_cold   0                0.026 V      1.4 mV
3        33.3 mV   0.111 V tt        0                0.026 V      1.3 mV
4        25 mV     0.106 V ff_cold   0                0.025 V      1.5 mV
6        16.7 mV   0.102 V ff_cold   0                0.026 V      4.4 mV
8        12.5 mV   0.106 V ff_cold   0                0.027 V      3.8 mV
10       10 mV     0.115 V ff_cold   0                0.028 V      5.1 mV
11       9.09 mV   0.125 V ff_cold   0                0.025 V      3.6 mV
12       8.33 mV   0.090 V ss_hot    0                0.026 V      2.8 mV
14       7.14 mV   0.049 V ss_hot    0                0.026 V      4.3 mV
16       6.25 mV   0.012 V ss_hot    0                0.027 V      2.9 mV
17       5.88 mV   -0.002 V ss_hot   4                0.028 V      3.1 mV
18       5.56 mV   -0.013 V ss_hot   48               0.028 V      2.8 mV
20       5.00 mV   -0.035 V ss_hot   175              0.028 V      2.5 mV
24       4.17 mV   -0.066 V ss_hot   525              0.026 V      1.5 mV
32       3.13 mV   -0.105 V ss_hot   966              0.026 V      2.9 mV
=======  ========  ================  ===============  ===========  =====================

.. image:: capacity.png

We read three things from it:

- Every lane decides right up to 16 sensors at every corner, and the least margin stays above 0.09 V
  up to 12. What ends the line is the step, not the crosstalk. From 14 sensors at ss_hot and ss_cold
  (18 at tt, 25 at ff_cold) the step is below what code 15 lifts to 0.3 V, the trim ends at code 15
  with trim_ok low, and the margin falls with the step. Those steps lie below the specification's 10 mV.
- The silent lane reads 16 to 29 mV at every N. Nearly all of it is the lane's own no-signal output,
  A V_os from the integrator's offset (16 to 25 mV over the corners), and the crosstalk from the
  other sensors stays within 5.0 mV, with or without the code rules. With steps of at most 100/N mV the
  line stays where the VGA's even and third-order terms are small.
- The sets beyond 11 break the rules without a visible cost at these steps. The rules matter where the
  steps are large, as in the four-sensor mode at 25 mV.

Failures: trim_ok is low at 1 sensor (100 mV) at every corner and at 2 sensors (50 mV) at ff_cold,
where the output at code 0 lies above 0.5 V. Both steps lie outside the specification's 10 to 40 mV.
trim_ok is also low wherever code 15 cannot reach 0.3 V (above), and lanes decide wrong from 17
sensors at ss_hot, 18 at ss_cold, 22 at tt and 30 at ff_cold.

Smallest step ratio
~~~~~~~~~~~~~~~~~~~

The same run sets four sensors on shifts 0, 32, 64 and 96, lane 0 at 10, 13, 16, 19, 22 and 25 mV
and the other three at a ratio r of it, trims lane 0 with every sensor sending +, and runs + + + +,
+ - + - and + - - -. The ratio runs down from 1 in hundredths, and the smallest r is the last at which
lanes 1 to 3 decide right in every frame:

===========  ==============  ==============  ==============  ==============
Lane 0 step  tt              ss_hot          ss_cold         ff_cold
===========  ==============  ==============  ==============  ==============
10 mV        0.63 (0.373 V)  0.60 (0.379 V)  0.59 (0.382 V)  0.64 (0.379 V)
13 mV        0.65 (0.360 V)  0.57 (0.397 V)  0.58 (0.392 V)  0.63 (0.381 V)
16 mV        0.60 (0.391 V)  0.61 (0.374 V)  0.63 (0.359 V)  0.70 (0.344 V)
19 mV        0.66 (0.352 V)  0.57 (0.398 V)  0.60 (0.378 V)  0.72 (0.339 V)
22 mV        0.68 (0.345 V)  0.63 (0.360 V)  0.59 (0.384 V)  0.62 (0.388 V)
25 mV        0.60 (0.389 V)  0.64 (0.353 V)  0.60 (0.378 V)  0.68 (0.358 V)
===========  ==============  ==============  ==============  ==============

Lane 0's output at that ratio is given in parentheses, because its code moves with the other sensors'
compression. The largest ratio is 0.72 (ff_cold, lane 0 at 19 mV and 0.339 V), so over every corner
and step the smallest step ratio is 0.72: a lane whose step is at least 0.72 times lane 0's decides
right. In every case the lanes
decided right once r times lane 0's output reached 0.225 to 0.244 V rather than 0.2 V: a negative lane
reads its no-signal output (A V_os) less its signal, so it needs the larger step. The model therefore
gives about 0.24 V over lane 0's output, or 0.8 with lane 0 at the 0.3 V that the window allows. The
dawn-trim architecture (section "Multi-channel mode") took 0.2 V over 0.3 V, about 0.67, with no
offset.
