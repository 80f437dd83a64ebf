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
high-resistance poly segment.

dt_core (bias, sink and VGA) is drawn: `layout/dt_core.tcl` places the kit's device generators in
Magic, with one common-centroid array for the reference and the sink, one interdigitated row for the
boost diode and the tails, the VGA pairs centred between dummies, one interleaved resistor array and
a substrate PNP whose Vbe sets vcmi.
The picture below is drawn by `make layout-png` (Magic under Xvfb, from `layout/plot.tcl`), a
generated file committed with its generator; no GDS is committed.

![dt_core layout](doc/dt_core_layout.png)

## Results

The figures below come from the whole `signoff run` of `signoff/dawn_trim.toml` and
`signoff/dt_core.toml` that `make signoff` ran on commit cf7cc0a (both SIGNOFF PASS; 49 of 49 rows met
and 3 of 3 planted faults caught in the first, and the layout fault in the second), at the corners tt
(1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C). In every
bench dt_core is its extracted layout (capacitance only); dt_mixer, dt_integ and dt_sa are schematics
with estimated wire loads between the blocks. Model figures come from the real-number model on
parameters from block runs of the same netlists (`doc/model.rst`). The datasheet, `doc/datasheet.rst`,
is written by `make datasheet` from the last whole run.

| row | limit | worst | where | source |
|---|---|---|---|---|
| VGA gain at code 0 | at most 0.40 | 0.357 | ss_hot | extracted dt_core, vga_dc |
| VGA gain at code 15 | at least 1.9 | 2.217 | ss_cold | extracted dt_core, vga_dc |
| least gain step | at least 0 | 0.088 | ss_cold | extracted dt_core, vga_dc |
| linearity G, least and largest | 0.5 to 1.5 | 1.004, 1.171 | ss_hot, ff_cold | extracted dt_core, vga_dc |
| VGA bandwidth at code 15 | at least 20 MHz | 50.2 MHz | ss_hot | extracted dt_core, vga_ac |
| smaller signed symbol, 25 mV step | at least 0.3 V | 0.368 V at tt, 0.332 V over all corners | tt, ff_cold | extracted dt_core, channel |
| wrong decisions on the signed symbols | 0 | 0 | every corner | extracted dt_core, channel |
| partner code | within 0.15 V | 0.046 V | tt | extracted dt_core, channel |
| no signal, no mismatch drawn | within 0.1 V | 0.000024 V | tt | extracted dt_core, channel |
| channel power at code 15 | at most 0.8 mW | 0.355 mW | tt | extracted dt_core, power |
| gain drift at the trimmed code, -20 and 85 C | within 8% | -5.7%, +6.3% | ff_cold | extracted dt_core, drift |
| integrator phase margin, DM and CM | at least 45 deg | 68.3, 77.0 deg | ff_cold | schematic, loop |
| bias start-up, 1 us and 1 ms ramps | 0.95 to 1.05 | 1.00, 1.00 | every corner | extracted dt_core, startup |
| model trim, least output over 10 to 40 mV | at least 0.3 V | 0.314 V | ff_cold, 31 mV | model, trim |
| model trim, largest output over 10 to 40 mV | at most 0.5 V | 0.405 V | ff_cold, 40 mV | model, trim |
| model trim, most symbols | at most 5 | 5 | every corner | model, trim |
| model against transistors, one symbol at the model's code | within 40 mV | 3.24 mV | tt | model and extracted dt_core, agree |
| model with no signal, 20 seeds | within 0.1 V | 0.030 V | tt, seed 14 | model, mc |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | Icarus, logic |
| routing and DRC violations of dt_trim | 0 | 0 | | OpenROAD flow, flow |
| setup and hold slack, slow corner | at least 0 | 17.47 ns, 0.678 ns | | routed dt_trim, flow |
| setup and hold slack, fast corner | at least 0 | 19.17 ns, 0.183 ns | | routed dt_trim, flow |
| derate applied, early and late | at least 5% | 5% | | flow |

Project rows held in the same run: comparator hold (0 errors), decision time (4.73 ns at ss_hot),
threshold error (2.01 mV at ff_cold), adjacent gain ratio (1.287 at ss_cold, at most 1.30), OTA gain
(111.3 dB), trim_ok and the settled symbol on transistors (0.332 V at ff_cold, inside 0.3 to 0.5 V),
vcmi (1.134 to 1.166 V), tail current (87.7 uA at tt), sensor step (24.48 mV at ff_cold), the
comparator offsets over 20 seeds (sigma 1.46 to 1.74 mV, at most 3 mV), the OTA offset over 20 seeds
(sigma 0.278 mV, at most 0.4 mV), no signal on transistors over 20 seeds (0.029 V at seed 5) and the
poly-resistor noise check of the noise bench. The stretch rows (linearity within 0.8 to 1.2,
bandwidth at least 30 MHz) are met. The channel's codes after the five trim symbols were 4 2 3 3 3 at
tt, 4 6 5 5 5 at ss_hot and ss_cold and 4 2 1 1 1 at ff_cold, each ending with trim_ok high. dt_core
alone (`signoff/dt_core.toml`) passes DRC, LVS (108 devices and 14 ports) and extraction, and its
layout fault is caught, so it ends SIGNOFF PASS.

The noise bench prints an estimate of the channel's output noise over one symbol at code 15, from
.noise of the VGA and the integrator (unlocked figures, see the datasheet). That `make signoff` took
15 min 13 s of wall time on 8 cores, and `.ci/run` on a clean clone of commit 8fcb1f6 took 13 min 46 s
and 87 CPU-minutes with the same figures; the CI runs are recorded in `doc/corners.rst`.
What is not met stands in `signoff/pending`, which CI prints; it holds no item now.

## Running it

On a fresh machine of this kind, from the project's root (the test command is `make test`):

```
bash .ci/run     # installs what the build uses (Debian's gnuplot-nox and tcllib where missing), then runs make test
make typ         # the whole channel at typical: integrator outputs and the trimmed code
```

| target | what it does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells in `build/netlist/`, and dt_core's with its leaves |
| `make layout` | dt_core drawn by Magic into `build/layout/dt_core.gds` |
| `make test` | netlists, layout, stimulus and co-simulation model, the Tcl known-answer tests, the Icarus run of dt_trim, a Yosys latch check, then `signoff run` on every configuration in `signoff/`, the pending list and the datasheet |
| `make typ` | `signoff sim` of the channel bench at tt |
| `make corners` | the channel bench at each corner, one after the other |
| `make core` | dt_core drawn, `signoff run signoff/dt_core.toml` (DRC, LVS, extraction, its gain row and the layout fault), then vga_dc and vga_ac on the extraction |
| `make mc` | the mc bench (offset and sa_offset decks, and the model with no signal) and the nosig bench over seeds 1 to 20 at tt, then each seed's figures with their rms and worst, the model's no-signal output beside the transistors' |
| `make model` | the trim bench at the four corners into `build/model`, writing each corner's model parameters, then the parameters as one table |
| `make trim STEP=25m` | the model's trimmed code and output at tt for one step from 10m to 40m (a clear error outside it or for a malformed value); the tt parameters are made first if missing |
| `make trim-seeds` | after `make model` and `make mc`: the trim on the model over 10 to 40 mV in 0.1 mV steps at every corner with each seed's comparator offsets, recorded in `doc/model.rst` |
| `make agree-ends` | the agree bench at 10 and 40 mV at ss_hot and ff_cold, recorded in `doc/model.rst` |
| `make drift-symbols` | the drift bench at ss_hot and ff_cold with the channel output at the trimmed code at -20, 27 and 85 C printed beside the gain drift, recorded in `doc/corners.rst` |
| `make flow` | the stock OpenROAD flow of dt_trim on sky130hd in `build/flow`, with its violations and slack at the slow and fast corners |
| `make logic-cases` | rewrites the logic bench's parameter sets in `tests/cases/logic/` from `scripts/logic_cases.tcl` |
| `make crossed` | each block's shortest bench at the eight crossed corners of `benches/crossed.toml`, and the channel at two; design runs recorded in `doc/corners.rst` |
| `make layout-png` | the layout picture `doc/dt_core_layout.png`, from Magic under Xvfb (Debian's xvfb) |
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

dt_core, the drawn macro (`spice/dt_core.spice`, `layout/dt_core.tcl`), has its ports labelled on
metal 3 at the bottom edge:

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | the channel supply; VSS is the one substrate ground |
| inp, inn | input | VGA inputs, reset to vcmi while rst is high |
| outp, outn | output | VGA outputs, into the mixer |
| rst | input | VGA input reset |
| code3 to code0 | input | VGA gain code |
| vcmi | output | VGA input common mode, 1.1 to 1.2 V |
| ibias_ota | output | current sink for dt_integ's bias input, about 7 uA at tt |
| vcmo | output | integrator output common mode, about 0.9 V |

dt_trim (`rtl/dt_trim.sv`) is described with its symbol table in `doc/dt_trim.rst`.

## Sign-off

`signoff` is a tool this project needs: it judges what the project builds against the
specification's rows and is installed on the machine, not part of the project. `signoff run
signoff/dawn_trim.toml` runs every bench at every corner, and `signoff run signoff/dt_core.toml`
checks the drawn dt_core; the last line of each is its verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| folder | holds |
|---|---|
| design/ | xschem leaf cells, with the reason for each size beside the device |
| spice/ | dt_core and dt_ana, hand-written above the leaves |
| rtl/, tb/ | dt_trim, its d_cosim wrapper, its Icarus testbench, the model's frame bench and the logic bench |
| model/ | the real-number channel model, described in `doc/model.rst` |
| flow/ | the OpenROAD configuration, SDC and run script of dt_trim |
| layout/ | Magic Tcl of dt_core and its picture's script |
| benches/ | ngspice decks, the command benches (drift, trim, agree, mc, logic) and the crossed-corner configuration |
| scripts/ | code generator, stimulus writer and measurement procedures in Tcl |
| tests/ | known-answer tests of the Tcl procedures, the logic bench's parameter sets in tests/cases/ (generated, with their generator) and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet (generated) and its plots, the model notes, design review table, design failures, corner runs, dt_trim notes, layout picture |
