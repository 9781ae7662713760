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

Figures come from `signoff sim` runs of the benches in benches/ on the schematic (xschem
netlists, no layout yet), or from the model where the table says so. Rows that are not met stand
in signoff/pending with the figure reached.

| Row | Limit | Typical | Slow, cold | Fast, hot | Source |
|---|---|---|---|---|---|
| Function, mu against the model | at most 0.001 | see below | see below | see below | schematic, conversion bench |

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
