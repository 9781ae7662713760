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

A run took 2.7 CPU-minutes on average at slow_cold, 3.2 at typical and 4.7 at fast_hot in the
runs below (several runs sharing the machine), so the 90 runs of the three corners take far longer
than CI's budget, and the run cannot be cut to fit it (doc/failures.rst, "Accuracy run over CI's
budget"). `make accuracy` runs them outside CI, and the inaccuracy row stays in signoff/pending
with the figures below.

Results
-------

Runs of `make accuracy` (signoff sim sweeps/accuracy.toml accuracy at each corner, 30 samples,
model fed by the schematic with the extracted core) at f44224c, the OTA with the one-node CMFB
(the fast_hot run was made with an edit of doc/failures.rst uncommitted, so it is recorded as
f44224c-dirty). The three corners took 320 CPU-minutes, six to ten runs at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean + 3 sigma
     - Mean, sigma
     - Largest sample
     - Trim codes
     - eps at 30 C (per V)
   * - typical
     - 0.750 C
     - 0.423 C, 0.109 C
     - 0.686 C
     - 4 to 12
     - -0.00056 to -0.00028
   * - slow_cold
     - 0.720 C
     - 0.389 C, 0.110 C
     - 0.679 C
     - 3 to 10
     - -0.00073 to +0.00016
   * - fast_hot
     - 0.831 C
     - 0.477 C, 0.118 C
     - 0.810 C
     - 4 to 13
     - -0.00072 to -0.00021

The row (1.5 C) is met at every corner with 0.67 C of margin at the worst, fast_hot. The stretch
row (0.5 C) is missed at every corner.

.. image:: accuracy_error.png

The curves are the front end's curvature, which the fixed line centres, and a tilt that the
trim at 30 C leaves, from the PNPs, the unit sources and the capacitor pairs of each sample.

Before the one-node CMFB (runs at 2378d9c, 47b8ddf and 72ecd9e, 351 CPU-minutes) the same run gave
1.257 C at typical, 1.108 C at slow_cold and 1.305 C at fast_hot (mean + 3 sigma), with eps at
30 C from -0.0044 to +0.0041 per volt. Near 25 C, where mu is 1/2, some samples then jumped by
up to 0.8 C over a narrow band: there the bitstream is 0101, and a loop whose integrator has eps
away from zero locks to it over a range of input, so one conversion reads mu = 1/2 exactly. The
largest errors came from the samples with the largest |eps| (correlation 0.69 over the 30 typical
samples). With eps within -0.0008 to +0.0002 per volt in every sample the band is gone from the
curves, and mean + 3 sigma fell by 0.39 to 0.51 C (doc/failures.rst, "Integrator step error under
mismatch").
