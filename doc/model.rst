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
              the main code) through dt_core, the mixer and dt_integ at codes 0, 8 and 15, from
              chip 10 after reset with the mixer passing before it, against g and T_k; linear in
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
