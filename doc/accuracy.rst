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
   Its four after-kind gains and eps are fitted at each temperature, normalised to the operating
   point of the same DEM states, and the model interpolates them linearly in temperature. These
   runs use trtol = 7 and 10 ns steps. Against trtol = 1 and 2 ns on the same nominal netlists
   (the corner netlists of the CI run at 3b3494c, 16 cycles, the bench's seed, at the corner's own
   temperature, integrator_figures called by hand), the four gains move by 0.002 to 0.015 % at
   slow_cold (-40 C), by 0.011 to 0.035 % at typical (27 C) and by 0.005 to 0.054 % at fast_hot
   (100 C), where the two VBE gains move most, and eps by 1.6e-5 to 2.5e-5 per volt. At mu = 0.62
   a 0.05 % VBE gain moves mu by about 1.2e-4, some 0.08 C of reading at 100 C, which the trim at
   30 C does not take out; the figures below carry that error of the settings. The trtol = 7 runs
   took 69 s against 182 to 185 s.
3. The sixteen sampling capacitor pairs are read from the same deck, so each VBE cycle takes the
   weight of the capacitor that sampled it.
4. The model trims the part at 30 C over the sixteen codes with the fixed line, then converts
   once at every 0.05 C from -40 to 100 C (4096 cycles each, quantization included) and prints
   the peak |error| as error_c.

A run took 3.0 CPU-minutes on average at slow_cold, 3.4 at typical and 5.3 at fast_hot, so the 90
runs of the three corners take far longer than CI's budget. `make accuracy` runs them outside CI, and the inaccuracy row stays in signoff/pending
with the figures below until a run of 30 samples fits CI.

Results
-------

Runs of `make accuracy` (signoff sim sweeps/accuracy.toml accuracy at each corner, 30 samples,
model fed by the schematic with the extracted core), at commits 2378d9c, 47b8ddf and 72ecd9e,
which hold the same benches, cells and model. The three corners took 351 CPU-minutes, five runs
at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean + 3 sigma
     - Mean, sigma
     - Largest sample
     - Trim codes
     - eps at 30 C (per V)
   * - typical
     - 1.257 C
     - 0.627 C, 0.210 C
     - 1.081 C
     - 3 to 12
     - -0.0044 to +0.0038
   * - slow_cold
     - 1.108 C
     - 0.578 C, 0.177 C
     - 1.031 C
     - 3 to 10
     - -0.0039 to +0.0041
   * - fast_hot
     - 1.305 C
     - 0.636 C, 0.223 C
     - 1.324 C
     - 4 to 13
     - -0.0041 to +0.0034

The row (1.5 C) is met at every corner with 0.19 C of margin at the worst, fast_hot. The stretch
row (0.5 C) is missed at every corner.

.. image:: accuracy_error.png

Two effects stand out in the curves. Most samples carry a tilt that the trim at 30 C leaves,
from the PNPs, the unit sources and the capacitor pairs. Near 25 C, where mu is 1/2, some
samples jump by up to 0.8 C over a narrow band. There the bitstream is 0101 and a loop whose
integrator has eps away from zero locks to it over a range of input, so one conversion reads
mu = 1/2 exactly. The largest errors come from the samples with the largest |eps| (correlation
0.69 over the 30 typical samples), which is why the integrator's eps under mismatch is the item
to mend first (integrator-mismatch in signoff/pending).
