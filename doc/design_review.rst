Design review findings
======================

The plan was reviewed before design by reviewers with no part in it, who worked concrete cases
through it. A second reading of the plan and the specification added SR1. After the first cut, the
new parts of the plan (mismatch, layout, model, logic flow, datasheet) were reviewed the same way,
which gave DR11 to DR20. The third round, DR21 to DR34, read the plan for every block drawn, the
macro and the multi-channel mode, and the three leaves as schematics before they were drawn. Each finding is listed with its failing case, its severity, the fix and the
test or run that covers it. Runs named here are benches of ``signoff/dawn_trim.toml`` unless stated
otherwise. A part that is not built yet is said to be so, and its rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At tt with 25 mV the first SAR symbol gives about 0.72 V at code 8. If the logic samples on
       the edge that resets the comparators, a precharged output reads as "not above", every bit is
       kept and the code climbs to 15.
     - serious
     - dt_sa ends in a NAND SR latch that holds q until the next decision. clk_cmp is high from
       20 to 120 ns into chip 128 and dt_trim samples on the edge that ends chip 128.
     - sa bench at every corner (hold_errors, row comparator_hold); the code after each trim
       symbol printed by the channel bench (code_f1 to code_f5); the Icarus run of
       ``make logic-sim``; the logic bench, whose model decides in chip 128 and whose checks
       compare each code with the search rule (row logic_bench).
   * - DR2
     - A = 128 T_chip/(R_int C_int) moves from 0.79 to 1.31 of typical over the corners, so
       "A eta 40 to 55 at every corner" left a 40 mV step at code 0 above 0.5 V at ff_cold.
     - serious
     - A eta is centred at 45 at tt, with G(0) at most 0.35 and G(15) at least 2.05 at every
       corner.
     - vga_dc gain_c0 and gain_c15 at every corner; the trim bench over 10 to 40 mV at every corner
       (rows trim_low and trim_high), which prints A from its block runs (a_gain).
   * - DR3
     - The letter's boost stage with PMOS against an NMOS reference puts sqrt(mu_p/mu_n) into the
       gain, which drifts 5 to 14% between 27 C and either end of the range.
     - serious
     - The boost stage is NMOS of the reference's type, PMOS only as unity mirrors. Every NMOS whose
       threshold must track (reference, sink units, boost diode, tails) is one finger size.
     - bias_temp: dt_bias with dt_isink at -20, 27 and 85 C at every corner; drift bench at ss_hot
       and ff_cold (rows drift_cold, drift_hot).
   * - DR4
     - With k = code, code 0 has no tail at all, and with k = code + 1 the first gain steps are
       2.0, 1.5 and 1.33, too coarse for the window check.
     - serious
     - An always-on base. The base is 6 units, not 3, because the pairs and tails run in moderate
       inversion at the low codes and the gain grows faster than the square root of the tail.
     - vga_dc step_min and ratio_max at every corner (row vga_step_ratio, at most 1.30); the trim
       bench in 1 mV steps at every corner (rows trim_low, trim_high, trim_symbols).
   * - DR5
     - With dt_integ integrating, C_int blocks DC and the VGA is unloaded, so vga_dc would read the
       gain 1.08 times high at code 15.
     - serious
     - vga_dc and vga_ac run with pn high, the VGA reset low and dt_integ in reset, whose shorted
       inputs give each R_int the channel's virtual ground.
     - vga_dc and vga_ac decks.
   * - DR6
     - Code 8 at 25 mV gives about 0.75 V, beyond the integrator's swing, so an agreement figure
       taken there measures compression.
     - serious
     - The agree bench compares one positive symbol at the code the model's trim picks.
     - agree bench at tt (row model_agreement), whose symbol lands near 0.37 V; ``make
       agree-ends`` at 10 and 40 mV at ss_hot and ff_cold, recorded in doc/model.rst.
   * - DR7
     - A 1 MOhm sense on a single-stage OTA caps its loaded gain near 61.6 dB, below 66 dB, and the
       integrator leaks 4.3% a symbol.
     - minor
     - dt_integ is a two-stage OTA whose output stage drives the 150 kOhm sense.
     - loop bench dc_gain_dm_db at every corner (row integrator_gain).
   * - DR8
     - Towards ss_hot the VGA output CM falls to VDD - 0.7 V, where a PMOS-only switch grows 1.5 to
       2.3 times past its R_on budget.
     - minor
     - Transmission gates sized for VDD - 0.8 V to VDD at every corner: native 3.3 V NMOS 10/0.5,
       which stays on through the middle of the range where an lvt NMOS is cut off by its body
       effect, and standard-threshold PMOS 30/0.35, because an off lvt PMOS leaked enough at the
       kit's fs corner to load the VGA at its lowest codes (design failures).
     - The mixer bench over the whole range at every corner on the extracted dt_mixer (row
       mixer_on_resistance of signoff/dt_mixer.toml); vga_dc prints ron_lo and ron_hi; vga_ac at
       ss_hot with the mixer load; the channel rows at ss_hot; vga_dc at the crossed corners
       (doc/corners.rst).
   * - DR9
     - With an adjacent gain ratio of 1.44 a 40 mV step gives 0.29 V at code 0, and a -10 mV offset
       on comparator b keeps it there.
     - minor
     - Adjacent ratio at most 1.30 (DR12) and comparator sigma(offset) at most 3 mV.
     - vga_dc ratio_max (row vga_step_ratio); sa thr_err_mv (row comparator_threshold); sa_offset
       over 20 seeds, now run inside the mc bench (rows comparator_a_offset_* and
       comparator_b_offset_*); ``make trim-seeds``, the trim on the model with each seed's
       comparator offsets, recorded in doc/model.rst.
   * - DR10
     - The block budgets add up to 335 uA, a 33% margin to 0.8 mW, not 40%.
     - minor
     - Corrected in the plan.
     - power bench at tt (row power).
   * - SR1
     - Nothing said which comparator takes 0.3 V and which 0.5 V in the window symbol. At ff_cold
       with 37 mV the SAR ends at code 0 at 0.38 V; with the thresholds swapped the logic reads
       a = 0 as "below 0.3 V" and moves to code 1 at about 0.51 V.
     - serious
     - cmp_a is always the upper threshold: 0.4 V in the SAR symbols, 0.5 V in the window symbol,
       +0.2 V in operation; cmp_b takes 0.3 V and -0.2 V. The table is in dt_trim.rst, with the rule
       for the first SAR symbol after trim_start.
     - The references of every frame are checked by the Tcl test stimulus.references; the Icarus
       run has a cmp_b stuck-low case; the channel bench holds the settled output inside 0.3 to
       0.5 V at every corner (row trim_window_transistors) and trim_ok high (row trim_success).
   * - DR11
     - Every res_high_po of dt_bias, dt_isink, dt_vga and dt_integ was 1 um wide, and C_int and C_c
       were single MIM squares over 30 um, so dt_core could not be drawn to match its schematic.
     - serious
     - Every resistor is 1.41 um wide. R_L, R_CS and R_b are strings of one 1.41/6.9 segment, R_int
       four 1.41/107.35 segments, C_int and C_c arrays of MIM units sized on measured capacitance.
     - LVS of dt_core (signoff/dt_core.toml); every row rerun on the new sizes in the whole run.
   * - DR12
     - At the built ratio of 1.322 the SAR's result can sit 2.6 mV above 0.3 V, inside the
       comparators' error, and the model's trim rows use exact thresholds.
     - serious
     - The ratio is held to 1.30 at every code and corner (base of 6 units), so the SAR alone ends
       at 0.308 V or more. We took this branch rather than a bound on the comparator error,
       because comparator b's worst offset at 0.3 V over the 20 seeds (-3.05 mV, sa_offset) already
       exceeds the 2.6 mV the old ratio left.
     - vga_dc ratio_max against row vga_step_ratio (at most 1.30) at every corner. The trim on the
       model in 0.1 mV steps at every corner with each seed's comparator offsets is ``make
       trim-seeds``, recorded in doc/model.rst. It is not a CI row, because a corner's run would
       need the 20 seeds' comparator decks; the trim bench's rows carry each corner's own
       comparator errors.
   * - DR13
     - 20 seeds of three offset decks, drift, dt_core's DRC, LVS and extraction, four faults and the
       flow could take 30 to 35 minutes of CI.
     - serious
     - Each mismatch bench runs under a minute a seed (13 to 40 s), the transistor no-signal row
       runs at code 15 with no trim, faults aim at short benches, long transients take steps of at
       most 20 ns, drift's channel symbols are a make target, and the CI wall and CPU time are
       recorded at each landing.
     - The CI time of each landing in doc/corners.rst.
   * - DR14
     - The logic bench runs with no corner and cannot read the corners' parameter tables.
     - serious
     - Parameter sets in tests/cases/ from a committed generator.
     - The logic bench (rows logic_bench and logic_reset) on 14 parameter sets written by
       scripts/logic_cases.tcl, whose output the bench checks against the committed sets; its
       planted fault (the window moving the wrong way) is caught.
   * - DR15
     - One seed draws differently in different decks, so a residue taken across decks carries
       about 26 mV rms of pure difference.
     - minor
     - The OTA offset and the residue come from one deck (bench offset), and model and transistors
       are compared by their spread over the seeds.
     - The mc bench runs the offset deck at each of 20 seeds (row integrator_offset) and feeds the
       same run's figures to the model (row no_signal_mismatch); ``make mc`` prints the model's
       and the transistors' no-signal outputs with their rms and worst side by side, and the nosig
       bench holds the transistor row (no_signal_transistors_mismatch).
   * - DR16
     - Dropping every wire estimate when dt_core is drawn would leave the undrawn nets between blocks
       without routing load.
     - minor
     - dt_core loses only its own estimates; dt_ana keeps those on the nets between blocks.
     - spice/dt_core.spice and spice/dt_ana.spice; LVS of dt_core, which refuses ideal elements.
   * - DR17
     - A start-up figure read from a device inside dt_bias fails once dt_core is extracted flat.
     - minor
     - The startup bench runs dt_core with dt_integ's bias input and reads the current at the
       ibias_ota port; bias_temp reads vcmi at its port and the tail current through the VGA
       outputs held at the supply.
     - startup and bias_temp at every corner.
   * - DR18
     - A leak taken from dt_integ alone misses the comparators' load.
     - minor
     - The model's leak comes from a run of dt_integ with both dt_sa at its outputs.
     - The trim, agree and mc benches: the integrator run of their block runs is the offset deck's
       read path with both dt_sa and their references at the outputs (doc/model.rst).
   * - DR19
     - No noise bench, and signoff sim with its default folder rewrites the whole run's table.
     - minor
     - A noise bench with unlocked figures; design runs use --out.
     - The noise bench at every corner, with the poly-resistor noise check as a row
       (poly_resistor_noise); the datasheet reads only the report of a whole run, checks its
       values table against the report and names the run.
   * - DR20
     - A layout picture drawn through Python goes against the project's Tcl scripts.
     - minor
     - The picture is drawn from Tcl where a route works.
     - The layout picture's generator and the README's note on it.
   * - DR21
     - Chip 127 is low in every code, so each sensor adds 0 or its whole step to the VGA input and
       four sensors of one sign put 100 mV on it at 25 mV steps, 160 mV at 40 mV. The planned
       multi-lane frames never ran all signs equal.
     - serious
     - The sum of the steps on one line is held to 100 mV, the trim runs with every sensor sending
       the same sign, and the model fails outside its table.
     - Comes with the multi-channel mode (the multi bench's + + + + frame, row sym_min_v); not
       built yet.
   * - DR22
     - With R_int at 100 kOhm four lanes on the VGA pull G(15) at ss_cold to about 1.84, and no
       bench loaded the VGA with four lanes.
     - serious
     - R_int is 200 kOhm a side (eight 1.41/107.35 segments) and C_int four 18.52 um MIM units a
       side, so R_int C_int stays at 0.572 us (ramp at tt, schematic). This was done before
       dt_integ was drawn.
     - vga_dc4 at every corner (rows vga_gain_lowest_four_lanes and vga_gain_highest_four_lanes);
       every row of the channel rerun on the new values in the whole run. The multi bench at
       ss_cold comes with the multi-channel mode.
   * - DR23
     - Each dt_sa draws (V_ref - V_lane)/1 MOhm from its references, so four lanes on one pair move
       each other's thresholds by about 1.6 mV a lane through 2 kOhm.
     - serious
     - References of dt_ana4 from at most 500 Ohm, stated in the datasheet, and the model's
       comparators carry the loading term.
     - Comes with the multi-channel mode (sa4 bench and its row); not built yet.
   * - DR24
     - The loop bench injected the common-mode current inside the kit's sense resistor, a node that
       a flat extraction renumbers away.
     - serious
     - Each sense resistor is two strings with a labelled midpoint (cmsp, cmsn); the deck injects
       only at xp, xn and the midpoints and fails when one is missing.
     - The loop bench on the extracted dt_integ (rows integrator_stability_dm and _cm, and
       dt_integ's locked row in signoff/dt_integ.toml).
   * - DR25
     - One OTA bias output of dt_core would starve four lanes to a quarter each.
     - serious
     - dt_bias has four sinks (MO0 to MO3, 16 units of 2/4 each) in the common-centroid array of
       dt_core, one output a lane; dt_ana uses the first and leaves the others open.
     - signoff/dt_core.toml (LVS of the four outputs); the power bench prints the open outputs'
       largest voltage (open_ota_mv), which shows they draw nothing, beside channel_mw; the loop
       bench biases dt_integ from dt_core's first output. The per-lane current print comes with the
       multi bench.
   * - DR26
     - 41 of 49 rows read "met on the schematic" because dt_mixer, dt_integ and dt_sa were not
       drawn.
     - serious
     - dt_mixer, dt_integ and dt_sa are drawn, each signed off in its own configuration, and listed
       with their layouts in the main configuration, with the benches' kit cells on the kit's
       extracted layout.
     - The whole run's table (spec/table.md); signoff/dt_sa.toml, dt_mixer.toml and
       dt_integ.toml.
   * - DR27
     - The four-lane power frame never reached code 15.
     - minor
     - The multi bench ends with a frame at code 15.
     - Comes with the multi-channel mode (row channel_mw of the multi bench); not built yet.
   * - DR28
     - The code-set rules missed pair products, and their known answers were wrong.
     - minor
     - The rules are pair and triple products, with recomputed known answers.
     - Comes with the multi-channel mode (tests of scripts/codes.tcl); not built yet.
   * - DR29
     - The multi bench at three corners with a trim each would take about 64 CPU-minutes.
     - minor
     - The trim runs at tt only, ss_cold runs two short frames at code 15.
     - Comes with the multi-channel mode; the CI time of each landing in doc/corners.rst.
   * - DR30
     - The loop bench read C_int inside the kit's MIM, and with the injection node removed it still
       exited 0 and printed 68.28 deg at ff_cold.
     - serious
     - C_int is solved from the deck's two injections, every measure is range-checked and a failed
       one ends the run with exit 1.
     - The loop bench on the extracted dt_integ; removing cmsp, cms or xp each ends the deck with
       exit 1 (design failures).
   * - DR31
     - dt_sa's threshold moves 5 to 18 mV per femtofarad on its inner nets, against the 10 mV row.
     - serious
     - ABBA input fingers with equal drain strips between the dummies, latch and inverters mirrored
       about the axis, clk on the axis over a VSS shield, lp and ln twisted. The sa deck prints the
       capacitance differences of gp/gn, dip/din and lp/ln beside the threshold.
     - sa on the extracted dt_sa at every corner (dt_sa's locked row, and the main configuration's
       comparator rows): 1.82 to 2.17 mV, with dip - din at -0.13 to -0.15 fF and lp - ln at
       -0.007 fF.
   * - DR32
     - The schematics were not in drawn form: resistor bars up to 650 um, single wide fingers, two
       MIM unit sizes.
     - minor
     - Every resistor is a string of equal segments whose lengths absorb the heads, wide devices are
       equal fingers, and C_int and C_c share one MIM unit.
     - LVS of each leaf in its own configuration.
   * - DR33
     - MDA and MDB shared the pins' rail beside the input pair, and dt_integ had no dummies.
     - minor
     - Every dummy is on its own diffusion with all pins on one rail, and dummy MIM units have both
       plates on VSS.
     - LVS of dt_sa and dt_integ, which drops them.
   * - DR34
     - R_int at 200 kOhm raises the output noise estimate by about 10%.
     - minor
     - The estimate joins the window comparator's error total of DR12 (below).
     - The noise bench (out_noise_rms_uv) in the whole run.
   * - DR35
     - trim_start in chip 120 after a finished search moved the code mid-frame: code 7, 0.90 V,
       trim_ok high.
     - serious
     - A start waits for the edge ending chip 128.
     - Logic bench cases again_120 to again_ff_cold_127.
   * - DR36
     - G(0) 0.408 at 1.98 V and 85 C (ff): the reference and the sink's units followed VDD.
     - serious
     - MN2 and the sink's units cascoded.
     - Row vga_gain_lowest_hot_top_supply at tt, ss_hot and ff_cold.

Window comparator error at 0.3 V
--------------------------------

DR12 took the branch of a ratio of at most 1.30, which leaves the SAR's result at least 8 mV above
0.3 V; as built the largest ratio is 1.287, which leaves 10.8 mV. DR34 adds the integrator's noise to
the error of the window comparator at that edge. From the whole run of commit 6319c7d, every block
extracted:

- systematic threshold error of dt_sa, 2.17 mV at worst (sa, ff_cold)
- comparator b's offset at 0.3 V over 20 seeds, sigma 1.60 mV, so 4.81 mV at three sigma (mc, tt)
- output noise over one symbol at code 15, 1.08 mV rms at worst, so 3.25 mV at three sigma (noise,
  ff_cold, an estimate from .noise)

The random parts add to 5.80 mV as a root sum of squares, 7.97 mV with the systematic error, and to
10.23 mV taken linearly. Both stay inside the 10.8 mV that the built ratio leaves, and the first stays
inside the 8 mV of the 1.30 budget too.
