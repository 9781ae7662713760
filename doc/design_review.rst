Design review
=============

The plan was reviewed before design work by reading and arithmetic, and the fixes went into the
architecture before any block was drawn. Cases found later, while the first cut was built, are
reviewed the same way and added below. Each row names the test or run that covers it, or says
that nothing covers it yet. The pending list (signoff/pending) carries every row that is not met.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - DEM pointer locked to the bitstream
     - high
     - A pointer that steps every cycle visits units 0, 2, 4 or 1, 3, 5 in the dVBE cycles when
       mu is near 1/2 (bitstream 0101), so 1 % unit mismatch leaves 1 to 1.4 C at mean + 3 sigma.
     - The pointer steps only after a cycle that integrated dVBE.
     - Controller testbench (logic row) checks the rule every cycle; the planted fault
       dem_every_cycle must fail it. The accuracy model with unit mismatch near mu = 1/2, 1/3 and
       2/3 is not built yet.
   * - 2
     - PNP mismatch is not PTAT
     - high
     - The kit scales xti with the same Is draw, so the Qa/Qb error in dVBE goes as
       1 + 5 ln(T/303 K) and leaves +0.63 C at -40 C after an ideal trim.
     - The PNPs swap roles after each round of six pointer steps, and scnet swaps the emitters it
       samples in step.
     - Ratio bench over the twelve states (schematic, 10 samples). The accuracy model with PNP
       mismatch is not built yet.
   * - 3
     - Supply ramp with en high leaves the controller unreset
     - high
     - With reset from en alone, counters and a one-hot ring wake at random, for example two units
       on one PNP, and every reading is near -105 C until en toggles.
     - Reset is asserted while en or bias_ok is low and released through two stages on the
       controller's clock; the pointer is a counter decoded to one-hot, illegal codes select
       unit 0 and return to 0.
     - Startup bench (1 ms supply ramp with bias_en high, bias_ok shown); controller testbench
       resets from a random and an all-ones start and fails on any unknown output.
   * - 4
     - Clock gate and synchroniser exclude each other; standby left out the clock
     - high
     - With the controller on the gated clock and reset released on it, no edge reaches the
       synchroniser; on the raw clock the flip-flops alone take 1.5 to 1.8 uA.
     - One latch-based clock gate at the clock input; everything runs on clocks derived from it.
     - Standby bench (fast_hot, clock running, synthesised controller as kit cells); wakeup bench.
   * - 5
     - OTA phase margin set at the easiest loop
     - medium
     - With 60 deg at sixteen units, one unit or the CDS phase has 23 to 34 deg.
     - Designed for 60 deg in the worst configuration.
     - Stability bench prints the worst of one unit, sixteen units and the CDS phase, and the CMFB
       loop.
   * - 6
     - Off-switch leakage target seven times too loose
     - medium
     - Every off switch leaks from the large emitter to the small one, so the ratio moves by
       7.2 times the leak in every state alike.
     - Off-switch leakage at most 0.005 % of the unit current (70 pA) at fast_hot.
     - Ratio bench at fast_hot on the schematic; the extracted core is not drawn yet.
   * - 7
     - Quantization missing from the error budget; 20 samples give a loose 3 sigma
     - medium
     - One conversion carries +-0.08 C of quantization; a sigma from 20 samples is uncertain by
       about 16 %.
     - Quantization is a budget line; the inaccuracy rows take 30 samples.
     - Not covered yet: the accuracy and resolution model runs are pending.

Cases found while building the first cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 8
     - A single VBE capacitor breaks the budget
     - high
     - One 5 x 5 um unit samples VBE against sixteen. At 2.8 %um MIM matching the 16:1 ratio has
       sigma 0.41 %, so 3 sigma moves mu by 0.0031 (1.9 C) at 30 C, and a ratio error is not
       PTAT, so about 1 C stays at 100 C after trim.
     - Seventeen units a side. The ones counter's low four bits choose which of sixteen samples
       VBE, the other sixteen sample dVBE, so the ratio error averages over 16 VBE cycles.
     - Controller testbench checks that the VBE unit steps after each VBE cycle and only then.
       The accuracy model with capacitor mismatch is not built yet.
   * - 9
     - Integrator errors taken at one temperature
     - medium
     - Leakage or charge injection that adds 3 mV to the VBE sample at 100 C and nothing at 30 C
       reads 0.9 C wrong at 100 C on a part trimmed at 30 C, but a model that applies the 100 C
       figure at every temperature trims most of it away.
     - The accuracy run must measure the integrator's steps and offset for both capacitor
       groups, driven by the real front end, at -40, 30 and 100 C in each corner, and interpolate
       them.
     - Not built yet (accuracy rows pending).
   * - 10
     - Controller outputs moving in the tail of p2
     - high
     - On the gated clock, sel, swap and vsel change at gck rising, while p2 is still closed for
       the comparator, and the swapped emitters are integrated.
     - The controller is clocked by p1, so state moves after p2 and p2e have opened and bs is taken
       on the falling edge of p1, before p2 starts.
     - Conversion bench (whole circuit, co-simulated controller); controller testbench runs on p1
       with the phase offsets of the phase generator.
   * - 11
     - Comparator kickback into the integrator
     - medium
     - With p2e closed through the strobe edge, the kick moved the summing nodes by 5 mV and left
       about 1 mV on Cint every cycle.
     - p2e opens at gck rising and the strobe follows, with the OTA output holding.
     - Integrator bench steps; conversion bench.
   * - 12
     - Worst loop moved to the integrating phase when cold
     - high
     - With the sampling units always on the summing node the feedback factor is the same in
       every integrating configuration, but the p2e gate reached 148 kOhm at slow_cold and the
       one-unit loop had 25 deg.
     - Low-resistance p2e and p1e gates at every corner.
     - Stability bench at slow_cold.
