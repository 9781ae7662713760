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
| trim_step_spread | at most 0.1 | 0.0401 | 0.0394 | 0.0403 | 0.0597 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| trim_monotonic | at least 1e-09 A | 7.67e-08 | 5.85e-08 | 1.01e-07 | 5.75e-08 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| startup_released | at most 0.1 V | 0.00895 | 0.00716 | 0.0103 | 0.0898 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| comparator_decisions | at most 0 | 0 | 0 | 0 | 0 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| comparator_time | at most 100 ns | 0.600 | 1.18 | 0.440 | 98.8 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| frontend_inaccuracy | at most 1.5 C | 0.181 | 0.189 | 0.168 | 1.31 | model fed by the front end's schematic and extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| function_typical | at most 0.001 | 4.69e-05 |  |  | 0.000953 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| function | at most 0.001 | 4.69e-05 | 0.000142 | 2.09e-05 | 0.000858 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| ratio | 4.9975 to 5.0025 | 5.0001 | 5.0002 | 5.0000 | 0.00234 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| standby | at most 2 uA |  |  | 0.438 | 1.56 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| wakeup | at most 20 us | 12.0 | 12.0 | 12.0 | 8.00 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| power | at most 70 uA | 40.7 |  |  | 29.3 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| startup | -2 to 2 % | 0.000378 | 4.16e-05 | -6.53e-05 | 2.00 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| ota_stability | at least 60 deg | 92.9 | 95.3 | 88.5 | 28.5 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| cmfb_stability | at least 45 deg | 88.9 | 99.1 | 86.6 | 41.6 | schematic with the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| inaccuracy | at most 1.5 C | 0.325 | 0.642 | 0.350 | 0.858 | model fed by the blocks' schematics and the extracted core | make accuracy at 83eec32 |
| inaccuracy_stretch (stretch) | at most 0.5 C | 0.325 | 0.642 | 0.350 | -0.142 | model fed by the blocks' schematics and the extracted core | make accuracy at 83eec32 |
| resolution | at most 0.1 C | 0.0517 | 0.0498 | 0.0559 | 0.0441 | model with .noise of the schematics and the extracted core | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| supply_sensitivity (stretch) | at most 0.2 C/V | 0.0518 | 0.0329 | 0.0751 | 0.125 | model fed by the front end's schematic and extracted core, ideal integrator | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| logic_bench | at most 0 | 0 |  |  | 0 | RTL and kit cell models in Icarus | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| logic_reset | at most 0 | 0 |  |  | 0 | RTL and kit cell models in Icarus | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| logic_setup_slack | at least 0 ns | 298 |  |  | 298 | routed controller (OpenROAD) | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| logic_hold_slack | at least 0 ns | 0.145 |  |  | 0.145 | routed controller (OpenROAD) | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |
| logic_route | at most 0 | 0 |  |  | 0 | routed controller (OpenROAD) | signoff run signoff/mastif.toml, .ci/run at 76cdc13 |

<!-- end of results -->

Every row is read with the cubic read-out and the two-part trim of the datasheet (Read-out).
Against the CI run at f4b6edd three binding margins are smaller: power (40.7 against 39.2 uA,
the cascode's bias branch XMPB), function at slow_cold (1.42e-4 against 1.02e-4, not analysed;
the conversion bench's own fit still takes in the first cycle after reset) and resolution at
fast_hot (0.0559 against 0.0548 C, now read at the cubic's local slope).

The figures below are not rows of the specification and are kept by hand.

| Figure | Typical | Slow, cold | Fast, hot | Run |
|---|---|---|---|---|
| Decisions against the sign of the integrator output (of 127), output range | 0, -0.16 to +0.17 V | 0, -0.20 to +0.13 V | 1 at -0.30 mV, -0.13 to +0.21 V | conversion bench, `.ci/run` at 76cdc13, schematic with the extracted core |
| Ratio over its 10 mismatch samples | 4.99996 to 5.00019 | 4.99995 to 5.00032 | 4.99996 to 5.00011 | `signoff run signoff/core.toml`, extracted core |
| Off-switch leakage, share of the unit current (at most 0.005 %) | | | 3.0e-5 % | `signoff run signoff/core.toml`, extracted core |
| Integrator after-kind step gains (aim within 0.1 %), eps per volt of held output (aim 0.001/V) | 0.99877 to 1.00026, -0.00035 (6bfc09f) | 0.99872 to 1.00188, -0.00039 (1e0862f) | 0.99904 to 0.99978, -0.00046 (6bfc09f) | integrator bench, `signoff sim` (sweeps/crossings.toml for its patience at 6bfc09f), schematic with the extracted core, the same circuit at both commits |
| Supply sensitivity with the integrator fitted at each supply, before the bias cascode | 0.40 C/V | 0.13 C/V | 0.33 C/V | `make supply-integrator` on the tree committed as a33b5a8, model fed by the schematic and extracted core; not rerun |

The comparator decided every case rightly at the four crossing corners too (doc/failures.rst).
Area of the drawn core: units 4136.5 um2, pnp_pair 295.6 um2 (`signoff run signoff/core.toml`).
The crossing corners (supply against process, passives against transistors) and the mismatch
runs of the whole circuit, the comparator and the integrator are in doc/crossings.rst, with their
misses.

The typical conversion reads mu = 0.50343 (residue-corrected) against 0.50338 from the model
(`.ci/run` at 76cdc13); the fixed cubic turns it into 27.04 C at 27 C, at code 8 before trim. Read
cycle by cycle (the conversion bench's own readers on conversion.data, by a script outside the
repository), the model's bits equal the circuit's in all 128 cycles at typical. At fast_hot one
decision goes against a held output of -0.30 mV (cycles 47 and 94 swap with the next), and at
slow_cold the model drifts by 5.6 mV over 117 cycles and parts from cycle 118, because the
bench's own fit takes in the first cycle after reset (steps of each kind then sit 38 to 76 uV
above the model). Up to those cycles every later step is within 93 uV of the model, the first
step 175 to 357 uV short. The count read at the pins equals that of the bits (count_error = 0), and the DEM pointer follows its rule in
every cycle (dem_violations = 0).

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
took 29.4 minutes and 138.5 CPU-minutes on 8 cores at 76cdc13 (137.2 user, 1.4 system), with
pytest 471 passed, core SIGNOFF PASS and mastif SIGNOFF OPEN, whose only open row is inaccuracy;
the stretch row supply_sensitivity is printed as met (0.033 to 0.075 C/V).
The longest runs are the three whole-circuit conversions and the power bench. The wakeup bench
runs the co-simulated controller and reads 12.003 us at typical, where the power bench, with the
kit-cell controller, reads 12.001 us from the same measure (at f4b6edd). The
accuracy bench's 90 runs need about 300 CPU-minutes and run outside CI (`make accuracy`,
doc/accuracy.rst, doc/failures.rst).

`signoff run --release` was last run on each configuration on the clean clone of f4b6edd after
its CI run, and not since: signoff/core.toml ended SIGNOFF PASS (0.5 minutes), and signoff/mastif.toml ended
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
