# Mastif

Mastif is a BJT temperature-to-digital hard macro for SKY130 at 1.8 V, made for the die
temperature reading of an optical-link transceiver. A PTAT bias drives six unit current sources
into a pair of substrate PNPs, and a fully differential switched-capacitor integrator balances
sixteen units of dVBE = (kT/q) ln 5 against one unit of VBE in a first-order incremental
sigma-delta loop. The density of ones over 4096 cycles of the 1 MHz clock is
mu = 16 dVBE / (VBE + 16 dVBE), near 0.5 at room temperature, and the temperature is read from
it with one cubic for every part and a digital offset that the trim at 30 C sets. Dynamic element matching rotates the unit sources, the PNP roles and the VBE
capacitor, so their mismatch averages out of the ratios.

```
 trim[3:0]  en                                           bs   count[12:0]  ready
     |       |                                            ^        ^          ^
     |       |                                       +------------------------------+
     |       |                                       | pin buffers, 15 x buf_4      |
     |       |                                       +------------------------------+
     v       v                                            ^        ^          ^
 +--------------+  vpb, vpc  +---------+  sel, swap  +------------------------------+
 | bias         |----------->| units   |<------------| mastif_ctrl                  |
 | beta mult.   |            | 6 x 1uA |             | clock gate, reset, counters, |
 | start-up     |            +---------+             | DEM pointer, VBE unit, bs    |
 | trim, vcm    |             ea |   | eb            +------------------------------+
 +--------------+                v   v                 ^ cmp    | gck     ^ p1  | bs_ctrl,
        | ibota, vcm       +------------+     +------------+    v         |     | vsel, int_rst
        |                  | pnp_pair   |     | comparator |  +--------+  |     v
        |                  | Qa, Qb     |     | StrongARM  |  | phases |--+  +-----------+
        |                  +------------+     +------------+  +--------+     | scnet     |
        |                     ea |   | eb          ^ outp, outn   | p1, p2,  | 17+17 C,  |
        |                        v   v             |              | p1e, p2e | Cint, CDS |
        +----------------> ota (folded cascode, CMFB) <-----------+----------+-----------+
```

## Results

The table below holds every row of the specification with its figure at each corner and its
least margin, and is the same table as the datasheet's. "Schematic with the extracted core" means
units and pnp_pair from their Magic layouts with extracted capacitances and every other block
from its schematic, which is how every whole-circuit bench is simulated. `make datasheet-table`
writes both tables from the values.csv of the runs named in the last column. Rows that are not
met, and figures not yet measured, stand in signoff/pending.

<!-- results: written by tools/datasheet_table.py from the runs named in its last column -->

| Row | Limit | typical | slow_cold | fast_hot | Margin | Source | Run |
|---|---|---|---|---|---|---|---|
| comparator_decisions | at most 0 | 0 | 0 | 0 | 0 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| comparator_time | at most 100 ns | 0.600 | 1.18 | 0.440 | 98.8 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| frontend_inaccuracy | at most 1.5 C | 0.430 | 0.395 | 0.442 | 1.06 | model fed by the front end's schematic and extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| function_typical | at most 0.001 | 4.44e-05 |  |  | 0.000956 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| function | at most 0.001 | 4.44e-05 | 0.000102 | 1.89e-05 | 0.000898 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| ratio | 4.9975 to 5.0025 | 5.0002 | 5.0003 | 5.0001 | 0.00218 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| standby | at most 2 uA |  |  | 0.438 | 1.56 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| wakeup | at most 20 us | 12.0 | 12.0 | 12.0 | 8.00 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| power | at most 70 uA | 39.2 |  |  | 30.8 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| startup | -2 to 2 % | 0.000239 | 4.31e-05 | 3.75e-05 | 2.00 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| ota_stability | at least 60 deg | 94.3 | 104 | 89.5 | 29.5 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| cmfb_stability | at least 45 deg | 87.2 | 90.7 | 85.8 | 40.8 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| inaccuracy | at most 1.5 C | 0.716 | 0.596 | 0.833 | 0.667 | model fed by the blocks' schematics and the extracted core | make accuracy at ee3d3be, fast_hot at 593230f |
| inaccuracy_stretch (stretch) | at most 0.5 C | 0.716 | 0.596 | 0.833 | -0.333 | model fed by the blocks' schematics and the extracted core | make accuracy at ee3d3be, fast_hot at 593230f |
| resolution | at most 0.1 C | 0.0525 | 0.0500 | 0.0548 | 0.0452 | model with .noise of the schematics and the extracted core | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| supply_sensitivity (stretch) | at most 0.2 C/V | 0.559 | 0.469 | 0.742 | -0.542 | model fed by the front end's schematic and extracted core, ideal integrator | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| logic_bench | at most 0 | 0 |  |  | 0 | RTL and kit cell models in Icarus | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| logic_reset | at most 0 | 0 |  |  | 0 | RTL and kit cell models in Icarus | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| logic_setup_slack | at least 0 ns | 298 |  |  | 298 | routed controller (OpenROAD) | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| logic_hold_slack | at least 0 ns | 0.145 |  |  | 0.145 | routed controller (OpenROAD) | signoff run signoff/mastif.toml, .ci/run at f4b6edd |
| logic_route | at most 0 | 0 |  |  | 0 | routed controller (OpenROAD) | signoff run signoff/mastif.toml, .ci/run at f4b6edd |

<!-- end of results -->

The rows read in C (frontend_inaccuracy, inaccuracy, resolution and supply_sensitivity) were read
with the straight line that came before the cubic read-out of the datasheet (Read-out), and have
not been rerun with the cubic. doc/accuracy.rst gives the stored accuracy parts run again in the
model with the cubic and the two-part trim (0.500 C at typical).

The figures below are not rows of the specification and are kept by hand.

| Figure | Typical | Slow, cold | Fast, hot | Run |
|---|---|---|---|---|
| Decisions against the sign of the integrator output (of 127), output range | 0, -0.16 to +0.17 V | 0, -0.18 to +0.13 V | 0, -0.13 to +0.21 V | conversion bench, `.ci/run` at f4b6edd, schematic with the extracted core |
| Ratio over its 10 mismatch samples | 4.99996 to 5.00019 | 4.99995 to 5.00032 | 4.99996 to 5.00011 | `signoff run signoff/core.toml`, extracted core |
| Off-switch leakage, share of the unit current (at most 0.005 %) | | | 3.0e-5 % | `signoff run signoff/core.toml`, extracted core |
| Integrator after-kind step gains (aim within 0.1 %), eps per volt of held output (aim 0.001/V) | 0.99863 to 1.0004, -0.00037 (f44224c) | 0.99872 to 1.00188, -0.00039 (1e0862f) | 0.99898 to 0.99970, -0.00051 (f44224c) | integrator bench, `signoff sim`, schematic with the extracted core; typical and fast_hot not rerun since the smaller summing-node switches |
| Supply sensitivity with the integrator fitted at each supply, before the bias cascode | 0.40 C/V | 0.13 C/V | 0.33 C/V | `make supply-integrator` on the tree committed as a33b5a8, model fed by the schematic and extracted core; not rerun |

The comparator decided every case rightly at the four crossing corners too (doc/failures.rst).
Area of the drawn core: units 4136.5 um2, pnp_pair 295.6 um2 (`signoff run signoff/core.toml`).
The crossing corners (supply against process, passives against transistors) and the mismatch
runs of the whole circuit, the comparator and the integrator are in doc/crossings.rst, with their
misses.

The typical conversion reads mu = 0.50363 (64 ones in 128 cycles, residue-corrected) against
0.50358 from the model (`.ci/run` at f4b6edd). The fixed read-out cubic
(model/mastif_model/fixed_readout.py) turns it into 27.0 C at 27 C, at code 8 before trim. The model's bits equal
the circuit's in all 128 cycles at each corner, and the DEM pointer follows its rule in every
cycle (dem_violations = 0).

![Integrator output, bitstream and DEM state over the typical whole-circuit run of `.ci/run` at f4b6edd](doc/conversion_typical.png)

## Use

Two commands on a fresh clone, from its root:

| Command | What it does |
|---|---|
| `make conversion` | builds everything and runs one conversion of the whole macro at the typical corner: 128 cycles of the transistors with the controller co-simulated in Icarus; prints mu and the temperature it reads |
| `make test` | builds everything and runs the unit tests of the model, the measurements and the build tools, then the controller's testbench |

Both need the kit under `$PDK_ROOT` (default /opt/pdk), ngspice with the Icarus co-simulation
library, xschem, Yosys, Icarus Verilog and Python 3 with the packages in requirements.txt, which
the make targets install.

Longer runs stay out of CI, and each writes its results and failures under build/sweeps:

| Command | What it runs | Recorded in |
|---|---|---|
| `make accuracy` | the accuracy bench at 30 mismatch samples a corner, 3 to 5 CPU-minutes a run | doc/accuracy.rst |
| `make error-budget` | the inaccuracy figure of the parts that make accuracy stored, split into its terms in the model, about 6 CPU-minutes on three processes | doc/accuracy.rst |
| `make crossings`, `make mismatch` | block benches at four crossing corners, mismatch runs at typical | doc/crossings.rst |
| `make refine` | power and wakeup at typical with a ten times smaller step bound, about 85 CPU-minutes | doc/failures.rst |
| `make supply-integrator` | the supply bench with the integrator fitted at 1.7 and 1.9 V as well, at the three corners | doc/failures.rst |
| `make current` | the power and standby benches at the three corners, 17 to 18 and 3 to 4 CPU-minutes a corner | doc/datasheet.rst |
| `make readout` | the nominal part at typical, then the fixed read-out cubic from it | model/mastif_model/fixed_readout.py, doc/datasheet.rst |
| `make behavioural-table` | the nominal part at typical, then the behavioural model's figures from it | model/verilog/mastif_figures.svh |
| `make flow` | the controller through the stock OpenROAD flow (CI runs it as the flow bench) | doc/flow.rst |
| `make clock` | the phases and the integrator's figures at other clocks than 1 MHz and through a stopped clock, 16-cycle runs, about 2.7 CPU-hours | doc/clock.rst |
| `make trim-range` | each mismatch sample's trim code at the three corners and the two crossed resistor corners, front end alone, about 20 CPU-seconds a sample | doc/trim.rst |
| `make trim` | the production trim in the model, from each corner's front end and cycle noise, about 5 CPU-minutes a corner | doc/trim.rst |

## Sign-off

The project needs `signoff`, the sign-off command of this flow. `signoff run signoff/mastif.toml`
runs every bench at the typical, slow_cold and fast_hot corners and holds each figure to the
specification's rows, copied unchanged into signoff/mastif.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. `.ci/run` builds from source, runs the tests
and `signoff run` on every configuration in signoff/. On a fresh clone, with an empty HOME, it
took 28.2 minutes and 131 CPU-minutes on 8 cores at f4b6edd (129.8 user, 1.4 system), with
pytest 416 passed, core SIGNOFF PASS and mastif SIGNOFF OPEN, whose only open row is inaccuracy.
The longest runs are the three whole-circuit conversions, about 24 minutes each, and the power
bench. The wakeup bench runs the co-simulated controller and reads 12.003 us at typical, where
the power bench, with the kit-cell controller, reads 12.001 us from the same measure. The
accuracy bench's 90 runs need about 300 CPU-minutes and run outside CI (`make accuracy`,
doc/accuracy.rst, doc/failures.rst).

`signoff run --release` was run once on each configuration, on the clean clone of f4b6edd after
its CI run: signoff/core.toml ended SIGNOFF PASS (0.5 minutes), and signoff/mastif.toml ended
SIGNOFF FAIL (30 minutes), its one failed item the inaccuracy row, which has no bench in the
configuration and is pending. No release is cut while the inaccuracy row stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, units, pnp_pair, scnet, ota, comparator, phases |
| spice/ | hand-written upper levels: frontend, modulator, mastif |
| rtl/ | the conversion controller in SystemVerilog and its synthesis script |
| flow/ | settings, constraints and timing script of the controller's OpenROAD flow |
| benches/ | ngspice benches and the whole-circuit conversion script |
| model/ | the Python model of the modulator and its read-out, and the behavioural SystemVerilog model of the macro (`make behavioural` checks it in Icarus, doc/datasheet.rst) |
| tests/ | controller testbench, unit tests of the tools, planted faults |
| tools/ | netlist converters used by the build, and the flow script |
| sweeps/ | configurations of the runs kept out of CI, which add corners, a bench or a longer time limit |
| doc/ | datasheet, design review, design failures, controller layout flow, model, noise, accuracy and crossing runs, clock range, production trim |
