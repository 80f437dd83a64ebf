Design failures
===============

Each failure met on the way, with its cause and its fix. Figures come from schematic runs of the
named bench at the named corner.

Mixer switches too resistive at the low end of the VGA output
--------------------------------------------------------------

- Seen: a quad of standard-threshold transmission gates (NMOS 2/0.15, PMOS 6/0.15) read 7.9 kOhm
  at VDD - 0.8 V at ss_hot, and 5.7 kOhm at ss_cold after widening to 8 and 20 um, against a
  budget of 1 kOhm (1% of R_int).
- Cause: at 1.62 V a signal near 0.82 V leaves both devices of a gate within about 0.3 V of
  threshold, and ss raises both thresholds.
- Fix: low-threshold devices (nfet_01v8_lvt 8/0.15, pfet_01v8_lvt 20/0.35). R_on is now 908 Ohm
  at ss_cold and 202 Ohm at ff_cold at the low end (vga_dc, ron_lo).

First gain step too coarse with a base of three units
-----------------------------------------------------

- Seen: with I1 = (code + 3) I_unit the gain went from 0.32 to 2.77 but the first step was 1.47
  (design-time sweep of bias, sink and VGA at tt).
- Cause: at the lowest codes the pairs and the tail run in moderate inversion, where the gain
  grows nearly as the tail current, not as its square root. The gain then follows about
  (code + base)^1.2, and the first step of that law with a base of 3 exceeds 1.35.
- Fix: a base of four units. The first step is now 1.40 and every other step is below 1.33
  (vga_dc ratio_max). The first step still missed the 1.35 budget; the base later went to 6 units
  (see "First gain step above 1.30").

Tail current over budget at the top code
----------------------------------------

- Seen: 163 uA of tail current at code 15 at tt (bias_temp), against 110 uA.
- Cause: widening the sink's PMOS mirror to 32/2, for compliance at 1.62 V, removed the triode
  loss that had held I1 down at the top codes.
- Fix: tail devices narrowed from 1.2 to 0.8 um and R_L raised from 5 to 6.8 kOhm, which keeps
  the gain span. The tail is 105 uA at code 15 at tt.

vcmi below its range
--------------------

- Seen: vcmi of 0.96 V at tt with a 170-square resistor (design-time operating point of dt_bias).
- Cause: the IR part of vcmi was sized for 4 uA before the beta multiplier was run.
- Fix: 300 squares. vcmi reads 1.106, 1.149 and 1.210 V at -20, 27 and 85 C at tt (bias_temp).

Comparator thresholds moved by kickback in the channel
------------------------------------------------------

- Seen: in the first whole-channel run at tt the trim search walked 8, 4, 2, 1, 0 and the window
  symbol kept code 0 at 0.165 V. Comparator a called 0.305 V above its 0.4 V reference, and the
  dt_sa bench, where every pin was driven through 10 kOhm, had shown no threshold error at all.
- Cause: the StrongARM with a second input pair for the reference pulls charge from its gates as
  the tail switch closes. The references came through 10 kOhm and the signal from the integrator's
  output stage, so the same kick moved the reference by 95 mV and the signal by 11 mV at the moment
  of decision. Lower reference impedance only reversed the error, because the integrator outputs then
  moved more than the references.
- Fix: a resistive subtraction ahead of a two-input StrongARM. Each latch input is the midpoint of a
  signal pin and the opposite reference pin through equal 500 kOhm resistors, with 0.5 pF to hold it,
  so the latch always decides around zero on two equal nodes. The sa bench now drives the signal pins
  through 100 Ohm and the references through 2 kOhm, which is the case that failed. The threshold
  error there is 1.74 mV at tt, most of it the references' own source drop.

Gain spread over the corners from unmatched fingers
---------------------------------------------------

- Seen: with the boost diode drawn as one 6 um finger and the tails as 0.8 um fingers, the gain at
  code 15 fell from 2.51 at tt to 1.66 at ss_cold (vga_dc), below the 1.9 of the specification.
- Cause: the boost stage cancels beta and threshold only between devices of the same geometry. A
  narrow tail finger and a wide diode have different thresholds, and the difference moves with
  process and temperature, so the tail current no longer followed 1/(beta R^2).
- Fix: every NMOS that must track is built of one finger size: 1/2 for the reference and the sink
  units, 1/1.4 for the boost diode and the tails. Over the four corners the gain at code 15 now
  spans 2.08 to 2.32 and at code 0 spans 0.30 to 0.36 (vga_dc).

Sensor step moved with the corner
---------------------------------

- Seen: the channel bench's sensor gave a step of 25.9 mV at tt, 27.7 mV at ss_hot and ss_cold and
  24.2 mV at ff_cold (channel, step_mv), where every corner should see 25 mV.
- Cause: the sense capacitor was a single 2.6 um MIM and the parasitic a single 31.6 um one. The
  perimeter share of the small one is large, and the kit moves perimeter and area apart at its
  capacitor corners.
- Fix: both are built of one 4 um unit, one unit for the sense capacitor and 141 for the parasitic.
  A design-time run of the sensor alone gave 25.66 to 25.79 mV over the four corners with 137
  units, and 25.02 mV at tt with 141. The channel bench holds the step to 24 to 26 mV at every
  corner (row sensor_step).

  The subtraction halves the signal at the latch, so its offset counts twice at the pins. A
  design-time offset deck of dt_sa over mismatch seeds 1 to 8 gave 1.34 to 1.85 mV rms, and the
  20-seed sa_offset bench that replaced it gives sigma 1.46 to 1.74 mV at the five thresholds the
  channel uses (schematic, tt), inside the 3 mV budget.

Resistors and capacitors the kit cannot draw
--------------------------------------------

- Seen: every res_high_po of dt_bias, dt_isink, dt_vga and dt_integ was 1 um wide, and C_int (52.6 um)
  and C_c (31.5 um) were single MIM squares. The kit's generators draw high-resistance poly only at
  0.35, 0.69, 1.41, 2.85 and 5.73 um and MIM sides of at most 30 um, so no layout could match.
- Cause: the widths were taken from the model, which accepts any width.
- Fix: every resistor is 1.41 um wide. R_L, R_CS and R_b are strings of one 1.41/6.9 segment (4, 8
  and 18 segments), R_int is four 1.41/107.35 segments, and C_int and C_c are four 26.23 um and two
  22.21 um MIM units, sized on measured capacitance because the perimeter term makes equal area
  differ by 0.57%. R_int C_int moved by -0.04% at tt (operating point and AC of the old and new
  devices), and the loop bench's phase margins by at most 1.1 deg at the four corners.

Linearity at the cold corners
-----------------------------

- Seen: G at +-100 mV reached 1.211 at ss_cold and 1.203 at ff_cold (vga_dc), past the stretch
  row's 1.2.
- Cause: with tails 2:2:2 the outer pairs carry too little current to hold the gain up at the ends
  of the range.
- Fix: tails 3:2:3 (m = 3). G now lies within 0.987 and 1.162 at the four corners (vga_dc).

Tail current over budget after the linearity fix
------------------------------------------------

- Seen: tails 3:2:3 with a boost diode of 8 fingers gave 144 uA of tail current at code 15 at tt,
  against 110 uA, and 128 uA with all gain resistors 24% longer (design-time sweeps of dt_bias with
  dt_isink, tail node held at 0.45 V, as bias_temp does).
- Cause: the tail fingers copy the boosted diode one to one, and lowering the unit current pushes the
  low codes further into weak inversion, where the boost acts almost exponentially and the first gain
  step grows.
- Fix: a diode of 10 fingers against 8 of tail, so the tails carry 0.8 of the boosted current with
  the same law, the VGA pairs 0.9 as wide and R_L one segment longer. The tail is 94 uA at tt
  (bias_temp).

First gain step above 1.30
--------------------------

- Seen: with the base of 4.5 units the first adjacent gain ratio was 1.313 at tt (vga_dc) and 1.325
  at ss_cold (design-time sweep), above the 1.30 that leaves the SAR's result 8 mV above 0.3 V.
- Cause: at the lowest codes the boost and the pairs run in moderate inversion, so the gain grows as
  about the 1.5th power of (code + base) there.
- Fix: a base of 6 units. The first step is now the largest, at 1.268 to 1.277 over the four corners
  (vga_dc), and the span G(15)/G(0) stays above 5.7 at every corner.

Gain moved 14% over the supply range
------------------------------------

- Seen: at tt the gain at code 0 was 0.351 at 1.62 V and 0.403 at 1.98 V, which put G(0) at 0.399 at
  ff_cold against the specification's 0.40 (design-time sweeps at tt with the supply moved).
- Cause: channel-length modulation of the 1/2 reference and sink fingers and of the L=2 PMOS
  mirrors. The sink units' drains follow the supply through the PMOS diode while the reference is a
  diode at 0.64 V, and the beta multiplier's current moved 8% over the range.
- Fix: reference and sink fingers of 2/4 and PMOS mirrors at L = 4. I_b now moves 5% and the tail 9%
  over the range, and G(0) at tt spans 0.336 to 0.366.

vcmi spread over temperature after the bias change
--------------------------------------------------

- Seen: after the bias change vcmi spanned 1.10 to 1.21 V over the four corners for any length of
  its resistor, against its 1.1 to 1.2 V range (design-time operating points of dt_bias).
- Cause: the IR part of vcmi rises with temperature faster than the Vgs part falls. The first cut
  passed partly because its supply dependence lowered vcmi at ss_hot (1.62 V) and raised it at
  ff_cold (1.98 V).
- Fix: the Vgs device MD1 at 1/1, which gave the least spread of the sizes tried (0.090 V against
  0.095 V for 2/0.5), and RX as eight 1.41/63 segments. vcmi reads 1.104 to 1.197 V over the four
  corners (bias_temp), a margin of 4 and 3 mV.

Comparator search without a clock at the fs corners
---------------------------------------------------

- Seen: the sa bench at fs_cold and fs_hot (crossed corners, schematic) gave a threshold error of
  19.98 mV, the edge of its +-20 mV search, at every reference and from both prior states.
- Cause: the search drove the kit clock buffer's input only to half the supply, 0.9 V. At fs the
  buffer trips at 0.908 V (-20 C) and 0.938 V (85 C), so the comparator saw no clock and q kept its
  operating-point state. The comparator itself was never at fault.
- Fix: the search clock swings to the supply, as the decision sequence and sa_offset already did,
  and a run whose first decision does not leave q at its known level is a failed measure. fs_cold
  now reads 1.78 mV and fs_hot 1.70 mV.

Extracted gain 8% above the schematic's
---------------------------------------

- Seen: the first extraction of dt_core gave 2.34 to 2.45 at code 15 (core bench), where the
  schematic gave 2.10 to 2.28.
- Cause: the schematic drew each n side of the offset pairs as one 28.8 um device and the centre
  pair as 7.2 um devices, while the layout draws 1.8 um fingers. The narrow-width effect of the
  fingers moves their threshold and current apart from one wide device.
- Fix: the schematic gives the pairs nf = 16 and 4, as drawn, so both simulate the same fingers. The
  gain then rose to 0.41 at code 0 at ff_cold (vga_dc), and the boost diode went from 10 to 12
  fingers against the 8 of tail, which lowers every tail by about 17%. vga_dc now gives G(0) 0.296 to
  0.360 and G(15) 2.15 to 2.35 over the four corners, the largest step 1.288, and the tail is 87 uA
  at tt (bias_temp).

OTA offset over its budget
--------------------------

- Seen: the offset bench gave sigma(V_os) 0.441 mV over seeds 1 to 20 at tt, against 0.4 mV.
- Cause: the 120/2 input pair alone carried 0.31 mV. The folding PMOS sources sat within 11 to 20 mV
  of their saturation edge, because dt_integ was sized for 10 uA into ibias_ota and dt_bias gives
  6.6 uA, so every degeneration drop was two thirds of plan. Their low output resistance let the
  PMOS cascodes' mismatch reach the input.
- Fix: the input pair at 240/2, every PMOS mirror unit at 48/6 on the same 24 kOhm, RPCB 100 kOhm so
  the fold nodes sit 0.33 V under VDD, the NMOS sinks at 5.6/8 on 86 kOhm. The larger pair loads the
  output, so the nulling resistor went to 18 kOhm and C_c to 2.25 pF (pm_dm fell to 46.5 deg at
  ff_cold on the old compensation). sigma(V_os) is now 0.215 mV (offset, 20 seeds) and the phase
  margins 68.3 to 79.6 deg over the four corners (loop), all on the schematic.

VGA transfer sweep stepping gmin at every point
-----------------------------------------------

- Seen: vga_dc took 11 to 19 minutes a corner under ``signoff run`` on the extracted dt_core, while
  the same deck run by hand took 98 s. The run's log held 1954 gmin-stepping notes.
- Cause: sign-off's simulator set-up runs ngspice in its HSPICE compatibility mode, in which each
  point of a DC sweep of the extraction failed its first Newton solve and stepped gmin. Raising
  itl1 and itl2 or turning gmin stepping off did not help.
- Fix: the transfer is taken on a slow transient ramp (50 mV/us, 300 mV in 6 us) and linearised onto
  the 5 mV grid. At tt the gains and linearity figures match the DC sweep's to the fourth digit, and
  vga_dc now takes 78 s a corner.

Integrator ramp read as a leak that was not there
-------------------------------------------------

- Seen: the model's first integrator run read the ramp after 64 and 128 chips and took the ratio as
  1 + (1 - leak)^64. The ratio was 2.004 at tt, which no leak gives.
- Cause: the ramp steepens slightly as the output grows, and a start-up delay after reset adds to
  the early reading. Two readings cannot tell a delay from a leak.
- Fix: three readings, after n, 2n and 4n chips. The ratio of the two differences gives the leak
  (signed), and the last reading the start-up delay. Over 32, 64 and 128 chips at tt the leak read
  -6e-5 per chip; over 16, 32 and 64 chips, which the bench now uses to halve its run, it reads
  -2e-6 per chip with a delay of 0.08 chips, so the steepening belongs to the second half of the
  symbol.

eta above one
-------------

- Seen: eta from one chip of a sensor step, read after the mixer opened, was 1.12 to 1.14 at codes 0,
  8 and 15 at tt, against an expected 0.98. With eight chips instead it was 1.34 at code 15 at
  ss_hot.
- Cause: three parts. When the mixer opens, the charge on its output node (the R_int resistors' own
  capacitance and the switches) flows into the integrator, adding about 4.7 mV to one chip's 16 mV.
  The test source of the integrator ramp saw the held VGA's output resistance in series, so g read 7%
  low. And the stimulus left the mixer open for the chips between reset and the measured ones, so
  the integrator's inputs floated; at ss_hot its output then stood still for 0.4 us under a 60 mV
  input and overshot afterwards.
- Fix: eta from eight chips of the pattern 11001100, which ends low so that the returned charge
  carries no signal, as after chip 127 of a symbol, with the mixer passing from reset on and the
  pattern starting on chip 5; g referred to the voltage measured at the integrator's input pins.
  eta is now 0.996 to 1.007 at codes 0 and 15 over the four corners (trim bench).

First gain step at the fs corners from a leaking mixer switch
-------------------------------------------------------------

- Seen: at the crossed corners fs_hot and ff_hot_low the first step G(1)/G(0) was 1.351 and 1.317
  (vga_dc, dt_core extracted), against 1.30. Growing the boost diode did not help.
- Cause: at code 0 the VGA's outputs sit within 50 mV of VDD, and at the kit's fs corner the
  low-threshold PMOS of the mixer reads a threshold of 0.07 to 0.14 V at 85 C. Each off PMOS of the
  crossed gates then conducted 8.7 uS at code 0 and 6.4 uS at code 1, which shunts R_L at the lowest
  codes and pulls G(0) down more than G(1). The tail and the pairs' transconductance still stepped by
  1.30 and 1.28 there, as at tt (operating points, schematic). A 10 uA ideal bleed on each output,
  which keeps the PMOS off, gave 1.296 and 1.289.
- Fix: standard-threshold PMOS (pfet_01v8 30/0.35) in the mixer, and the lvt NMOS widened from 8 to
  18 um so that it alone keeps R_on under 1 kOhm at VDD - 0.8 V. The first step is 1.280 at fs_hot
  and 1.284 at ff_hot_low (vga_dc, dt_core extracted). The price is the VGA's bandwidth into the
  mixer, 50 MHz at ss_hot against 63 MHz before (vga_ac), and more gate charge at each chip edge.

vcmi out of its range at the crossed corners
--------------------------------------------

- Seen: vcmi read 1.066 V at sf_cold and ff_cold_rc_high and 1.237 and 1.253 V at fs_hot and
  ss_hot_rc_low (bias_temp, dt_core extracted), against 1.1 to 1.2 V.
- Cause: the IR part is close to PTAT, because MN1 runs near weak inversion (0.047 to 0.050 V across
  R_b at -20 C and 0.064 to 0.067 V at 85 C at every process), so it moves little with the passives.
  It rises about 120 mV from -20 to 85 C while the Vgs of the 1/1 diode falls only 24 mV, and that Vgs
  carries the NMOS threshold skew, 0.730 V at sf_cold against 0.802 V at fs_cold (operating points,
  schematic).
- Fix: the diode is a substrate PNP (pnp_05v5_W0p68L0p68), whose Vbe carries no MOS threshold and
  falls about 1.5 mV/K. With MP3 at four units, RX at eight 1.41/40 segments and a divider RY of
  twenty 0.69/66 segments from vcmi to VSS, the sum of Vbe and the IR part sits near its own zero
  temperature coefficient at about 1.29 V and RY divides it down to vcmi. A PNP alone (RX at
  1.41/61, no divider) gave 1.118 to 1.187 V over the twelve corners with the spread now set by
  temperature the other way. vcmi is now 1.134 to 1.166 V over the four locked and eight crossed
  corners (bias_temp, dt_core extracted), and dt_bias draws 19.2 uA at tt against 15.9 uA before.

Mixer switch too resistive in the middle of the signal range
-------------------------------------------------------------

- Seen: the mixer bench, which sweeps the whole range from VDD - 0.8 V to VDD, read 1.81 kOhm at tt,
  3.54 kOhm at ss_hot and about 24.6 kOhm at ss_cold for the quad of lvt NMOS 18/0.15 and standard
  PMOS 30/0.35, against 1 kOhm (mixer deck, schematic). vga_dc probes only the two ends of the range
  (ron_lo and ron_hi), where the same quad read under 1 kOhm.
- Cause: near VDD - 0.64 V the lvt NMOS is cut off by its body effect while the standard PMOS still
  has little gate drive. Attempts at ss_cold, one switch alone: a standard PMOS 60/0.15 gave 5.2 kOhm,
  a PMOS 30/0.15 with its well on its source 2.4 kOhm, an lvt NMOS of 36 um 22 kOhm, and an lvt PMOS
  30/0.35 645 Ohm but leaks about 12 uS when off near VDD at fs_hot (see the failure above).
- Fix: the native 3.3 V NMOS nfet_03v3_nvt 10/0.5 in two fingers of 5 um beside the standard PMOS
  30/0.35 in six fingers of 5 um. Its threshold near zero keeps it on over the whole range, and when
  off its gate sits at least 0.8 V below the signal, so it passes at most 0.3 nS (ff, 85 C). The
  extracted quad reads 262 Ohm at tt and 372 Ohm at ss_hot, the worst corner (mixer deck, dt_mixer
  extracted). On the schematic vga_dc at tt kept its gains (0.3649 and 2.3843) and its largest
  ratio (1.2812), the first gain step at fs_hot and ff_hot_low stayed at 1.280 and 1.284, and vga_ac
  at ss_hot rose from 45.7 to 50.9 MHz.

Comparator threshold moved by unequal inner wiring
--------------------------------------------------

- Seen: the first extraction of dt_sa read a threshold error of 4.90 mV at tt, against 1.74 mV on the
  schematic (sa deck, dt_sa extracted). The deck's capacitance probe read dip - din = +0.56 fF and
  lp - ln = +0.20 fF.
- Cause: the tail track ran beside the dip track only, and the crossing of lp lay on met1 beside the
  clock's gate stubs. A femtofarad on one drain of the input pair or on one latch node moves the
  threshold by about 5 mV at 0.4 V.
- Fix: the tracks below the input pair run VSS, dip, tail, din, VSS with stubs of equal length, the
  clock track sits at the bottom of its channel under a VSS track, and lp and ln change sides in two
  twists that cross on opposite metals. The differences are now -0.13 fF and -0.007 fF and the error
  2.09 mV at tt, 2.17 mV at worst (ff_cold), with gp - gn at +0.46 to +0.60 fF, where the threshold is
  least sensitive (signoff/dt_sa.toml, extracted).

Integrator margin lost to coupling between its halves
-----------------------------------------------------

- Seen: the first extraction of dt_integ gave a differential phase margin of 64.5 deg at tt and
  60.9 deg at ff_cold, against 81.7 deg on the schematic (loop deck, dt_integ extracted).
- Cause: the xp and xn tracks and bus columns ran side by side, as did outp and outn, and both output
  rails shared each gap of the MIM array, which put 139 fF between xp and xn and 100 fF between outp
  and outn. That cross coupling feeds each half's output back into the other half's input.
- Fix: quiet columns between the two halves, the input pair, NMOS and resistor rows ending at the bus,
  one output rail in each gap of the array, outn and outp in turn, and each input's met5 rail beside
  the other half's Miller node rather than its own output. The couplings fell to 60 and 51 fF, and the
  margin is 68.7 deg at tt and 65.1 deg at ff_cold on the extraction.

Loop deck passing with a missing injection net
----------------------------------------------

- Seen: with the sense midpoint cmsp removed the loop deck still exited 0 and printed a common-mode
  margin of 74.7 deg (loop deck, schematic), as the old deck had printed 68.28 deg at ff_cold with the
  kit resistor's head node removed.
- Cause: a floating current source on a missing node does not make the operating point fail, and a
  measure that fails keeps the value of the one before it.
- Fix: every measure starts from a value it cannot reach, the solved C_int and sense-resistor half are
  checked against a range, and the deck exits 1 otherwise. Removing cmsp, cms or xp each ends the run
  with exit 1. The deck also solves C_int from its two injections rather than reading it inside the
  kit's MIM, and its common-mode injection sits on the labelled midpoints of the split sense resistors.

PMOS diffusion too far from its well tap
----------------------------------------

- Seen: LU.3 errors in the first drawing of dt_integ, p+ diffusion up to 16.4 um from an n-tap.
- Cause: each 48/6 PMOS unit was one 24 um finger pair, taller than the rule allows between taps.
- Fix: every unit is four 12 um fingers (nf=4 in the schematic too), with n-tap strips between the
  PMOS rows.

Search started late in a frame settling outside the window
----------------------------------------------------------

- Seen: after a finished search, trim_start in chip 120 or 127 of a frame gave code 7 at every step
  with trim_ok high, 0.494, 0.900 and 0.900 V at 12, 25 and 38 mV on the logic bench's set
  ratio_1p30, where the first searches had ended on codes 6, 3 and 1 (logic bench, model with
  dt_trim in Icarus).
- Cause: dt_trim acted on a start on the next clock edge, so the code went to 8 in the middle of the
  frame under way and that frame's sym_end was taken as SAR symbol 1. The frame had been integrated
  almost wholly at the old code, so the first trial read below 0.4 V and bit 3 was kept. The benches
  had missed it because dt_trim_tb read its table at the code present in chip 128, and the logic
  bench marked such a search as mixed and skipped its SAR check.
- Fix: a start is held until the edge that ends chip 128, where the code is set to 8, so SAR symbol 1
  is the next whole frame. The logic bench fails any code that moves on another edge and runs a second
  search after a finished one, started in chip 120 or 127, which must end as the first.

Code-0 gain above 0.40 at the top supply and the hot end
--------------------------------------------------------

- Seen: the gain at code 0 read 0.4082, 0.4049 and 0.4008 at 1.98 V and 85 C with the transistors
  and passives of ff_cold, tt and ss_hot (vga_dc, dt_core extracted), against at most 0.40. No
  locked corner joins the top supply with 85 C.
- Cause: at code 0 the pairs run near weak inversion, so the gain follows the tail current. From
  1.62 to 1.98 V at ff and 85 C the reference current rose 2.6%, mostly through the drain of MN2,
  which follows VDD under the PMOS diode, the sink's code-0 current 4.5%, because the drains of its
  units follow VDD too, and the tail current 8.3%, because the boost stage grows faster than I1
  (design runs of dt_core's schematic). Longer PMOS mirrors (L = 12) made the reference worse
  (4.0%), since their channel-length modulation partly cancelled MN2's.
- First attempt: cascodes on MN2 and on the sink's units, both with their gates on vcmi. vcmi
  comes from the reference itself, and at ss_cold the operating point settled in a second state at
  0.79 uA against 4.86 uA after either supply ramp (startup), with G(0) at 0.052 (vga_dc, schematic).
  Left out.
- Second attempt: the sink's cascode alone. G(0) at 1.98 V and 85 C fell to 0.387, 0.374 and 0.400
  at tt, ss and ff (0.404, 0.392 and 0.416 before, schematic), too little margin at ff.
- Third attempt: the sink's cascode, and MN2 cascoded by MC2 with its gate on a diode MD3 stacked
  on MN1. With standard-threshold devices MP1 kept 0.2 V of drain-source voltage at 1.62 V and
  -20 C, the reference fell 3.6% and G(15) at ss_cold fell from 2.236 to 2.108 (schematic), which
  would leave the four-lane row vga_dc4 about 3% above 1.9. Left out.
- Fix: the third attempt with MD3 and MC2 as low-threshold devices. G(0) at 1.98 V and 85 C is
  0.3716, 0.3662 and 0.3770 at tt, ss_hot and ff_cold, and at the four corners G(0) is at most
  0.3546 and G(15) at least 2.2227, with the four-lane G(15) at least 2.0097 (vga_dc, vga_dc4, dt_core
  extracted, design runs). The tail current at code 0 now moves 3.1% from 1.62 to 1.98 V at ff and
  85 C (schematic).
