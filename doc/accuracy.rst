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

Runs of `make accuracy` at 83eec32 (signoff sim sweeps/accuracy.toml accuracy at each corner, 30
samples, three corners at a time with three samples each, model fed by the schematic with the
extracted core): the cascoded bias, the trim of 7 + code units, the smaller summing-node switches
and the cubic read-out with the two-part trim. Mean and sigma are over the 30 samples, as signoff
takes them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean + 3 sigma
     - Mean, sigma
     - Largest sample
     - Trim codes
     - Digital offsets
     - eps at 30 C (per V)
   * - typical
     - 0.325 C
     - 0.153 C, 0.057 C
     - 0.376 C
     - 7 to 9
     - -0.16 to +0.21 C
     - -0.00057 to -0.00019
   * - slow_cold
     - 0.642 C
     - 0.226 C, 0.139 C
     - 0.780 C
     - 7 to 8
     - -0.19 to +0.20 C
     - -0.00132 to +0.00021
   * - fast_hot
     - 0.350 C
     - 0.163 C, 0.062 C
     - 0.307 C
     - 8 to 10
     - -0.16 to +0.20 C
     - -0.00046 to -0.00029

The row (1.5 C) is met at every corner, with 0.86 C of margin at the worst,
slow_cold. The stretch row (0.5 C) is met at typical (0.325 C) and fast_hot (0.350 C) and
missed at slow_cold (0.642 C), where one sample with eps of -0.00132 per volt at 30 C reads
0.78 C off (doc/failures.rst, "Inaccuracy stretch row at slow_cold"). Every part trims
to codes 7 to 10, five or more codes from either end of the range, and its digital offset
stays within -0.19 to +0.21 C.

A run of the same bench with the cascoded bias and the even trim but the earlier, wider
summing-node switches was stopped when the cause of the integrator's spread was found, with 18
typical, 22 slow_cold and 12 fast_hot samples done (at 78d65f0): 0.372, 0.592 and 0.643 C at
mean + 3 sigma over those samples.

Earlier runs
------------

The runs before the bias change (typical and slow_cold at ee3d3be, fast_hot at 593230f, after
two fast_hot samples were lost to a merge, doc/failures.rst, "Accuracy samples lost to a
merge") read every part with the straight line of that time, T = 643.1794 mu - 296.8965, and
trimmed the code alone to a reading of 30.19 C:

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

Their stored parts, run again in the model alone with the cubic and the two-part trim
(``python3 tools/accuracy_parts.py build/sweeps/accuracy/accuracy.CORNER -j 4`` at eec7abc), gave
0.500, 0.559 and 0.699 C.

.. image:: accuracy_error.png

The curves are what the cubic and the digital offset leave of each sample: a tilt through 30 C
from its PNPs, unit sources and capacitor pairs, and its integrator's own error. The slow_cold
sample that climbs to 0.78 C at -40 C is sample 29, with the largest eps.

Before the one-node CMFB (runs at 2378d9c, 47b8ddf and 72ecd9e, 351 CPU-minutes) the same run gave
1.257 C at typical, 1.108 C at slow_cold and 1.305 C at fast_hot (mean + 3 sigma), with eps at
30 C from -0.0044 to +0.0041 per volt. Near 25 C, where mu is 1/2, some samples then jumped by
up to 0.8 C over a narrow band: there the bitstream is 0101, and a loop whose integrator has eps
away from zero locks to it over a range of input, so one conversion reads mu = 1/2 exactly. The
largest errors came from the samples with the largest |eps| (correlation 0.69 over the 30 typical
samples). With eps within -0.0008 to +0.0002 per volt in every sample the band is gone from the
curves, and mean + 3 sigma fell by 0.39 to 0.51 C (doc/failures.rst, "Integrator step error under
mismatch").

Error budget
------------

We split the figure above into its terms in the model, from the same stored parts, by switching
one thing off at a time and seeing how far mean + 3 sigma falls. Every part keeps its own front
end, integrator figures and capacitor weights from its part.json except where a term is switched
off:

- quantization: the trim search and the readings take the residue-corrected mu instead of the
  count of one conversion.
- integrator: the ideal integrator (four gains of 1, eps of 0) and sixteen equal capacitors.
- trim residue: an exact trim in place of the code and the rounded offset. VBE and dVBE are
  interpolated linearly between the two codes around the continuous code whose residue-corrected
  reading at 30 C is 30.00 C, and an unrounded offset takes what little is left. We interpolate
  rather than let the offset take the whole step, because a code moves VBE by a PTAT amount whose
  effect on the reading grows from the cold end to the hot one, which no offset can follow. On
  the part from the kit's PNP law, 0.3 mV of VBE left to the offset leaves +0.025 C at -40 C and
  -0.040 C at 100 C (test_trim_residue_is_the_ptat_remainder_that_the_offset_leaves).
- mismatch tilt: the front end is replaced by the mean of the corner's 30 front ends, code by
  code, temperature and DEM state, which stands for the part without mismatch.
- curvature: the error curve of the nominal part (the mean front end with an ideal integrator, an
  exact trim and the residue-corrected mu) is subtracted from every part's curve.

On the runs of the Results above (``make error-budget`` at 83eec32, model fed by the schematic
with the extracted core) each term takes this much off mean + 3 sigma when removed alone:

.. list-table::
   :header-rows: 1

   * - Term removed alone
     - typical (0.325 C)
     - slow_cold (0.642 C)
     - fast_hot (0.350 C)
   * - quantization
     - 0.119 C
     - 0.035 C
     - 0.045 C
   * - integrator
     - 0.048 C
     - 0.342 C
     - 0.083 C
   * - integrator spread (each part against the corner's mean integrator)
     - 0.085 C
     - 0.336 C
     - 0.135 C
   * - trim residue
     - 0.052 C
     - -0.012 C
     - 0.082 C
   * - mismatch tilt
     - 0.038 C
     - 0.020 C
     - -0.017 C
   * - curvature
     - -0.061 C
     - -0.007 C
     - 0.005 C

The cubic leaves 0.220 to 0.223 C of curvature on the parts with everything else ideal. With the
smaller summing-node switches the integrator is no longer the first term at typical and fast_hot,
where quantization and the trim residue weigh as much. At slow_cold it still is, through sample 29
alone: with every part's integrator at the corner's mean the figure falls to 0.306 C.

The terms do not add linearly, because a part's peak is that of a sum of curves of either sign.
Each table therefore gives the figure with one term removed alone and the running figure as the
terms are removed in the order of the rows, each with how far it fell. In this order the running
figure after the trim residue is the curvature that the fixed cubic leaves on each part with
everything else ideal, and after the mismatch tilt the nominal part's curvature.

The figures in the tables that follow this one come from ``make error-budget`` at 967b3ea on the
Earlier runs above (typical and slow_cold at ee3d3be, fast_hot at 593230f). They are the model fed by the schematic with the
extracted core, and the run took about 6 CPU-minutes on three processes. All figures are mean +
3 sigma in C.

.. list-table:: typical
   :header-rows: 1

   * - Term
     - Removed alone
     - Fall
     - Removed in order
     - Fall
   * - none
     - 0.500
     -
     - 0.500
     -
   * - quantization
     - 0.461
     - 0.039
     - 0.461
     - 0.039
   * - integrator
     - 0.396
     - 0.104
     - 0.358
     - 0.103
   * - trim residue
     - 0.501
     - -0.000
     - 0.265
     - 0.093
   * - mismatch tilt
     - 0.525
     - -0.025
     - 0.177
     - 0.088
   * - curvature
     - 0.530
     - -0.029
     - 0.000
     - 0.177

.. list-table:: slow_cold
   :header-rows: 1

   * - Term
     - Removed alone
     - Fall
     - Removed in order
     - Fall
   * - none
     - 0.559
     -
     - 0.559
     -
   * - quantization
     - 0.491
     - 0.068
     - 0.491
     - 0.068
   * - integrator
     - 0.338
     - 0.220
     - 0.297
     - 0.194
   * - trim residue
     - 0.537
     - 0.022
     - 0.244
     - 0.053
   * - mismatch tilt
     - 0.556
     - 0.002
     - 0.165
     - 0.079
   * - curvature
     - 0.657
     - -0.098
     - 0.000
     - 0.165

.. list-table:: fast_hot
   :header-rows: 1

   * - Term
     - Removed alone
     - Fall
     - Removed in order
     - Fall
   * - none
     - 0.699
     -
     - 0.699
     -
   * - quantization
     - 0.640
     - 0.059
     - 0.640
     - 0.059
   * - integrator
     - 0.351
     - 0.348
     - 0.286
     - 0.354
   * - trim residue
     - 0.694
     - 0.005
     - 0.255
     - 0.031
   * - mismatch tilt
     - 0.680
     - 0.019
     - 0.193
     - 0.061
   * - curvature
     - 0.706
     - -0.007
     - 0.000
     - 0.193

The same run gives the integrator's spread from part to part, with every part's integrator
figures and weights moved toward the corner's mean ones, and the nominal part's curvature:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Every part at the corner's mean integrator
     - 0.190 C
     - 0.339 C
     - 0.310 C
   * - Distance from the mean integrator scaled by 0.7, by 0.5
     - 0.392, 0.348 C
     - 0.452, 0.414 C
     - 0.549, 0.482 C
   * - Nominal part, ideal integrator, exact trim
     - -0.051 to +0.177 C
     - -0.016 to +0.165 C
     - -0.088 to +0.193 C
   * - Nominal part, the corner's mean integrator, exact trim
     - -0.032 to +0.072 C
     - -0.023 to +0.122 C
     - -0.082 to +0.142 C

The nominal part that the accuracy bench writes at typical reads -0.056 to +0.183 C with an ideal
integrator and an exact trim, close to the mean of the typical front ends, and -0.030 to +0.030 C
with its own integrator and the model's trim.

The integrator is the largest term at every corner. Removed alone it takes 0.10, 0.22 and 0.35 C
off, and at typical less than its spread from part to part does (0.31 C). The cubic was chosen on
the nominal part with its own integrator, so it carries that integrator's shape over temperature,
which an ideal integrator leaves as +0.18 C at 100 C. For the same reason, taking the nominal
curvature with an ideal integrator off every part raises the figure, and the curvature row of the
running column (0.17 to 0.19 C) is mostly that shape rather than the bow of VBE. Quantization is
worth 0.04 to 0.07 C. The trim residue and the front end's mismatch take at most 0.02 C off when
removed alone and 0.03 to 0.09 C in the running column, so DEM and the trim leave little of the
mismatch of the PNPs and the unit sources.

To meet the stretch row (0.5 C), fast_hot needs 0.20 C off and slow_cold 0.06 C, and typical sits
at 0.5004 C. With every part at the corner's mean integrator all three corners would meet it with
0.16 C to spare at the worst, and scaling each part's distance from that mean shows that the
spread must be cut to about 0.55 of what it is (0.5 gives 0.48 C at fast_hot, 0.7 gives 0.55 C).
That spread is in how the four gains, eps and the capacitor weights of each part move between
30 C and the ends, which the trim at 30 C cannot see. The tool does not split it further among
the gains, eps and the weights, and that has not been run. No other term removed alone takes
more than 0.07 C off at any corner, so none of them closes the gap at fast_hot.
