Clock range and stopped clock
=============================

The phase generator (cells/phases.sch) turns each cycle of the gated clock gck into p1 while gck
is high and p2 while it is low. Each phase is requested by its own clock level and granted only
once the other phase has been low for a delay of its own, so the two cannot overlap whatever the
duty cycle, and each is shorter than its half of the clock by that gap. The integrator has to
settle inside each phase: in p1 the sampling units follow the emitters (the small emitter takes
about 58 ns at slow_cold to recover from the VBE bus recharge), and in p2 the OTA moves their
charge into Cint. The model and the read-out line take the integrator's four after-kind gains and
eps from runs at 1 MHz and 50 %, so the clock may move only as far as those figures stay put.

The bench
---------

The clock bench (benches/clock.py, a command bench of sweeps/clock.toml) runs the integrator
bench's deck with the clock as a parameter: the real front end with the DEM rotations, the same
forced bit sequence and seed, kit buffers on every control line, trtol = 1 and a 2 ns step bound,
16 integrating cycles. The deck of the integrator bench itself is unchanged byte for byte at 1 MHz.
The controller's outputs move 80 ns after gck rises and bs 10 ns after gck has fallen, as at
1 MHz. Each bench first runs the same 16 cycles at 1 MHz and 50 % and compares every other clock
with that run. It also saves p1, p2, p1e and p2e and measures, over the integrating cycles, the
narrowest p1 and p2 at half the supply, the gaps from one phase falling below a tenth of the
supply to the other rising above it, and the highest level that a phase 1 and a phase 2 signal
reach together. The phases hold when both gaps are positive and that level stays below a tenth of
the supply. A cycle without exactly one p1 and one p2 pulse fails the run.

The figures hold when every gain and eps stays within the change that alone moves the reading by
0.1 C somewhere from -40 to 100 C before trim (model, nominal part from the kit's PNP law, residue-
corrected). 0.1 C is about two thirds of a count and a seventh of the margin that the inaccuracy
row has left at its worst corner (1.5 C against 0.831 C). The tolerances are

.. list-table::
   :header-rows: 1

   * - Figure
     - Change that moves the reading by 0.1 C
   * - gain_dvbe_after_dvbe
     - 0.19 %
   * - gain_dvbe_after_vbe, gain_vbe_after_dvbe
     - 0.062 %
   * - gain_vbe_after_vbe
     - 0.17 %
   * - eps
     - 0.0013 per volt

The share in the tables below is the largest change of a figure over its tolerance, so the figures
hold up to a share of 1. The bench also prints the shift of the reading that all the changes give
together (before trim), and tools/clock_table.py the same shift after a trim at the same clock,
which is the shift less its value at 30 C.

A run at 49.9 % moves the worst figure by 0.047 (slow_cold), 0.060 (fast_hot) and 0.067
(typical) of its tolerance and the reading by at most 0.012 C, so the runs resolve changes well
below the tolerance.

Duty cycle at 1 MHz
-------------------

.. list-table::
   :header-rows: 1

   * - Duty
     - Typical: share, shift before and after trim
     - Slow, cold
     - Fast, hot
   * - 30 %
     - 4.1, 0.52 C, 0.18 C
     - 67, 7.2 C, 3.0 C
     -
   * - 40 %
     - 0.79, 0.13 C, 0.03 C
     - 9.8, 1.2 C, 0.40 C
     -
   * - 45 %
     - 0.32, 0.05 C, 0.01 C
     - 3.1, 0.41 C, 0.11 C
     - 0.27, 0.02 C, 0.01 C
   * - 47 %
     - 0.16, 0.03 C, 0.00 C
     - 1.6, 0.23 C, 0.05 C
     - 0.86, 0.07 C, 0.04 C
   * - 53 %
     - 0.12, 0.02 C, 0.01 C
     - 1.1, 0.21 C, 0.02 C
     - 0.08, 0.01 C, 0.01 C
   * - 55 %
     - 0.21, 0.04 C, 0.00 C
     - 1.9, 0.37 C, 0.02 C
     - 0.21, 0.02 C, 0.00 C
   * - 60 %
     - 0.58, 0.10 C, 0.01 C
     - 5.6, 1.0 C, 0.04 C
     -
   * - 70 %
     - 3.8, 0.54 C, 0.03 C
     - 31, 5.8 C, 0.15 C
     -

p1 and p2 are the clock's halves less 31 ns at typical, 52 ns at slow_cold and 22 ns at fast_hot
(for example 448 and 447 ns at slow_cold and 50 %, 248 and 647 ns at 30 %), and both gaps stay at
those values at every duty cycle run. The highest level that the two phases reach together is
23 mV at typical, 17 mV at slow_cold and 16 to 24 mV in every run. The phases keep their non-
overlap over the whole range run, and the integrator sets the limit.

At slow_cold the integrator only just settles at 1 MHz (its dVBE gain after a VBE cycle is
1.0030 against 1.0001 at typical), so a shorter p1 raises that gain by about 0.1 % for each
percent of duty taken off, and a shorter p2 moves the VBE gains. Between the runs the share grows
about linearly, so the figures hold at slow_cold from about 48.1 to 52.7 % (interpolated between
47, 50 and 53 %), at typical over the whole of 40 to 60 % and at fast_hot over the whole of 45 to 55 %, the
widest runs made there. Note that fast_hot does not move monotonically (0.86 at 47 %, 0.27 at
45 %), which the runs do not explain.

Frequency at 50 %
-----------------

.. list-table::
   :header-rows: 1

   * - Frequency
     - Typical: share, shift before and after trim
     - Slow, cold
     - Fast, hot
   * - 0.25 MHz
     - 1.5, 0.37 C, 0.19 C
     -
     -
   * - 0.5 MHz
     - 1.4, 0.21 C, 0.08 C
     -
     -
   * - 0.8 MHz
     - 0.77, 0.09 C, 0.04 C
     - 2.7, 0.18 C, 0.14 C
     - 0.44, 0.06 C, 0.01 C
   * - 0.9 MHz
     - 0.52, 0.06 C, 0.03 C
     - 1.7, 0.10 C, 0.09 C
     - 0.21, 0.01 C, 0.02 C
   * - 1.1 MHz
     - 0.38, 0.03 C, 0.02 C
     - 2.5, 0.13 C, 0.15 C
     - 0.19, 0.02 C, 0.01 C
   * - 1.2 MHz
     - 0.86, 0.08 C, 0.04 C
     - 6.2, 0.32 C, 0.40 C
     - 0.83, 0.06 C, 0.05 C
   * - 1.5 MHz
     - 2.5, 0.15 C, 0.14 C
     -
     -
   * - 2 MHz
     - 14, 1.3 C, 0.65 C
     -
     -

The gaps do not move with the frequency either (30.8 to 30.9 ns at typical from 0.25 to 2 MHz,
51.9 to 52.0 ns at slow_cold). A faster clock shortens both phases and the same settling moves the
gains. A slower one moves them as well: at typical eps goes from -0.00045 at 1 MHz to -0.00077 at
0.5 MHz and -0.00215 at 0.25 MHz, and the dVBE gain after a VBE cycle falls by 0.09 %, so the
1 MHz figures hold the settling and leakage of that clock and no other. At slow_cold the figures
hold from about 0.94 to 1.04 MHz (interpolated between 0.9, 1 and 1.1 MHz), at typical from about
0.69 to 1.23 MHz (interpolated between 0.5 and 0.8 MHz and between 1.2 and 1.5 MHz), and at
fast_hot over the whole of 0.8 to 1.2 MHz, the widest runs made there.

Stopped clock
-------------

The controller runs on p1, so when clk stops the conversion in progress waits with its count,
pointer and integrator charge, and goes on when clk comes back. Nothing is reset. While it waits,
the charge on Cint drifts. The bench stops the 1 MHz clock for 20 us in the eighth
integrating cycle, once high (in p1, with Cint floating on its switch side) and once low (in p2,
with the OTA holding the summing nodes), and fits a line to the held output through the stop,
from 2 us after its start. The held output is the output less the difference of Cint's switch-
side plates, which is what p2 would put on the output.

The output change that moves the count by 0.1 C is 0.1 C x 4096 x (4 dVBE + VBE/4) / A, 0.214 V
at typical, 0.209 V at slow_cold and 0.217 V at fast_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift, clock stopped low
     - Clock stopped high
     - Longest stop for 0.1 C, low and high
   * - Typical
     - -27.8 uV/us
     - -1.5 uV/us
     - 7.7 ms, 138 ms
   * - Slow, cold
     - +16.2 uV/us
     - +0.5 uV/us
     - 12.9 ms, 391 ms
   * - Fast, hot
     - -22.6 uV/us
     - -1.1 uV/us
     - 9.6 ms, 197 ms

The drift is larger at typical than at fast_hot and changes sign at slow_cold, so it is not the
junction leakage of the switches alone, which grows steeply with temperature. Its source was not
traced. At each corner the held output drifts the same way in both stops, so several stops in one
conversion add up.

Runs
----

Every figure here comes from ``make clock``, which runs ``signoff sim -j 1 sweeps/clock.toml BENCH
--corner CORNER`` for each bench and corner below, schematic with the extracted core (units and
pnp_pair from their layouts). The commits differ because the runs went on while the bench was
extended. The changes in between touched neither the decks nor the figures of phases that do not
overlap (e96b132 changed only how a gap of overlapping phases is found, 17b34d5 only the names of
points with a fractional duty). The closer frequency runs at typical and fast_hot and the stops at
typical and slow_cold started from a working tree with edits to the documents, the Makefile's list
of runs and the README, none of which the bench reads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Corners, commit, CPU time
   * - clock_duty
     - 30, 40, 60, 70 % at 1 MHz
     - typical at cc9d3ce (14 min), slow_cold at e96b132 (13 min)
   * - clock_frequency
     - 0.25, 0.5, 1.5, 2 MHz at 50 %
     - typical at e96b132 (15 min)
   * - clock_duty_fine
     - 45, 47, 49.9, 53, 55 % at 1 MHz
     - typical at 5cdfd4a (20 min), slow_cold at 17b34d5 (16 min), fast_hot at 5cdfd4a (20 min)
   * - clock_frequency_fine
     - 0.8, 0.9, 1.1, 1.2 MHz at 50 %
     - typical and fast_hot at 5cdfd4a (17 min each), slow_cold at 17b34d5 (13 min)
   * - clock_stop
     - 20 us stops, high and low
     - fast_hot at cc9d3ce (7 min), typical at 5cdfd4a (7 min), slow_cold at 5cdfd4a (8 min)

The coarse duty runs at fast_hot and the coarse frequency runs at slow_cold and fast_hot were not
made. At slow_cold the closer runs already fail on both sides, and at fast_hot the range is given
only as wide as the closer runs.
