Accuracy over mismatch
======================

The inaccuracy row asks for the peak error from -40 to 100 C of a part trimmed once at 30 C, at
mean + 3 sigma over 30 mismatch samples at each corner. It comes from the accuracy bench
(benches/accuracy.py), which simulates each sample's own blocks on transistors and hands their
figures to the model (doc/model.rst), which runs the conversions cycle by cycle.

How one sample is run
---------------------

1. The front end (bias, units and pnp_pair, the core as extracted) is solved at its operating
   point in every trim code and every one of the twelve DEM states, swept over -40, -5, 30, 65
   and 100 C with ngspice's DC temperature sweep (192 sweeps, about 20 s).
2. The integrator is driven by that front end through 16 cycles of a fixed bit sequence, with
   the DEM pointer and the VBE unit rotating as the controller turns them, at -40, 30 and 100 C.
   The three runs share one ngspice process: `option temp` between the analyses re-evaluates
   every device (tests/benches/test_temperature_switch.py checks it on the kit's PNP, an NMOS
   with its mismatch and a poly resistor), and alter loads each temperature's control waves. The
   clock starts at 0.5 us with one reset cycle, the matrix is solved with KLU, and the runs use
   trtol = 7 and 10 ns steps. The four after-kind gains and eps are fitted at each temperature,
   normalised to the operating point of the same DEM states, and the model interpolates them
   linearly in temperature. The fit leaves out the first integrating cycle. That cycle follows
   the reset cycle and is a few tenths of a millivolt off, and with it in the fit the rms
   residual was 180 to 260 uV and gain_dvbe_after_dvbe up to 0.21 % low; without it the
   residual is 20 to 50 uV (doc/failures.rst, "Accuracy run over CI's budget"). With the fit
   fixed in both, these cuts moved error_c by at most 0.042 C on typical samples 1 to 5 against
   three separate processes, a 4 us start and two reset cycles, and take three quarters of the
   CPU time. Against trtol = 1 and 2 ns on the same nominal netlists (the corner netlists of
   the CI run at 3b3494c, 16 cycles, the first cycle still in the fit) the four gains moved by
   0.002 to 0.054 %, most at fast_hot, where 0.05 % of VBE gain is about 0.08 C of reading at
   100 C.
3. The sixteen sampling capacitor pairs are read from the same deck, so each VBE cycle takes the
   weight of the capacitor that sampled it.
4. The model trims the part at 30 C over the sixteen codes with the fixed read-out and sets its
   digital offset, then converts once at every 0.05 C from -40 to 100 C (4096 cycles each,
   quantization included) and prints the peak |error| as error_c.

A run took 231 s of CPU on average at fast_hot, with its 30 samples run eight at a time on an
otherwise quiet machine, so the 90 runs of the three corners take about four times the CPU that CI
has left, and the run cannot be cut to fit it (doc/failures.rst, "Accuracy run over CI's budget",
three attempts): each part needs its own integrator at all three temperatures, since a part's
30 C figures carried to -40 and 100 C by the corner's mean shape move single parts by up to
0.17 C (`python3 tools/accuracy_parts.py --shape-from-mean` on the runs below, with the straight
line).
`make accuracy` runs them outside CI, and the inaccuracy row stays in signoff/pending with the
figures below.

Results
-------

Runs of `make accuracy` (signoff sim sweeps/accuracy.toml accuracy at each corner, 30 samples,
model fed by the schematic with the extracted core). Typical and slow_cold ran at ee3d3be, two
runs a corner at a time beside other work; fast_hot lost two samples to a merge in the same tree
(doc/failures.rst, "Accuracy samples lost to a merge") and was run again whole at 593230f, whose
bench is the same deck and fit. Mean and sigma are over the 30 samples, as signoff takes them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean + 3 sigma
     - Mean, sigma
     - Largest sample
     - Trim codes
     - eps at 30 C (per V)
   * - typical
     - 0.716 C
     - 0.412 C, 0.101 C
     - 0.602 C
     - 4 to 11
     - -0.00040 to -0.00007
   * - slow_cold
     - 0.596 C
     - 0.365 C, 0.077 C
     - 0.526 C
     - 2 to 10
     - -0.00069 to +0.00028
   * - fast_hot
     - 0.833 C
     - 0.478 C, 0.118 C
     - 0.809 C
     - 4 to 13
     - -0.00056 to -0.00019

The row (1.5 C) is met at every corner with 0.67 C of margin at the worst, fast_hot. The stretch
row (0.5 C) is missed at every corner. Against the runs at f44224c (0.750, 0.720 and 0.831 C),
whose fit still took in the cycle after the reset cycle, typical and slow_cold improved by 0.03
and 0.12 C and fast_hot stayed. A slow_cold part now trims to code 2, two codes from the end of
the range.

These runs read every part with the straight line of that time, T = 643.1794 mu - 296.8965, and
trimmed the code alone to a reading of 30.19 C. The bench has not been rerun with the cubic and
the two-part trim of the datasheet's Read-out. Its stored parts have been run again in the model
alone, each with its own front end, integrator and capacitor weights from its part.json
(``python3 tools/accuracy_parts.py build/sweeps/accuracy/accuracy.CORNER -j 4`` at eec7abc):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean + 3 sigma
     - Mean, sigma
     - Largest sample
   * - typical
     - 0.500 C
     - 0.221 C, 0.093 C
     - 0.461 C
   * - slow_cold
     - 0.559 C
     - 0.259 C, 0.100 C
     - 0.469 C
   * - fast_hot
     - 0.699 C
     - 0.319 C, 0.127 C
     - 0.601 C

The cubic takes 0.22 C off at typical and 0.04 and 0.13 C at slow_cold and fast_hot. Typical
(0.5004 C) still sits just above the stretch row's 0.5 C. In these figures the digital offset comes from the
residue-corrected mu at the code kept, not from a mean of counts.

.. image:: accuracy_error.png

The curves, with the straight line, are the front end's curvature, which that line centres, and a
tilt that the trim at 30 C leaves, from the PNPs, the unit sources and the capacitor pairs of each
sample.

Before the one-node CMFB (runs at 2378d9c, 47b8ddf and 72ecd9e, 351 CPU-minutes) the same run gave
1.257 C at typical, 1.108 C at slow_cold and 1.305 C at fast_hot (mean + 3 sigma), with eps at
30 C from -0.0044 to +0.0041 per volt. Near 25 C, where mu is 1/2, some samples then jumped by
up to 0.8 C over a narrow band: there the bitstream is 0101, and a loop whose integrator has eps
away from zero locks to it over a range of input, so one conversion reads mu = 1/2 exactly. The
largest errors came from the samples with the largest |eps| (correlation 0.69 over the 30 typical
samples). With eps within -0.0008 to +0.0002 per volt in every sample the band is gone from the
curves, and mean + 3 sigma fell by 0.39 to 0.51 C (doc/failures.rst, "Integrator step error under
mismatch").
