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

Make targets
------------

=====================  ========================================================================
Target                 What it does
=====================  ========================================================================
``make model``         the trim bench at the four corners into ``build/model``, then the
                       parameters of every corner as one table
``make trim STEP=25m`` the code and the settled output of the model at tt for one step from
                       10m to 40m, on the parameters of the last tt run (made first if missing)
``make mc``            the mc and nosig benches over 20 seeds, with each seed's figures, the
                       model's no-signal output beside the transistors', and their rms and worst
``make trim-seeds``    after ``make model`` and ``make mc``: the trim over 10 to 40 mV in 0.1 mV
                       steps at every corner with each seed's comparator errors (DR12)
``make agree-ends``    the agree bench at 10 and 40 mV at ss_hot and ff_cold
=====================  ========================================================================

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
