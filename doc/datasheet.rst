Mastif datasheet
================

Mastif converts die temperature to a 13-bit count once every 4097 cycles of a 1 MHz clock. It
runs from one 1.7 to 1.9 V supply and draws no more than leakage while en is low.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, one supply for the analog blocks and the controller
   * - clk
     - in
     - 1 MHz clock, CMOS levels
   * - en
     - in
     - high converts; low is standby with every register reset. Asynchronous to clk, and held low
       for at least 0.2 us to reset the macro fully (see Pin timing)
   * - trim[3:0]
     - in
     - static code that scales the unit current; 8 is nominal
   * - bs
     - out
     - bitstream bit of the current cycle, buffered apart from the integrator's own net
   * - count[12:0]
     - out
     - ones in the last conversion of 4096 cycles; 0 until the first conversion ends
   * - ready
     - out
     - high for one cycle when count takes a new result

Operation
---------

When en rises the bias starts at once. Once it passes half its current, bias_ok releases the
controller's reset through two clock cycles, the integrator is held in reset for eight cycles
while the front end settles, and conversions then run back to back. Each conversion is one reset
cycle and 4096 integrating cycles. At its end count is loaded and ready pulses for one cycle.

In each cycle the first half (p1) samples the emitter voltages while the OTA is tied in unity
gain, which stores its offset on the sampling capacitors. In the second half (p2) either sixteen
units move 16 dVBE into the integrating capacitor (bs = 0) or one unit moves -VBE (bs = 1). The
comparator decides on the integrator output at the start of the next cycle, and the controller
takes that decision as the next bs. The first integrating cycle after a reset always integrates
dVBE.

Read-out
--------

The temperature is read from the count with one cubic for every part and a digital offset d of
the part's own, which the trim sets (Trim procedure):

   T = 30 + a1 x + a2 x^2 + a3 x^3 + d,   x = count / 4096 - mu0

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - mu0
     - 0.508017057
   * - a1
     - 644.169978 C
   * - a2
     - 34.8044926 C
   * - a3
     - -29.5736118 C

The chip's own logic or firmware computes T from count, since the macro puts out only the count.
mu0 is the residue-corrected mu of the nominal part at the typical corner, at 30 C and code 8, so
that part reads exactly 30.00 C there. The coefficients give the least peak error of the same part
over -40 to 100 C, and with the square and cube of x they take out most of the curvature of VBE,
which a straight line leaves as a bow of about 0.5 C at both ends. Near 30 C one count
is 0.157 C. For example, a count of 2082 reads 30.18 C before the offset.

The constants come from the nominal part of the accuracy bench at 1e0862f (make readout: signoff
sim sweeps/accuracy.toml accuracy --corner typical --samples 0, schematic with the extracted core,
then tools/readout_line.py, committed as 83eec32). They are generated again whenever the front end
or the integrator changes. On that part, trimmed as below, the model reads within +-0.030 C from
-40 to 100 C (residue-corrected). A quadratic would leave +-0.037 C and a straight line -0.40 to
+0.01 C, from the same run.

Every other figure of this datasheet that was measured before 52b2245 was read with the earlier
straight line, T = 643.1794 mu - 296.8965 with a trim aim of 30.19 C, and has not been rerun with
the cubic. This includes the results table, the supply sensitivity and the trim costs below.

The reading moves with the supply by 0.052 C per volt at the typical corner, 0.033 at slow_cold
and 0.075 at fast_hot from the front end alone (supply bench at 5462a28, the row
supply_sensitivity below, within its 0.2 C/V stretch limit), since the beta multiplier's NMOS
pair is cascoded. Over the whole 1.7 to 1.9 V range that is at most 0.015 C. With the
integrator's own change included (`make supply-integrator`) the figures were 0.40, 0.13 and
0.33 C/V before the cascode and have not been rerun.

Pin timing
----------

Every output pin leaves the macro through a kit buffer of its own (sky130_fd_sc_hd__buf_4), which is
rated for a 0.2 pF route and a gate down to the slow corner. The bs net that switches the
integrator stays inside the macro, so the chip's route does not load it. count and ready change
after the rising edge of clk, once the phase generator's p1 has risen, and bs changes after the
falling edge of clk, once p1 has fallen. A flip-flop on the chip that samples them on the rising
edge of clk therefore sees count and ready change early in the cycle and bs near its middle.

The delays below run from clk crossing half vdd to the pin crossing half vdd, with every pin
loaded by a 0.2 pF MIM capacitor and an inv_1. Setup is the least time from a pin edge to the next
rising edge of clk, and hold the least time from a rising edge of clk to the next pin edge. They
come from the conversion bench, `signoff sim signoff/mastif.toml conversion --corner CORNER` at
5b515b7, with the schematic and the extracted core and the controller co-simulated in Icarus.
In that run the controller converts over 128 cycles, so count is loaded and ready pulses once near
its end, and no count bit falls. count reads 64, 51 and 79 at typical, slow_cold and fast_hot,
each equal to the ones of the 128 cycles.

.. list-table::
   :header-rows: 1

   * - Pin and edge
     - typical
     - slow_cold
     - fast_hot
     - Run
   * - count rising, from clk rising
     - 57.99 ns
     - 87.96 ns
     - 45.53 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - count falling, from clk rising
     - none in the run
     - none in the run
     - none in the run
     - conversion bench at 5b515b7, schematic with the extracted core
   * - ready rising, from clk rising
     - 57.99 ns
     - 87.96 ns
     - 45.53 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - ready falling, from clk rising
     - 57.95 ns
     - 87.79 ns
     - 45.48 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - bs rising, from clk falling
     - 27.02 to 27.16 ns
     - 35.67 to 36.08 ns
     - 23.07 to 23.21 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - bs falling, from clk falling
     - 26.76 to 27.14 ns
     - 35.49 to 35.86 ns
     - 23.01 to 23.28 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - count, setup and hold at clk rising
     - 942.0 ns, 58.0 ns
     - 912.0 ns, 88.0 ns
     - 954.5 ns, 45.5 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - ready, setup and hold at clk rising
     - 942.0 ns, 58.0 ns
     - 912.0 ns, 87.8 ns
     - 954.5 ns, 45.5 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - bs, setup and hold at clk rising
     - 472.8 ns, 526.8 ns
     - 463.9 ns, 535.5 ns
     - 476.7 ns, 523.0 ns
     - conversion bench at 5b515b7, schematic with the extracted core
   * - en low until the bias has discharged
     - 0.080 us
     - 0.112 us
     - 0.058 us
     - reset bench, `signoff sim signoff/mastif.toml reset --corner CORNER` at 5b515b7, schematic with the extracted core

The co-simulated controller has no delay of its own from p1 to its outputs, where a 1 ns bridge
edge and a buf_2 stand in. The routed controller's timing puts the path from p1 falling to bs at
2.3 ns at the slow corner and 0.7 ns at the fast one (`python3 tools/run_flow.py` at 9fb795f,
5 % derate), so the delays at slow_cold may be short by about 1.5 ns.

en is asynchronous to clk and needs no setup or hold time against it, so it may come from any
clock domain of the chip. Its fall resets every register of the controller at once and switches
the bias off, and its rise starts the bias. The controller leaves reset only after bias_ok has
risen and two cycles of p1 have passed through its own synchroniser, and a gck pulse that the
clock gate cuts short as en changes reaches only registers held in reset. A low pulse of 0.2 us
resets the macro fully at every corner. The registers need well under a nanosecond of reset (the
kit flip-flop asks for 0.4 ns at the slow Liberty corner), and the bias is the slower part. Its
emitter current falls under 1 % of its converting value, with bias_ok low and the start-up node
charged for the next start, in the times of the last row. After low pulses from 0.1 to 20 us the
bias restarted alike, with its current within 1 % of the settled value 1.5 to 1.8 us after en
rose (same runs).

Clock
-----

clk should be 1 MHz with a 50 % duty cycle. The phase generator makes p1 while the gated clock is
high and p2 while it is low, and grants each phase only after the other has been low for a fixed
gap (31 ns at typical, 52 ns at slow_cold, 22 ns at fast_hot), so p1 and p2 never overlap at any
clock that was run (30 to 70 % at 1 MHz, 0.25 to 2 MHz at 50 %). The limit comes from the
integrator. Its four after-kind gains and eps, which the model and the read-out line take from
runs at 1 MHz, move as soon as either phase gets shorter or longer, most at slow_cold, where the
integrator only just settles at 1 MHz. The table gives the clocks at which every gain and eps
stays within the change that alone would move the reading by 0.1 C (0.062 % for the gains of a
kind after the other kind, 0.0013 per volt for eps), from 16-cycle runs of the integrator
(``make clock``, schematic with the extracted core, described in Clock range and stopped clock).

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty cycle at 1 MHz
     - Frequency at 50 %
   * - Typical
     - 40 to 60 % (30 and 70 % fail)
     - 0.69 to 1.23 MHz
   * - Slow, cold
     - 48.1 to 52.7 %
     - 0.94 to 1.04 MHz
   * - Fast, hot
     - 45 to 55 % (not run wider)
     - 0.8 to 1.2 MHz (not run wider)

The limits at slow_cold are interpolated between runs at 47, 50 and 53 % and at 0.9, 1 and
1.1 MHz, and the frequency limits at typical between 0.5 and 0.8 MHz and between 1.2 and
1.5 MHz. Over every corner the clock must therefore stay within 48.5 to 52.5 % and 0.95 to
1.03 MHz. A part trimmed and read at the same clock carries only the part of the shift that the
trim does not take out (the shift less its value at 30 C), for example 0.05 C at 47 % against
0.23 C before trim at slow_cold, but 0.15 C at 1.1 MHz, so outside the range the model's figures
do not hold.

When clk stops, the conversion in progress waits: the controller runs on p1, so the count, the DEM
pointer and the integrator's charge are held, and the conversion goes on when clk comes back. The
charge on Cint drifts meanwhile, by -27.8 uV/us at typical and -22.6 uV/us at fast_hot with clk
stopped low (p2), +16.2 uV/us at slow_cold, and by at most 1.5 uV/us with clk stopped high (p1), in
20 us stops of the clock bench (schematic with the extracted core). An output change of 0.209 to
0.217 V moves the count by 0.1 C, so a conversion during which clk stood still for more than 7.5 ms
in all must be discarded (the shortest limit, a stop low at typical, which also covers a stop
high). Note that en low resets the controller, while a stopped clock does not.

Trim procedure
--------------

The trim is one point, at 30 C, and has two parts. trim[3:0] sets the current of the PNPs,
which moves VBE and leaves dVBE alone. The bias draws 7 + code units of conductance, so the unit
current rises in equal steps, from 0.47 to 1.47 times its value at code 8 (0.564, 1.204 and
1.764 uA at codes 0, 8 and 15 at typical; trim_steps bench, rows trim_step_spread and
trim_monotonic). Equal steps in current are unequal in reading: at 30 C the nominal part at
typical reads 34.75 C at code 0, 30.03 C at code 8 and 27.82 C at code 15, 0.94 to 0.16 C a code
from the bottom of the range to the top, quantization of one conversion included (make readout
at 1e0862f). The code kept is the one whose
reading comes nearest 30.00 C, and the digital offset d then takes out what is left, in steps of
0.01 C. The cubic leaves no bow to centre, so the aim is 30.00 C itself.

The tester works in counts. The target count, whose reading is 30.00 C, is

   mu0 x 4096 = 2080.84

and the trim keeps the code whose mean count comes nearest it. From the mean count m of the
conversions at that code the offset is

   d = 30.00 - (30 + a1 x + a2 x^2 + a3 x^3),   x = m / 4096 - mu0

rounded to 0.01 C. For example, a mean count of 2081.28 reads 30.07 C, so d = -0.07 C. The part
must be held as follows while it is trimmed.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - What an error costs
   * - Die temperature
     - 30.0 C +-0.1 C, measured at the die with the rest of the chip idle
     - every 0.1 C that the die is warm at trim makes the part read about 0.1 C low after trim
       (mean of parts 0.089 to 0.123 C with the straight line and the code alone, not rerun), and
       the other way round
   * - Supply
     - the supply that the part will run from, or 1.80 V +-0.02 V when that is not known
     - the reading moves by 0.13 to 0.40 C/V with the integrator included, 0.74 C/V at most from
       the front end alone (see above), so +-0.02 V costs at most 0.015 C
   * - Clock
     - the clock that the part will run from, within the range under Clock
     - a part trimmed at one clock and run at another carries the shift of the reading between
       the two, which the range under Clock holds to 0.1 C

The steps are:

1. Take en high with the die, supply and clock as above, and discard the first count (the first
   ready after the wake-up).
2. For each code from 0 to 15, change trim[3:0] just after a ready pulse, discard the count of the
   next ready, and add up the counts of the 16 conversions after it.
3. Keep the code whose sum of 16 counts is nearest 16 x 2080.84 = 33293.4. Of two codes equally
   near, keep the lower one. Tie trim[3:0] to the code kept.
4. Divide the sum of the code kept by 16 to get m, work out d from it as above, and store d with
   the chip's read-out.

At 1 MHz the search takes 16 x 17 conversions of 4.097 ms, 1.11 s. The offset needs no further
conversions.

The count of the conversion in which the code changed must be discarded. The controller never
sees trim[3:0], so that conversion goes on with its integrator, pointer and count and integrates
the old code up to the change and the new one after it (a noiseless conversion of the nominal
part at typical counts 2083 at code 7, 2081 at code 8 and 2082 with the code changed half way),
and the bias has to settle to its new current. Changing the code just after ready and discarding
the next count leaves the bias a whole conversion to settle. Its settling after a code change
was not simulated.

A single conversion carries noise of 0.13 to 0.18 counts rms (the .noise estimate of the
resolution row), so with one conversion a code 14 to 16 % of parts keep a code other than the
right one, the code that the part without noise and quantization would keep, and read up to
0.15 C further off. No number of conversions up to 128, the most modelled, brings that share to 99 %. Averaging converges on
each code's mean count with noise, which for a part near a count boundary differs from its
noiseless count, and the share of parts that keep the right code levels off at 92 to 95 % from
about 16 conversions on (model, 400 parts at each corner). The parts that keep another code are
those for which two codes lie almost equally far from the target, so with 16 conversions a code
the kept code reads at most 0.033 C further from the target than the right one in 99 % of parts
and 0.075 C in any part, at every corner. More conversions gain less than 0.02 C. The sums are
compared with the target's fraction, so a tie can only come from a tester that rounds the target,
and the rule above then keeps the lower code, as the model does. These figures come from the trim
bench (``make trim``, ``signoff sim -j 1 sweeps/trim.toml trim --corner CORNER`` at each corner,
at 17b34d5), the model fed with the front end of the schematic with the extracted core and an
ideal integrator, and the bench is described in Production trim in the model. They were taken
with the straight line, its target count of 2083.01 and the code alone, and have not been rerun
for the two-part trim, in which the offset takes out what a wrong code costs at 30 C.

The model takes d from the residue-corrected mu at the code kept, which stands for the mean of the
16 conversions. Note that the mean of 16 counts still carries part of the quantization, because
a noiseless part gives the same count every time and the noise of a fraction of a count only
partly averages it out. The model does not hold that error yet.

For example, the nominal part at the typical corner reads 30.81, 30.34 and 30.03 C at codes 6, 7
and 8 in one conversion each, so code 8 is kept. Its residue-corrected mu there is mu0 itself, so
the model sets d = 0.00 C and the part then reads between -0.11 and +0.11 C off from -40 to
100 C, quantization of single conversions included (model with the accuracy bench's figures of
that part, make readout at 1e0862f). A tester whose 16 counts all read 2081 would set
d = -0.03 C instead, which is the quantization noted above.

The DEM-averaged current ratio is set before trim and does not depend on the code.

Behavioural model
-----------------

For a chip's digital simulation we provide model/verilog/mastif.sv, a simulation-only
SystemVerilog module named mastif with the macro's pins. It runs the controller RTL itself, so
the wake-up sequence, the conversion length, the DEM pointer and the timing of count, ready and
bs follow the real logic. Around the controller the bias start, the phase generator and the
comparator are delays. The modulator is the first-order loop of the Python model, computed in
real numbers: each cycle the integrator adds 4 dVBE or takes away VBE/4, with the integrator's
after-kind gains and its error per volt of held output, and the comparator reads the sign at the
strobe.

VBE and dVBE are those of the nominal part at the typical corner, for each trim code, averaged
over the twelve DEM states (which differ by at most 0.012 mV) and taken from a cubic spline
through -40, -5, 30, 65 and 100 C. The integrator figures are interpolated linearly between -40,
30 and 100 C. The figures come from the accuracy bench (schematic with the extracted core) at
a78da23 and are written to model/verilog/mastif_figures.svh by ``make behavioural-table``. The
delays were measured at typical in the wakeup bench's deck at a78da23, run by hand to 16 us
with clk, p1, bs, the strobe and the comparator output saved, from clk or en crossing half the
supply. That run ends before the first conversion does, so count and ready take the delay of
int_rst, which leaves a flip-flop on the same p1 edge through one more buffer. Those delays
predate the output pins' own buffers and loads: at the pins the conversion bench measures
58.0 ns for count and ready and 26.8 to 27.2 ns for bs at typical (Pin timing), so the model's
defaults are 3.6 ns early. Set P1_RISE_NS and P1_FALL_NS to the Pin timing figures of the
corner that the chip's simulation stands for.

The model leaves out noise, mismatch, the supply and the process corners. Every instance is the
nominal typical part, so a count depends only on the temperature and the trim code. vdd and vss
are inout ports that the model never reads, to be tied to the chip's supply nets.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - TEMPERATURE_C
     - 27.0
     - die temperature at time zero (C)
   * - BIAS_START_NS
     - 168.0
     - en rising to bias_ok, which releases the controller's reset
   * - P1_RISE_NS
     - 54.4
     - clk rising to count and ready
   * - P1_FALL_NS
     - 23.3
     - clk falling to bs
   * - STROBE_NS
     - 7.3
     - clk rising to the comparator's decision

The temperature is a real variable of the instance, so the pin list stays that of the macro. A
testbench sets it with the task set_temperature, and the next integrating cycle uses the new
value. A change in the middle of a conversion gives a count between the two, as the part would.
Outside -40 to 100 C the model warns once and uses the figures at the nearer end. The trim pins
act as on the part, and an unknown trim bit makes bs and the next count unknown. For example:

.. code-block:: systemverilog

   mastif #(.TEMPERATURE_C(85.0)) sensor (
       .vdd(vdd), .vss(vss), .clk(clk), .en(en), .trim(4'd7),
       .bs(bs), .count(count), .ready(ready));

   initial begin
     @(posedge sensor.ready);
     sensor.set_temperature(-10.0);
   end

The model compiles in Icarus with the kit's functional cell models, as the controller does:
``iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I model/verilog`` with model/verilog/mastif.sv,
rtl/mastif_ctrl.sv, and primitives.v and sky130_fd_sc_hd.v from the kit's sky130_fd_sc_hd
library. ``make behavioural`` runs one conversion from standby at each of -40, 30 and 100 C and
codes 0, 8 and 15 and compares the first count with the Python model fed with the same figures,
within one count. At 64bc83b all nine counts were equal (1633, 2082 and 2525 at code 8, which
read -40.44, 30.05 and 99.60 C on the straight line then in use). The first ready came 4106.6 us
after en rose in the middle of a clock cycle, and count, ready and bs moved at the delays of the
table.

Results
-------

Every row of the specification is listed below with its figure at each corner and its least
margin. "Schematic with the extracted core" means units and pnp_pair from their Magic layouts
with extracted capacitances and every other block from its schematic, which is how every
whole-circuit bench simulates the macro. Model rows run the cycle-by-cycle model on figures that
the same netlists give. The table is written by tools/datasheet_table.py from the values of the
runs named in its last column, and the same run of the tool writes it into the README.

.. include:: datasheet_table.rst

Supply current
--------------

The specification holds the converting current at the typical corner and the standby current at
fast_hot. We run both benches at all three corners as well, to show how the current moves with
the corner. The converting figure is the average over four clock cycles after wake-up with the
kit-cell controller, and the standby figure is the average from 9 to 14 us of a transient with en
low and the clock running. Both come from the schematic with the extracted core. ``make current``
runs the six benches and writes the table, and a power run takes about 17 CPU-minutes.

.. include:: current_table.rst

Curves
------

The reading of the nominal part of each corner at trim code 8 follows the line to within its
curvature, which the trim at 30 C centres.

.. image:: mu_corners.png
   :alt: mu against temperature at the three corners, and the reading's error before trim

After trim, each mismatch sample's error stays inside +-0.9 C at every corner (make accuracy,
doc/accuracy.rst).

.. image:: accuracy_error.png
   :alt: error after trim at 30 C against temperature, 30 mismatch samples

The bias starts as en rises, bias_ok releases the controller's reset through two clock cycles,
eight reset cycles follow, and the first decision that counts comes 12.0 us after en. The wakeup
bench runs the controller's RTL co-simulated in Icarus (12.003 us at typical), and the power
bench, which runs the kit-cell controller, reads 12.001 us from the same deck's measure (both
`signoff sim` on the tree committed as 7a8542c, schematic with the extracted core).

.. image:: wakeup_typical.png
   :alt: wake-up at typical, vpb settling and the controller's reset and clock

The core is drawn common-centroid, the six unit sources and their cascodes in a row between
dummies and the PNPs ABBA with end dummies.

.. image:: core_layout.png
   :alt: Layout of units (six unit sources and cascodes between dummies) and pnp_pair (ABBA)
