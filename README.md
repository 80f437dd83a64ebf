# dawn-trim

dawn-trim is a capacitive-sensor read channel for a wearable health-patch SoC, a hard macro on
SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). The sensor is excited with a 128-chip code at 5 MHz
and read by correlation: a multi-tanh VGA, trimmed once over 16 codes, amplifies the 10 to 40 mV
step, a passive quad multiplies it by the same code, an active-RC integrator sums one symbol and two
StrongARM comparators decide. A trim search in SystemVerilog sets the VGA code at production test so
that a symbol ends near 0.4 V.

```
                 dt_core                                                          cmp_a
 inp ──┐  ┌─────────────────────┐   ┌──────────┐   ┌────────────────┐   ┌──────┐──►
 inn ──┴─►│ dt_vga              ├──►│ dt_mixer ├──►│ dt_integ       ├─┬►│dt_sa │ refa
   rst ──►│ triplet n:1 1:1 1:n │   │ TG quad  │   │ active-RC, CMFB│ │ └──────┘
          │ R loads, reset vcmi │   └───▲──▲───┘   └───▲─────▲──────┘ │ ┌──────┐ cmp_b
          └──────────▲──────────┘      pn  pnb          rst   vcmo     └►│dt_sa │──►
                     │ tails m:2:m                                       └──────┘ refb
          ┌──────────┴──────────┐       ┌─────────────────────────────┐
 code ───►│ dt_isink, 4 bit     │◄──────┤ dt_bias: beta multiplier,   │
 [3:0]    │ NMOS boost stage    │ nbias │ start-up, vcmi, vcmo, ibias │
   ▲      └─────────────────────┘       └─────────────────────────────┘
   └─── dt_trim: 4 SAR symbols against 0.4 V, 1 window symbol against 0.3 and 0.5 V
```

The gain law is the one of the wired-CDMA VGA letter ("Wired CDMA Interface with Adaptivity for
Interconnect Capacitances", Section 3.2): a sink current I1 = (code + 6) I_unit is boosted by
R_CS I1 in the gate drive of the tails, so that the tail grows faster than linearly and the gain
nearly linearly with the code. Unlike the letter, the boost stage is NMOS of the bias reference's
type, and every NMOS that must track is drawn as one finger size, so the gain follows
R_L R_CS / R_b^2 over process and temperature. R_L, R_CS and R_b are strings of one 1.41/6.9 um
high-resistance poly segment. Because the boost makes the tail grow faster than I1, the drains of
the reference's MN2 and of the sink's units are cascoded (MC2 on a low-threshold diode stacked on
MN1, MCS on vcmi), so that the code-0 tail current moves 3.1% between 1.62 and 1.98 V at ff and
85 C rather than 8.3% (design runs of dt_core's schematic).

Every leaf is drawn. A short Magic Tcl script for each cell places the kit's device generators and
wires them by coordinates, and the scripts share their shape, via, tap and row procedures through
`layout/shapes.tcl`:

- dt_core (`layout/dt_core.tcl`): bias, sink and VGA, with one common-centroid array for the
  reference, the four OTA bias sinks (one a lane of the multi-channel mode) and the sink, one
  interdigitated row for the boost diode and the tails, the VGA pairs centred between dummies, one
  interleaved resistor array and a substrate PNP whose Vbe sets vcmi.
- dt_mixer (`layout/dt_mixer.tcl`): the four transmission gates in one row, straight and crossed
  gates alternating, so that pn and pnb switch equal lengths of signal wire.
- dt_integ (`layout/dt_integ.tcl`): the input pair in one common-centroid row with dummies, C_int and
  C_c in one MIM array with the halves interleaved and a ring of dummy units, the R_int strings and
  the CMFB sense resistors interdigitated, the sense midpoints and the OTA inputs labelled for the
  loop bench.
- dt_sa (`layout/dt_sa.tcl`): symmetric about its axis, the input pair in ABBA order between dummies,
  the latch and its set and reset inverters mirrored, the clock on the axis over a VSS shield and the
  subtraction resistors in one interdigitated row.

The macro itself (dt_ana) is not drawn yet, so the nets between the blocks carry estimated wire loads
in `spice/dt_ana.spice`. The pictures below are drawn by `make layout-png` (Magic under Xvfb, from
`layout/plot.tcl`), generated files committed with their generator; no GDS is committed.

| dt_core | dt_integ |
|---|---|
| ![dt_core layout](doc/dt_core_layout.png) | ![dt_integ layout](doc/dt_integ_layout.png) |

| dt_mixer | dt_sa |
|---|---|
| ![dt_mixer layout](doc/dt_mixer_layout.png) | ![dt_sa layout](doc/dt_sa_layout.png) |

## Results

The figures below come from the whole `signoff run` of every configuration that `.ci/run` ran on a
clean clone of commit b1ed631, at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -20 C) and ff_cold (1.98 V, -20 C), and for the code-0 gain also at 1.98 V and 85 C with
the transistors and passives of tt, ss_hot and ff_cold. Every block of every transistor bench is its extracted
layout (capacitance only), and so are the benches' kit cells; the nets between the blocks carry the
wire estimates of `spice/dt_ana.spice` until the macro is drawn. Model figures come from the
real-number model on parameters from block runs of the same netlists (`doc/model.rst`). The
datasheet, `doc/datasheet.rst`, is written by `make datasheet` from the last whole run.

| row | limit | worst | where | source |
|---|---|---|---|---|
| VGA gain at code 0 | at most 0.40 | 0.355 | ss_hot | extracted, vga_dc |
| VGA gain at code 0, 1.98 V and 85 C | at most 0.40 | 0.377 | ff_cold transistors and passives | extracted, vga_dc |
| VGA gain at code 15 | at least 1.9 | 2.223 | ss_cold | extracted, vga_dc |
| least gain step | at least 0 | 0.087 | ss_cold | extracted, vga_dc |
| linearity G, least and largest | 0.5 to 1.5 | 1.003, 1.168 | ss_hot, ff_cold | extracted, vga_dc |
| VGA bandwidth at code 15 | at least 20 MHz | 40.7 MHz | ss_hot | extracted, vga_ac |
| smaller signed symbol, 25 mV step | at least 0.3 V | 0.336 V at tt, 0.336 V over all corners | tt | extracted, channel |
| wrong decisions on the signed symbols | 0 | 0 | every corner | extracted, channel |
| partner code | within 0.15 V | 0.053 V | tt | extracted, channel |
| no signal, no mismatch drawn | within 0.1 V | 0.010 V | tt | extracted, channel |
| channel power at code 15 | at most 0.8 mW | 0.344 mW | tt | extracted, power |
| gain drift at the trimmed code, -20 and 85 C | within 8% | -5.2%, +5.5% | ff_cold | extracted, drift |
| integrator phase margin, DM and CM | at least 45 deg | 65.0, 75.5 deg | ff_cold | extracted, loop |
| bias start-up, 1 us and 1 ms ramps | 0.95 to 1.05 | 1.00, 1.00 | every corner | extracted, startup |
| model trim, least output over 10 to 40 mV | at least 0.3 V | 0.317 V | tt | model, trim |
| model trim, largest output over 10 to 40 mV | at most 0.5 V | 0.405 V | ff_cold | model, trim |
| model trim, most symbols | at most 5 | 5 | every corner | model, trim |
| model against transistors, one symbol at the model's code | within 40 mV | 13.2 mV | tt | model and extracted, agree |
| model with no signal, 20 seeds | within 0.1 V | 0.021 V | tt, seed 3 | model, mc |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | Icarus, logic |
| routing and DRC violations of dt_trim | 0 | 0 | | OpenROAD flow, flow |
| setup and hold slack, slow corner | at least 0 | 17.53 ns, 0.593 ns | | routed dt_trim, flow |
| setup and hold slack, fast corner | at least 0 | 19.18 ns, 0.161 ns | | routed dt_trim, flow |
| derate applied, early and late | at least 5% | 5% | | flow |

Project rows held in the same run, all on extractions: comparator hold (0 errors), decision time
(6.19 ns at ss_hot), threshold error (2.17 mV at ff_cold), adjacent gain ratio (1.287 at ss_cold,
at most 1.30), OTA gain (111.3 dB), trim_ok and the settled symbol on transistors (0.356 V at
ss_cold, inside 0.3 to 0.5 V), vcmi (1.131 to 1.160 V), tail current (83.7 uA at tt), sensor step
(24.47 mV at ff_cold), the comparator offsets over 20 seeds (sigma 1.50 to 1.79 mV, at most 3 mV),
the OTA offset over 20 seeds (sigma 0.280 mV, at most 0.4 mV), no signal on transistors over 20
seeds (0.027 V at seed 20), the poly-resistor noise check, and the VGA loaded by four lanes
(vga_dc4: G(0) at most 0.320 at ss_hot and G(15) at least 2.010 at ss_cold, against 0.40 and 1.9).
The stretch rows (linearity within 0.8 to 1.2, bandwidth at least 30 MHz) are met. The channel's codes
after the five trim symbols were 4 2 3 3 3 at tt, 4 6 5 5 5 at ss_hot and ss_cold and 4 2 3 2 2 at
ff_cold, each ending with trim_ok high.

Each drawn leaf ends SIGNOFF PASS in its own configuration, on its extraction at the four corners:

| configuration | its locked row | worst | where |
|---|---|---|---|
| signoff/dt_core.toml | gain at code 15 of dt_core alone, at least 1.9 | 2.22 | ss_cold |
| signoff/dt_mixer.toml | on-resistance of one switch path over VDD - 0.8 V to VDD, at most 1 kOhm | 372 Ohm | ss_hot |
| signoff/dt_integ.toml | differential phase margin with the channel loads, at least 45 deg | 65.0 deg | ff_cold |
| signoff/dt_sa.toml | threshold error at -0.2 to 0.5 V, at most 10 mV | 2.17 mV | ff_cold |

The extraction leaves the channel with a small systematic offset that the schematics did not have:
the no-signal symbol reads 8 to 12 mV at the four corners and the two signed symbols differ by about
21 mV at tt (0.357 and -0.336 V), where the no-signal symbol read 0.02 mV with only dt_core drawn.
Where it comes from is not traced yet. The model, which
does not hold it, agrees with the transistors to 13.2 mV, against 3.2 mV before the leaves were
drawn. The noise bench prints an estimate of the channel's output noise over one symbol at code 15,
from .noise of the VGA and the integrator on their extractions, 0.88 mV rms at tt and 1.06 mV at
ff_cold (unlocked figures, see the datasheet).

What stays outside the drawn blocks: the nets between the blocks, whose wire estimates in
`spice/dt_ana.spice` stay until the macro is drawn, and the benches' own sensors, sources and
loads (the sense MIMs and their parasitic, the source resistors, and the core bench's stand-in for
the mixer and the integrator's input resistors), which are bench parts rather than blocks. No row of
the run is marked "met on the schematic". The CI runs, their time and the share of the longest
benches are recorded in `doc/corners.rst`. What is not met stands in `signoff/pending`, which CI
prints; it holds no item now.

## Running it

On a fresh machine of this kind, from the project's root (the test command is `make test`):

```
bash .ci/run     # installs what the build uses (Debian's gnuplot-nox and tcllib where missing), then runs make test
make typ         # the whole channel at typical: integrator outputs and the trimmed code
```

| target | what it does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells in `build/netlist/`, and dt_core's with its leaves |
| `make layout` | every cell of `layout/` drawn by Magic into `build/layout/CELL.gds` |
| `make test` | netlists, layout, stimulus and co-simulation model, the Tcl known-answer tests, the Icarus run of dt_trim, a Yosys latch check, then `signoff run` on every configuration in `signoff/`, the pending list and the datasheet |
| `make typ` | `signoff sim` of the channel bench at tt |
| `make corners` | the channel bench at each corner, one after the other |
| `make core` | dt_core drawn, `signoff run signoff/dt_core.toml` (DRC, LVS, extraction, its gain row and the layout fault), then vga_dc and vga_ac on the extraction |
| `make cells` | every drawn leaf signed off in its own configuration (`signoff/dt_mixer.toml`, `dt_integ.toml`, `dt_sa.toml`: DRC, LVS, extraction and the locked row at every corner) |
| `make mc` | the mc bench (offset and sa_offset decks, and the model with no signal) and the nosig bench over seeds 1 to 20 at tt, then each seed's figures with their rms and worst, the model's no-signal output beside the transistors' |
| `make model` | the trim bench at the four corners into `build/model`, writing each corner's model parameters, then the parameters as one table |
| `make trim STEP=25m` | the model's trimmed code and output at tt for one step from 10m to 40m (a clear error outside it or for a malformed value); the tt parameters are made first if missing |
| `make trim-seeds` | after `make model` and `make mc`: the trim on the model over 10 to 40 mV in 0.1 mV steps at every corner with each seed's comparator offsets, recorded in `doc/model.rst` |
| `make agree-ends` | the agree bench at 10 and 40 mV at ss_hot and ff_cold, recorded in `doc/model.rst` |
| `make drift-symbols` | the drift bench at ss_hot and ff_cold with the channel output at the trimmed code at -20, 27 and 85 C printed beside the gain drift, recorded in `doc/corners.rst` |
| `make flow` | the stock OpenROAD flow of dt_trim on sky130hd in `build/flow`, with its violations and slack at the slow and fast corners |
| `make logic-cases` | rewrites the logic bench's parameter sets in `tests/cases/logic/` from `scripts/logic_cases.tcl` |
| `make crossed` | each block's shortest bench at the eight crossed corners of `benches/crossed.toml`, and the channel at two; design runs recorded in `doc/corners.rst` |
| `make layout-png` | the layout pictures `doc/CELL_layout.png` of every drawn cell, from Magic under Xvfb (Debian's xvfb) |
| `make plots` | the datasheet's plots in `doc/`, drawn by gnuplot (Debian's gnuplot-nox) from the last whole run |
| `make datasheet` | `doc/datasheet.rst` and its plots from the reports of the last whole runs of both configurations; `make test` ends with it |


## Ports

dt_ana, the channel (`spice/dt_ana.spice`):

| port | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | channel supply |
| inp, inn | input | vcmi, 1.1 to 1.2 V | sensor electrodes, capacitively coupled, reset to vcmi in chip 129 |
| code3 to code0 | input | CMOS | VGA gain code, changes only in chip 129 |
| pn, pnb | input | CMOS | mixer code and its complement in chips 0 to 127, both low in chips 128 and 129 |
| rst | input | CMOS | integrator and VGA input reset, high in chip 129 |
| clk_cmp | input | CMOS | comparator clock, high from 20 to 120 ns into chip 128 |
| refa_p, refa_n | input | around vcmo | reference of comparator a, the upper threshold |
| refb_p, refb_n | input | around vcmo | reference of comparator b, the lower threshold |
| outp, outn | output | vcmo +-0.35 V | integrator outputs |
| cmp_a, cmp_b | output | CMOS | SR latch outputs, high when (outp - outn) > (ref_p - ref_n) |
| vcmo | output | about 0.9 V | integrator output common mode, for the references |

dt_core, the drawn bias, sink and VGA (`spice/dt_core.spice`, `layout/dt_core.tcl`), has its ports
labelled on metal 3 at the bottom edge:

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | the channel supply; VSS is the one substrate ground |
| inp, inn | input | VGA inputs, reset to vcmi while rst is high |
| outp, outn | output | VGA outputs, into the mixer |
| rst | input | VGA input reset |
| code3 to code0 | input | VGA gain code |
| vcmi | output | VGA input common mode, 1.1 to 1.2 V |
| ibias_ota0 to ibias_ota3 | output | current sinks for the bias input of each lane's dt_integ, about 7 uA at tt; dt_ana uses ibias_ota0 and leaves the others open, where they draw nothing |
| vcmo | output | integrator output common mode, about 0.9 V |

dt_trim (`rtl/dt_trim.sv`) is described with its symbol table in `doc/dt_trim.rst`.

## Sign-off

`signoff` is a tool this project needs: it judges what the project builds against the
specification's rows and is installed on the machine, not part of the project. `signoff run
signoff/dawn_trim.toml` runs every bench at every corner, and `signoff/dt_core.toml`,
`dt_mixer.toml`, `dt_integ.toml` and `dt_sa.toml` each check one drawn leaf (DRC, LVS, extraction and
its own locked row); the last line of each run is its verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| folder | holds |
|---|---|
| design/ | xschem leaf cells, with the reason for each size beside the device |
| spice/ | dt_core and dt_ana, hand-written above the leaves |
| rtl/, tb/ | dt_trim, its d_cosim wrapper, its Icarus testbench, the model's frame bench and the logic bench |
| model/ | the real-number channel model, described in `doc/model.rst` |
| flow/ | the OpenROAD configuration, SDC and run script of dt_trim |
| layout/ | Magic Tcl of each drawn cell, the procedures they share (`shapes.tcl`) and the pictures' script |
| benches/ | ngspice decks, the command benches (drift, trim, agree, mc, logic) and the crossed-corner configuration |
| scripts/ | code generator, stimulus writer and measurement procedures in Tcl |
| tests/ | known-answer tests of the Tcl procedures, the logic bench's parameter sets in tests/cases/ (generated, with their generator) and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet (generated) and its plots, the model notes, design review table, design failures, corner runs, dt_trim notes, layout pictures |
