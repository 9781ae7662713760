# Mastif

Mastif is a BJT temperature-to-digital hard macro for SKY130 at 1.8 V, made for the die
temperature reading of an optical-link transceiver. A PTAT bias drives six unit current sources
into a pair of substrate PNPs, and a fully differential switched-capacitor integrator balances
sixteen units of dVBE = (kT/q) ln 5 against one unit of VBE in a first-order incremental
sigma-delta loop. The density of ones over 4096 cycles of the 1 MHz clock is
mu = 16 dVBE / (VBE + 16 dVBE), near 0.5 at room temperature, and the temperature is read as
T = A mu + B. Dynamic element matching rotates the unit sources, the PNP roles and the VBE
capacitor, so their mismatch averages out of the ratios.

```
 trim[3:0]  en                                           bs   count[12:0]  ready
     |       |                                            ^        ^          ^
     v       v                                            |        |          |
 +--------------+  vpb, vpc  +---------+  sel, swap  +------------------------------+
 | bias         |----------->| units   |<------------| mastif_ctrl                  |
 | beta mult.   |            | 6 x 1uA |             | clock gate, reset, counters, |
 | start-up     |            +---------+             | DEM pointer, VBE unit, bs    |
 | trim, vcm    |             ea |   | eb            +------------------------------+
 +--------------+                v   v                 ^ cmp    | gck     ^ p1  | bs, vsel,
        | ibota, vcm       +------------+     +------------+    v         |     | int_rst
        |                  | pnp_pair   |     | comparator |  +--------+  |     v
        |                  | Qa, Qb     |     | StrongARM  |  | phases |--+  +-----------+
        |                  +------------+     +------------+  +--------+     | scnet     |
        |                     ea |   | eb          ^ outp, outn   | p1, p2,  | 17+17 C,  |
        |                        v   v             |              | p1e, p2e | Cint, CDS |
        +----------------> ota (folded cascode, CMFB) <-----------+----------+-----------+
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads, no layout
yet), simulated by `signoff run signoff/mastif.toml` in a clean clone at the commit before this
table was written, unless the row says otherwise. Rows that are not met stand in signoff/pending.

| Row | Limit | Typical | Slow, cold | Fast, hot |
|---|---|---|---|---|
| Function: residue-corrected mu against the model | at most 0.001 | 0.00055 | 0.0017 (missed) | 0.0057 (missed) |
| Ratio: DEM-averaged current ratio, 10 samples (schematic until the core is drawn) | 4.9975 to 5.0025 | 4.99995 to 5.00023 | 4.99975 to 5.00085 | 4.99996 to 5.00051 |
| Standby current, en low, clock running | at most 2 uA | | | 0.43 uA |
| Wake-up, en to the first valid decision (co-simulated controller, `signoff sim` at each corner) | at most 20 us | 12.0 us | 12.0 us | 10.0 us |
| Converting current, synthesised controller | at most 70 uA | not measured (pending) | | |
| Bias start-up error, supply ramp and en | -2 to 2 % | -0.00005 % | 0.00005 % | -0.0007 % |
| OTA loop phase margin, worst configuration | at least 60 deg | 69.8 | 73.1 | 65.3 |
| CMFB phase margin | at least 45 deg | 90.8 | 94.7 | 88.5 |
| Controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Inaccuracy, resolution, supply sensitivity (model) | 1.5 C, 0.1 C, 0.2 C/V | not built (pending) | | |

The typical conversion reads mu = 0.50383 (64 ones in 128 cycles, residue-corrected) against
0.50438 from the model fed with the front end's operating point and the integrator bench's step
gains, which the read-out line turns into 26.6 C at 27 C. The DEM pointer follows its rule in
every cycle of the three runs (dem_violations = 0). The fast corner's wake-up is two cycles
shorter than the others; the cause has not been examined.

![Integrator output, bitstream and DEM state over the typical whole-circuit run](doc/conversion_typical.png)

## Use

Two commands on a fresh clone, from its root:

| Command | What it does |
|---|---|
| `make conversion` | builds everything and runs one conversion of the whole macro at the typical corner: 128 cycles of the transistors with the controller co-simulated in Icarus; prints mu and the temperature it reads |
| `make test` | builds everything and runs the unit tests of the model, the measurements and the build tools, then the controller's testbench |

Both need the kit under `$PDK_ROOT` (default /opt/pdk), ngspice with the Icarus co-simulation
library, xschem, Yosys, Icarus Verilog and Python 3 with the packages in requirements.txt, which
the make targets install.

## Sign-off

The project needs `signoff`, the sign-off command of this flow. `signoff run signoff/mastif.toml`
runs every bench at the typical, slow_cold and fast_hot corners and holds each figure to the
specification's rows, copied unchanged into signoff/mastif.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. `.ci/run` builds from source, runs the tests
and `signoff run` on every configuration in signoff/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, units, pnp_pair, scnet, ota, comparator, phases |
| spice/ | hand-written upper levels: frontend, modulator, mastif |
| rtl/ | the conversion controller in SystemVerilog and its synthesis script |
| benches/ | ngspice benches and the whole-circuit conversion script |
| model/ | the Python model of the modulator and its read-out |
| tests/ | controller testbench, unit tests of the tools, planted faults |
| tools/ | netlist converters used by the build |
| doc/ | datasheet, design review, design failures |
