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
       dem_every_cycle must fail it. The model's test of this finding
       (model/tests/test_review_findings.py) runs 30 samples of 1 % unit mismatch near mu = 1/2,
       1/3 and 2/3: 0.011 to 0.027 C with the rule, 0.94 C near 1/2 with a pointer that steps
       every cycle.
   * - 2
     - PNP mismatch is not PTAT
     - high
     - The kit scales xti with the same Is draw, so the Qa/Qb error in dVBE goes as
       1 + 5 ln(T/303 K) and leaves +0.63 C at -40 C after an ideal trim.
     - The PNPs swap roles after each round of six pointer steps, and scnet swaps the emitters it
       samples in step.
     - Ratio bench over the twelve states (10 samples a corner, extracted core). The model's
       test of this finding: 0.5 % Is mismatch moves the error after trim by under 0.01 C with
       the swap and by -0.43 C at -40 C and +0.35 C at 100 C without it.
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
     - The model's test of this finding: the peak quantization error of one conversion is
       0.52 LSB (0.08 C). The resolution bench prints quantization_rms_c (0.045 C) at every
       corner. The accuracy run (make accuracy, 30 samples a corner) runs outside CI and its row
       is pending, so the 3 sigma over 30 samples is not judged in CI.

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
       The accuracy run reads this sample's sixteen capacitor pairs and runs the model with the
       VBE unit's weight in every VBE cycle (make accuracy, outside CI).
   * - 9
     - Integrator errors taken at one temperature
     - medium
     - Leakage or charge injection that adds 3 mV to the VBE sample at 100 C and nothing at 30 C
       reads 0.9 C wrong at 100 C on a part trimmed at 30 C, but a model that applies the 100 C
       figure at every temperature trims most of it away.
     - The accuracy run must measure the integrator's steps and offset for both capacitor
       groups, driven by the real front end, at -40, 30 and 100 C in each corner, and interpolate
       them.
     - The accuracy run fits the integrator's four gains and eps at -40, 30 and 100 C from
       16-cycle transients of the real front end and integrator, and the model interpolates them
       linearly (make accuracy, outside CI). The model's test
       test_integrator_error_when_hot_is_not_trimmed_away holds the 0.9 C case.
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

Review of the first cut
-----------------------

The whole-circuit runs of the first cut were read cycle by cycle (each decision against the
integrator output at the strobe, each step by kind and by the cycle before) and with short decks
of single blocks. Rows 13 to 17 are the findings of that review; rows 18 to 20 review the changes
that mended them.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - The benches did not resolve the comparator's regeneration or the controller's clock edges
     - high
     - With 2 ns steps and trtol = 7, 37 of 127 decisions at typical went against the sign of the
       integrator output (one at +0.20 V) and at fast_hot the output climbed to +1.06 V. The
       comparator alone decided +-20 and +-50 mV wrongly. The kit-cell controller's wake counter
       lost and gained counts.
     - trtol = 1 in every deck with logic or the comparator; 5 ns bound in the conversion deck,
       0.2 ns and breakpoints every 20 ps through the strobe in the comparator deck, breakpoints
       every 0.5 ns through the p1 edges in the power and wakeup decks. A short deck of the
       controller showed the lost counts numerical.
     - Conversion bench prints wrong_decisions and decisions_against_sign (0 at every corner);
       comparator bench, +-1 to +-50 mV after a decision of each sign, at every corner; the
       step-refinement runs of doc/failures.rst ("Time steps too long ...").
   * - 14
     - The sampling buses did not settle at slow_cold
     - high
     - A dVBE step after a dVBE cycle had gain 0.957, after a VBE cycle 1.000 (slow_cold).
     - Low-Vt swap mux and wider slice PMOS; the after-kind gains at slow_cold are now 0.99873 to
       1.0028. The remaining 0.41 % (small emitter settling after a VBE bus recharge) is an open
       note in doc/failures.rst.
     - Integrator bench (after-kind gains, every corner); function row at slow_cold.
   * - 15
     - Signal-dependent injection of the p2e switch
     - high
     - eps = +0.0086 per volt of held output at typical.
     - Cint switched at the summing node (row 18); eps is -0.00041, -0.00029 and -0.00061 per
       volt at typical, slow_cold and fast_hot. Under mismatch it spreads to -0.0041 to +0.0039
       (open, doc/failures.rst).
     - Integrator bench prints eps_per_v at every corner; integrator_mismatch row in
       sweeps/crossings.toml (make mismatch).
   * - 16
     - The integrator bench's gains were not the loop's
     - medium
     - Gains normalised to the bench's own transient dVBE, taken at large held outputs with DEM
       fixed, so the model could not match the loop.
     - The bench drives the real front end, rotates DEM and the VBE unit, normalises to the
       operating point of the same DEM states, and fits four after-kind gains and eps at small
       held outputs; the conversion bench feeds them to the model.
     - Function row at every corner (mu_error 3.8e-5, 8.9e-5, 1.0e-5); conversion_mismatch row
       (make mismatch).
   * - 17
     - The power row was unmeasured and wake-up measured without the real controller
     - medium
     - The kit-cell controller never left its wake sequence in the power bench at typical.
     - Numerical (row 13); the power and wakeup benches run the kit-cell controller with
       breakpoints through the p1 edges.
     - Power row at typical, wakeup row at every corner (signoff run signoff/mastif.toml).
   * - 18
     - Cint switched at the summing node
     - medium
     - Moving the p2e switches to the summing-node side puts their charge on a node that does not
       move with the output, but adds the switch resistance in series with Cint in the loop,
       and leaves the plates cint_p/n floating while p2e is open.
     - Reset switches short Cint through the same plates; the wire loads on cint_p/n are in the
       schematic. The one-unit loop keeps 89.5 to 103.2 deg of phase margin and the CMFB 89.7 to
       95.3 deg (stability bench, schematic, three corners).
     - Stability bench (ota_stability, cmfb_stability at every corner); integrator bench eps.
   * - 19
     - Buses held on their p1 sources through the other kind of cycle
     - medium
     - A bus left floating through a cycle of the other kind picks up off-switch leakage at
       fast_hot (VBE gain 1.0074) and must be recharged at the start of the next cycle of its kind.
     - hold_d = p1 | vbe and hold_v = p1 | dvbe keep dvp, dvn, vp and vn on their sources. The
       recharge of the VBE bus is what the small emitter still settles from at slow_cold
       (row 14).
     - Integrator bench (after-kind gains at fast_hot 0.99883 to 0.99957); switch_leakage row of
       signoff/core.toml (3.0e-5 % at fast_hot, extracted).
   * - 20
     - Co-simulation bridge with one threshold
     - low
     - A band between the bridge's low and high thresholds read as x and gave Icarus two rising
       edges on a slow p1 edge, so the DEM pointer skipped (8 dem_violations in 128 cycles).
     - in_low = in_high = vdd/2. The kit-cell controller, which the power and wakeup benches
       run, has real inputs and no such band.
     - Test of tools/cosim_wrapper.py; conversion bench prints dem_violations (0 at every corner).
   * - 21
     - Bias current that follows the supply
     - medium (stretch row)
     - From 1.7 to 1.9 V the small emitter's VBE rises by 0.52 to 0.56 mV at the three corners,
       about 10 % more unit current per volt, and the reading falls by 0.47 to 0.74 C/V against
       the 0.2 C/V stretch limit (supply bench, front end alone; 0.13 to 0.40 C/V with the
       integrator's change, make supply-integrator). The beta multiplier's NMOS pair
       has no cascode and the drain of MN2 sits at vpb, which follows the supply.
     - A low-Vt cascode XMNC2 on MN2, its gate from the diode XMDB fed by a copy of MP2
       (5462a28, reviewed first, rows 30 to 35). The supply bench reads 0.052, 0.033 and
       0.075 C/V at typical, slow_cold and fast_hot (front end alone; a first cascode had failed
       for want of headroom, doc/failures.rst, "Reading that moves with the supply").
     - Supply bench (supply_sensitivity, stretch, every corner); `make supply-integrator` adds
       the integrator's share outside CI.
   * - 22
     - CMFB sensing pairs that turn mismatch into output conductance
     - medium
     - Under mismatch eps spanned -0.0044 to +0.0041 per volt and the after-kind gains 0.993 to
       1.007 (make mismatch, accuracy run), and the samples with the largest |eps| had the
       largest errors after trim. With only the CMFB's mismatch turned off, eps was -0.0005 and
       -0.0004 in the samples at +0.0038 and -0.0044 (doc/failures.rst, third attempt).
     - The CMFB's two sensing currents now sum on one node, whose mirror sets the gate of half of
       each output sink, so a sensing pair's mismatch moves only the common mode (74e6d62). Eight
       samples at typical give eps from -0.0009 to -0.0004 per volt; over the 90 accuracy samples
       eps at 30 C spans -0.0007 to +0.0002 and mean + 3 sigma of the error after trim fell from
       1.11 to 1.31 C to 0.72 to 0.83 C. CMFB phase margin 85.8 to 90.7 deg at the three corners,
       85.5 deg or more at the crossing corners.
     - make mismatch (integrator eps at ten samples, doc/crossings.rst), make accuracy
       (doc/accuracy.rst), the stability bench (cmfb_stability at every corner, in CI).

Review of the signed-off candidate
----------------------------------

The macro with every row met but the inaccuracy row in CI was read again as a whole: a
fresh-clone CI run, the 128-cycle runs read cycle by cycle, the accuracy bench on ten more
samples, and short decks of the bias, units, PNP pair and phase generator at five corners. A
circuit hunt found no serious fault. A second reading, as a chip team that must integrate the
macro, gave most of the rows below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - The inaccuracy row is met only outside CI
     - high
     - A run of the accuracy bench took 2.7 to 4.7 CPU-minutes, so its 90 runs would have doubled
       CI, while the wakeup bench spent about 15 CPU-minutes a corner on the kit-cell controller
       to time an analog settling and eight clock cycles.
     - The wakeup bench runs the co-simulated controller (12.003 us at typical in 140 s of CPU;
       the power bench's own wake-up with the kit-cell controller reads 12.001 us). The accuracy
       run shares one ngspice process for its three integrator temperatures, uses KLU and a
       shorter start, which cut its CPU time by a quarter and moved no sample's error by more
       than 0.042 C. It still takes 150 to 230 s of CPU, so the 90 runs do not fit the 200
       CPU-minutes of CI. Not mended: the row stays judged by make accuracy and pending (second
       attempt in doc/failures.rst). The same work found that the bench's fit took in the cycle
       after the reset cycle, which biased gain_dvbe_after_dvbe by up to 0.21 % and gave about
       0.1 C of scatter from the bit sequence alone; the fit now leaves it out.
     - make accuracy (doc/accuracy.rst); tests/benches/test_temperature_switch.py and the
       accuracy bench's deck and fit tests.
   * - 24
     - The trim steps are uneven
     - medium
     - The unit current over the sixteen codes steps by 2.2 to 4.65 % at typical and 2.05 to
       4.94 % at fast_hot, largest at codes 7 to 8 and 11 to 12, against 3.5 % planned: 0.13 to
       0.27 C of reading a code, so a part can keep up to +-0.15 C after trim.
     - The trim is a conductance of 7 + code units, binary-weighted branches in parallel, each
       with its own switch sized to the branch (5462a28). Steps within 4.1 % of their mean at
       the three corners and five crossings.
     - trim_step_spread and trim_monotonic rows (trim_steps bench, in CI at every corner).
   * - 25
     - The trim range is thin at the crossed resistor corners
     - medium
     - Over 30 samples parts use codes 3 to 10 at slow_cold and 4 to 13 at fast_hot, and ss with
       res low or ff with res high moves the current by more than a code without a trim search.
     - The range is 0.47 to 1.47 times the code-8 current, and the nominal part at typical trims
       to code 8 by construction of the read-out. make trim-range (front end alone) puts every
       sample at codes 7 to 10 at the three corners and both crossed resistor corners.
     - make trim-range and make accuracy (trim codes by corner, doc/trim.rst).
   * - 26
     - Aiming the trim 0.19 C high costs accuracy
     - medium
     - The aim moves the nominal part from code 8 to code 7, where the trim's own PTAT term tilts
       the reading by -0.11 C at -40 C and +0.15 C at 100 C a code.
     - The trim aims at 30.00 C. The analog code is followed by a digital offset in steps of
       0.01 C, and the curvature is taken by the read-out (52b2245).
     - Accuracy bench; model tests of the two-part trim.
   * - 27
     - No curvature correction
     - medium (stretch row)
     - The nominal part keeps +-0.19 C of VBE curvature after the straight read-out, so the
       0.5 C stretch row is out of reach as built.
     - A fixed cubic in mu from the nominal part at typical (make readout), which leaves
       +-0.030 C on that part, and the digital offset after the analog code (52b2245, constants
       regenerated at 83eec32). make accuracy at 83eec32 gives 0.325, 0.642 and 0.350 C at
       typical, slow_cold and fast_hot: the stretch row is met at typical and fast_hot and missed
       at slow_cold through one sample's eps (doc/failures.rst, "Inaccuracy stretch row at
       slow_cold").
     - inaccuracy_stretch row (make accuracy, pending).
   * - 28
     - The bs pin is the net that drives the integrator's switches
     - medium
     - Any load or coupling on the chip's bs route reached the selection of the sampling units,
       and the count outputs were flip-flop outputs without port buffers.
     - Every output pin (bs, count[12:0], ready) leaves through a sky130_fd_sc_hd__buf_4 of its
       own, and the controller's nets (bs_ctrl and the rest) drive the analog blocks. The
       whole-circuit testbench loads every pin with a 0.2 pF MIM capacitor and an inv_1. The
       typical conversion read mu_error 4.44e-5 against 4.51e-5 before (conversion bench at
       5b515b7), every decision on the side of the output.
     - Conversion bench with the loaded pins (function rows, in CI), which also prints each pin's
       delay, setup and hold against clk.
   * - 29
     - The datasheet lacked what an integrator needs
     - medium
     - No output timing against the clock, en called asynchronous while the constraints timed it
       against clk, no clock range, no word on a stopped clock, current only at typical, a trim
       procedure of one conversion a code, and README and datasheet tables that disagreed.
     - doc/datasheet.rst now has the pin timing at three corners (conversion bench), the en rule
       (asynchronous, false path in the constraints, 0.2 us low resets fully, reset bench), the
       clock range (48.5 to 52.5 % duty, 0.95 to 1.03 MHz, make clock), a stopped clock (discard
       a conversion after 7.5 ms of stops), current by mode and corner (make current), a trim
       procedure of 16 conversions a code with the tester's tolerances (make trim), and a
       behavioural SystemVerilog model. Averaging cannot pick the noiseless code in 99 % of
       parts: the share levels off at 92 to 95 %, since each code's mean count carries noise of
       its own, so the procedure is sized by what a wrong code costs (at most 0.033 C in 99 % of
       parts). Both results tables are written by tools/datasheet_table.py from the same runs.
     - Reset bench (in CI); tests of the pin, clock, trim and table tools; make behavioural
       (Icarus against the Python model, in make test).

Review of the bias and trim change
----------------------------------

The cascode on the beta multiplier's NMOS pair and the trim of binary-weighted conductances were
reviewed on a netlist of the change before the schematic moved. The reviewer had no part in the
change and worked each case in simulation: the start-up bench at the three corners and the four
crossings, short operating-point decks with each corner's header and the extracted core, the
trim-steps bench, the supply bench and the accuracy bench's nominal part at five corners. The
netlist reviewed had a base of 18.5 trim units and the start-up detector MS2 at 20/1 um. Rows 30
to 35 are its findings. The fixes went into the netlist and were run again before the schematic
changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 30
     - The start-up kick stays partly on at the lowest codes when cold at 1.9 V
     - high
     - The detector's pull-up (MS1 and MS0, 0.57 uA at ss, -40 C, 1.9 V) outran MS2 at the
       lowest codes, so MS3 and MS4 fed vpb and vpc while bias_ok stayed high. Against the same
       deck with the kick off, the unit current was +7.8 % at code 0 at ss with res high,
       +6.8 % at tt, and +34 % at code 0 and +6.5 % at code 5 at ff with res high. The present
       design showed +0.6 % and +18 % in the same cases. No corner paired ff with -40 C.
     - MS2 at 80/1 um (four times MN1), so the detector releases above a quarter of the
       pull-up. A new crossing corner fast_cold_1v9 (ff, -40 C, 1.9 V, res high).
     - startup_released row: the detector node stays at most 0.1 V over the sixteen codes, in
       CI at the three corners (8 to 10 mV) and run at the five crossings (5 to 20 mV, the
       highest at fast_cold_1v9); startup bench at every corner.
   * - 31
     - The trim range would be used end to end
     - medium
     - Mapping the old 30-sample code spreads onto the reviewed netlist put mean - 3 sigma at
       code 0.9 at slow_cold and mean + 3 sigma at code 15.1 at fast_hot. The range had been
       widened downwards only. The crossed resistor corners need about the codes of the sign-off
       corners, because the kit's PNP saturation current follows the resistor corner.
     - The base drops to 7 trim units of 15 at code 8, so the range runs from 0.47 to 1.47 times
       the code-8 current. With the cubic read-out the nominal part trims to code 8 by
       construction.
     - make trim-range (30 samples at five corners, front end alone), with the integrator's own
       spread from the stored parts of make accuracy (doc/trim.rst).
   * - 32
     - Steps are even in current but not in reading
     - medium
     - Relative steps run from 5.4 % at code 0 to 3.0 % at code 15, 0.31 to 0.18 C of reading a
       code at 30 C; the trim_steps bench judges absolute steps and passes.
     - Kept as designed, with the reason: the digital offset after the analog code takes out the
       half step at 30 C, so what a coarse step leaves is its PTAT tilt, about a quarter of the
       half step at -40 and 100 C (0.02 to 0.08 C).
     - Accuracy bench (inaccuracy rows); trim_steps prints the first and last step in percent.
   * - 33
     - The new cascode leaves saturation at code 15
     - low
     - XMNC2 kept 39 mV against a 40 mV saturation voltage at slow_mos_fast_rc and 87 mV at
       slow_cold, so the unit current moved 1.10 %/V at code 15 against 0.75 %/V at code 0.
     - The diode XMDB at 4/4 um, which lowers vcn.
     - Supply bench at every corner; trim_steps at code 15.
   * - 34
     - eps grows at slow_mos_fast_rc, 100 C
     - medium until explained
     - The integrator's output-dependent error came to -0.00249 per volt with the change against
       -0.00167 before; every other corner and temperature stayed within +-0.00066.
     - Not mended. With the smaller summing-node switches (row 36) the accuracy bench's nominal
       part at slow_mos_fast_rc has eps of -0.00217 per volt at 100 C (-0.00038 at 30 C) and
       reads within 0.209 C after trim; the integrator bench at that corner (-40 C) gives
       -0.00033. The cause was not found.
     - signoff/pending (eps-slow-mos-fast-rc-hot); make crossings (integrator at the crossing
       corners, at the corner's own temperature).
   * - 35
     - Poly area grows about four times
     - low
     - At 0.35 um width the trim's resistor body is about 1100 um2 against 260 um2, half of it in
       the least significant branch.
     - The unit branch is halved with the wider range (918.6 um), about 600 um2 in all. Shared
       unit segments can come with the bias layout.
     - Area recorded with the bias layout.

Review of the summing-node switches
-----------------------------------

The error budget of the inaccuracy row (doc/accuracy.rst) put the integrator's part-to-part
spread first at every corner. Its cause was looked for on the stored mismatch samples, and the fix
was run on copies of their decks before the schematic changed. Row 36 is that finding.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 36
     - Threshold mismatch of the summing-node switches leaves a step of its own on Cint
     - medium (stretch row)
     - Over the 30 stored typical parts the dVBE and VBE gains are anticorrelated (-0.83); as a
       common gain and an offset step a cycle, the offset has sigma 176 uV (122 at slow_cold,
       206 at fast_hot). The p1e and p2e transmission gates (XM47 to XM54) leave unequal channel
       charge on sump and sumn when they open, every cycle whatever the bit. Sample 19's 30 C
       run with the mismatch of XM47 to XM54 taken out gave gains within 0.1 % of 1, against
       +0.26 to -0.41 %; the OTA's and the capacitors' mismatch moved them by under 0.03 %. With
       the offset at the corner mean, mean + 3 sigma at typical fell from 0.500 to 0.252 C in
       the model.
     - All eight switches at the smallest gate, 0.42/0.15 um NMOS and 0.42/0.35 um PMOS (were
       2 to 4 um wide). On the same 15 typical samples the offset's sigma fell from 185 to 93 uV.
       On-resistance at mid-rail rises to 57 kOhm at slow_cold (about 23 ns with Cint). The
       PMOS stays, since an NMOS alone does not conduct at the summing nodes' 0.91 V at
       slow_cold. Chopping the integrator would remove the offset, and was not designed.
     - Stability bench (92.9, 95.3 and 88.5 deg at the three corners, in CI); function rows
       (conversion bench, in CI); make accuracy.
