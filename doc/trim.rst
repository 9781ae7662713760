Production trim in the model
============================

A part is trimmed once, at 30 C, by choosing the code of trim[3:0] whose mean count comes nearest
the target count, whose reading is 30.00 C (mu0 x 4096 = 2080.84 for the cubic of the datasheet's
Read-out), and then a digital offset from the mean count at that code. The tester can only read
counts, so its choice carries the noise and the quantization of a conversion. The
trim bench (benches/trim.py) works out in the model how often that choice is the right one, what
a wrong one costs, what a code change in the middle of a conversion does, and what an error of
the die temperature during trim costs. The datasheet's trim procedure takes its numbers from here.

The bench
---------

The bench is a command bench of sweeps/trim.toml. At each corner it takes the front end's VBE and
dVBE in every trim code, DEM state and temperature from the operating points of the accuracy
bench's sweep, and the noise of a cycle from the .noise estimate of the resolution row
(benches/noise.py, the larger of the two kinds of cycle, at the corner's own temperature). The
integrator is ideal. Parts differ from the nominal one by a VBE offset, spread evenly over four
code steps so that every position of the target between two codes and within a count is met
(400 parts for the choice of code, 40 for the tester's temperature).

Every conversion starts from a reset, as the controller's do, so a noiseless part gives the same
count every time. Three codes can be called right:

- the code nearest the target by the residue-corrected count, which leaves the quantization out
  and is the code that gives the least error after trim (the right code below),
- the code that one noiseless conversion a code picks,
- the code that the part's long-run mean count picks, with the noise that every conversion has
  (taken from 512 noisy conversions a code).

Only the noiseless code and the two codes on each side of it are converted with noise. A code
further off reads at least two counts away, which noise of 0.13 to 0.18 counts rms a conversion does
not bridge.

Results
-------

``make trim`` (``signoff sim -j 1 sweeps/trim.toml trim --corner CORNER`` at each corner) at
17b34d5, model fed by the schematic with the extracted core. Each corner takes about 5.3
CPU-minutes, almost all of it in the model.

These runs predate the cubic. They aimed at the straight line's trim reading of 30.191 C, a
target count of 2082.91, and chose the code alone, so the figures below have not been rerun with
the target of 2080.84 and the digital offset. With the offset a wrong code no longer shows at
30 C itself, since the offset takes it back out there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow, cold
     - Fast, hot
   * - Noise of a cycle at the output (.noise estimate)
     - 804 uV
     - 676 uV
     - 953 uV
   * - Code step at 30 C, nominal part
     - 0.84 mV, 1.20 counts
     - 0.84 mV, 1.20 counts
     - 0.84 mV, 1.20 counts
   * - Nominal part's code
     - 7
     - 6
     - 8
   * - Right code kept with 1, 4, 16, 128 conversions a code
     - 86.3, 92.0, 93.3, 92.5 %
     - 84.8, 90.3, 92.3, 92.5 %
     - 84.5, 90.5, 94.3, 94.3 %
   * - Noiseless conversion's code kept, 1, 16, 128
     - 89.3, 93.3, 95.0 %
     - 91.0, 90.5, 92.8 %
     - 87.3, 92.5, 93.0 %
   * - Long-run mean count's code kept, 1, 16, 128
     - 88.5, 97.0, 98.8 %
     - 89.3, 94.8, 99.5 %
     - 85.8, 97.5, 98.5 %
   * - Extra error of the kept code against the right one, 99th percentile, 1, 4, 16, 128
     - 0.072, 0.034, 0.026, 0.022 C
     - 0.132, 0.036, 0.033, 0.030 C
     - 0.150, 0.045, 0.020, 0.017 C
   * - Largest extra error, 1, 4, 16, 128
     - 0.122, 0.059, 0.063, 0.039 C
     - 0.151, 0.079, 0.075, 0.046 C
     - 0.150, 0.064, 0.052, 0.027 C
   * - Mean change of the error after trim with the die 0.1 C warmer, 0.1 C cooler at trim
     - -0.097, +0.099 C
     - -0.089, +0.123 C
     - -0.099, +0.108 C
   * - The same with the die 0.5 C warmer, 0.5 C cooler
     - -0.503, +0.513 C
     - -0.497, +0.530 C
     - -0.503, +0.514 C

No number of conversions up to 128, the most modelled, keeps the right code in 99 % of parts. Averaging converges on each
code's mean count with noise, and for a part that sits within a few tenths of a count of a
count boundary that mean differs from the noiseless count by up to half a count. The noise of a
conversion (0.13 to 0.18 counts rms) is too small to smooth the quantization out, and the share of
parts that keep the right code, or the noiseless conversion's code, levels off at 92 to 95 % from
about 16 conversions on. Against the long-run mean count the share still rises, to 98.5 to 99.5 %
at 128 conversions, where the reference's own noise of 512 conversions begins to count. Note
that the parts that keep another code are those for which two codes lie almost equally far from
the target, so the cost is small: from 16 conversions on, the kept code reads at most 0.033 C
further from the target than the right one in 99 % of parts and at most 0.075 C in any part, at
every corner. That is what the procedure takes (16 conversions a code), since more conversions
move the extra error by less than 0.02 C.

In those runs the code steps were not equal. With the series trim of that time the nominal part
at typical counted 2083 at code 7 and 2081 at code 8 (1.72 counts, the step of the trim's top
bit) against about 1.1 counts elsewhere. The trim now steps the current evenly (Trim range).

With one conversion a code, 14 to 16 % of parts keep a code other than the right one, and their
kept code reads up to 0.15 C further off.

Trim range
----------

The bias draws 7 + code units of conductance, so the unit current runs from 0.47 to 1.47 times
its code-8 value in fifteen equal steps (trim_steps bench, within 4.1 % of the mean step at the
three corners and the five crossing corners). The read-out is fitted to the nominal part at
typical at code 8, so that part trims to code 8 by construction, and the range must hold every
other part at least two codes from either end.

``make trim-range`` runs the front end alone (benches/trim_range.py: operating points at 30 C in
every code and DEM state, then mu in the model with an ideal integrator) on 30 mismatch samples at
the three corners and at the two crossed resistor corners, slow_mos_fast_rc (ss, res low) and
fast_mos_slow_rc (ff, res high), and picks each part's code against the nominal part's mu at
code 8. The runs were made at 5462a28 to 73681bd, whose front end and benches are the same,
schematic bias with the extracted core, about 9 CPU-minutes a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes picked
     - Fractional codes
   * - typical
     - 7 to 9
     - 7.46 to 8.68
   * - slow_cold
     - 7 to 8
     - 6.64 to 7.81
   * - fast_hot
     - 8 to 10
     - 8.39 to 9.66
   * - slow_mos_fast_rc
     - 7 to 9
     - 7.47 to 8.65
   * - fast_mos_slow_rc
     - 7 to 9
     - 7.49 to 8.77

The crossed resistor corners need the same codes as the sign-off corners, because the kit's PNP
saturation current follows the resistor corner and nearly cancels the bias current's change. The
front end alone spreads the parts over about one code at each corner. The integrator's own
figures move each part's reading at 30 C as well, and so its code: with each part's own integrator, `make accuracy` at
83eec32 trims every part to codes 7 to 9 at typical, 7 to 8 at slow_cold and 8 to 10 at fast_hot
(doc/accuracy.rst), so every part keeps at least five codes to the bottom of the range and five to
the top. Those runs trimmed with a single conversion a code and set the digital offset from the
residue-corrected mu; their offsets stay within -0.19 to +0.21 C.

A code change in a conversion
-----------------------------

The controller never sees trim[3:0] (rtl/mastif_ctrl.sv has no such input), so a conversion that
is running when the code changes goes on with the same integrator output, pointer and count, and
integrates the old code before the change and the new one after it. The model shows it on the
nominal part, with the code moving from 7 to 8 at a given cycle of a noiseless conversion:

.. list-table::
   :header-rows: 1

   * - Change before cycle
     - 0
     - 1024
     - 2048
     - 3072
     - 4096
   * - Count, typical
     - 2081
     - 2081
     - 2082
     - 2082
     - 2083
   * - Count, slow_cold
     - 2080
     - 2080
     - 2081
     - 2081
     - 2082
   * - Count, fast_hot
     - 2082
     - 2083
     - 2083
     - 2084
     - 2084

The conversion in which the code changed must therefore be discarded. The bias also has to
settle to the new current, which the model does not hold and which was not simulated here. The
procedure changes the code just after ready and discards the whole conversion that follows, which
leaves the bias one conversion (4.1 ms) to settle.

The die's temperature during trim
---------------------------------

A part trimmed with its die at 30 C + e sets its reading to 30.00 C at that temperature, so it
then reads about e low everywhere. The bench trims 40 parts without noise at 30 C + e and reads
them from -40 to 100 C, residue-corrected. The mean change is within 0.03 C of -e for every e
from -0.5 to 0.5 C at every corner (table above), so every 0.1 C of error at trim becomes about
0.1 C of offset after trim. A single part changes by nothing or by one code, depending on where
its target falls, and that code moves its error by up to 0.42 C at some temperature of the range.

Those figures come from the 17b34d5 runs, with the straight line and the code alone. The model's
trim now sets the digital offset at 30 C + e as well, which takes up e whichever code is kept, and
test_warm_die_at_trim_reads_low_after holds the mean change within 0.02 C of -e for e = +-0.5 C on
the nominal part from the kit's PNP law. The bench has not been rerun with it.
