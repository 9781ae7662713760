Design failures
===============

Each note gives what failed, why, and what was changed. Figures name the bench and corner that
showed them.

Front end
---------

Steering switches that never turn on
   A pfet_01v8 switch of W/L = 0.5 needs a source-gate voltage of 1.27 V at 1 uA (1.35 V at
   slow_cold), so with its gate at 0 V and its source near the 0.85 V emitter it did not conduct at
   slow_cold. The switches are now pfet_01v8_lvt with the bulk on the unit's cascode drain. They
   still turn off fully because the off gate sits at vdd.

False operating point of the bias at slow_cold
   The first start-up kick device ran from vpb to vn. At slow_cold vpb is below vn, so the device
   conducted backwards and held a stable point at 0.29 uA. The kick devices now pull vpb and vpc to
   ground.

Model bin that stops the simulation
   pfet_01v8 between W = 0.42 and 0.55 um at L = 8 to 20 um has a negative pclm at ss and ff, which
   is fatal in ngspice. Long devices are at least 0.6 um wide.

Logic leakage in the bias
   Minimum-length logic PMOS (W = 1, L = 0.15) leak 83 nA each at fast_hot, over 1 uA in all. The
   bias logic is drawn at L = 0.5, which leaks 3.8 pA a device.

False settling error in the start-up bench
   Trapezoidal integration rang on the PNP currents after the bias_en edge and read as a -4.4 %
   error until about 1 ms, although every node was settled. The startup deck uses Gear
   integration.

Early bias_ok
   bias_ok rose 7 ns after bias_en because the detector node x started low. x is now held high
   while the bias is disabled, with the kick current gated off.

Bias current too low when cold
   With the beta multiplier's NMOS pair at W/L = 5 it ran in moderate inversion, and the current at
   slow_cold fell to 0.47 of typical. W/L = 20 keeps the pair in weak inversion and the current
   PTAT (0.74 uA at slow_cold, 1.43 uA at fast_hot).

Reading that moves with the supply (mended in the third attempt)
   The supply bench reads -0.56 C/V at typical, -0.47 C/V at slow_cold and -0.74 C/V at fast_hot
   from the front end alone, against the 0.2 C/V stretch limit (`signoff sim` of the supply bench
   at each corner, extracted core, schematic elsewhere). From 1.7 to 1.9 V the small emitter's
   VBE rises by 0.52 to 0.56 mV while dVBE moves by under 6 uV, so the unit current rises by about
   10 % per volt and the ratio holds. With the integrator fitted at each supply as well (`make
   supply-integrator` on the working tree just before it was committed as a33b5a8, 32-cycle runs
   at trtol = 1) the figures are -0.40, -0.13 and -0.33 C/V:
   the integrator's gains and eps move with the supply too (eps -0.0015 per volt at 1.7 V against
   -0.0006 at 1.9 V at fast_hot) and take back part of the front end's share. The likely cause is the beta
   multiplier: its PMOS mirror is cascoded, but its NMOS pair is not, and the drain of MN2 sits at
   vpb, which follows the supply, while MN1 is a diode. An NMOS cascode on the pair (or a drain
   of MN2 held at the diode's level) is the fix to try; it moves the bias of every block, so it
   waits for a change of the core with its full set of runs.

   First attempt, on the netlist only (a copy of build/xschem/bias.spice at 35b429f edited in a
   scratch tree, nothing committed): an NMOS cascode between vpb and the drain of MN2 (20/1 um),
   its gate at 1.36 V from a PMOS source mirrored from vpb into two stacked NMOS diodes (1/4 and
   20/1 um). The supply bench at typical read 0.579 C/V against 0.559, and the start-up bench
   still passed. An operating point at 1.7 and 1.9 V (typical, trim code 8, a deck of the front
   end with the same header and netlist) shows why: vpb sits at only 0.433 and 0.631 V, because
   the PMOS mirror (pfet_01v8, 4/8 um) needs 1.27 V of source-gate voltage at its 1 uA, so the
   cascode has no headroom and the drain of MN2 still follows vpb (0.432 and 0.625 V). The
   branch currents of MN1 and MN2 stay equal to 2e-5, and both rise together from 0.9909 to
   1.0118 uA, 2.1 % per 0.2 V, while rt moves from 66.9 to 68.3 mV: the pair's own balance moves,
   which is MN2's drain-induced threshold shift (L = 1 um) as its drain rises by 0.19 V, against
   MN1 whose drain is its gate. So the cause is confirmed, and the cascode must hold the drain of
   MN2 below vpb: a gate near 0.7 V from one diode with a low-Vt cascode (drain of MN2 near
   0.35 V), or longer MN1 and MN2, or a PMOS mirror with a smaller source-gate voltage, which
   the drawn units would have to follow since their sources mirror vpb.

   Second attempt, again on a copy of the netlist only: the cascode on MN2 as nfet_01v8_lvt
   20/1 um, its gate at vcn from one diode-connected nfet_01v8 1/4 um fed by a pfet_01v8 4/8 um
   mirrored from vpb. The supply bench reads 0.054 C/V at typical, 0.030 at slow_cold and 0.080
   at fast_hot (against 0.559, 0.469 and 0.742), inside the 0.2 C/V stretch limit at every
   corner, and the start-up bench passes at the three corners and the four crossing corners. At
   1.7 V the drain of MN2 sits at 0.197, 0.246 and 0.326 V (typical, slow_cold, fast_hot) with
   vpb at 0.437, 0.381 and 0.487 V, so the cascode keeps at least 0.135 V; the reference current
   moves by 0.12 to 0.15 % per 0.2 V (2.1 % in the first attempt), and at typical and 1.7 V it is 0.958 uA
   against 0.991 uA with the drain at vpb (the first attempt), 3.4 % lower,
   about one trim code. The extra branch draws about 1 uA. It is not in the schematic yet: it
   moves the bias of every block, so it goes in with the fixed line regenerated and the accuracy,
   crossing, mismatch and CI runs redone. The netlist edits and the operating-point deck were made
   by scripts outside the repository.

   Third attempt, in the schematic (5462a28): the cascode of the second attempt, with its diode
   XMDB at 4/4 um so that vcn sits lower and XMNC2 keeps saturation at code 15 (the design
   review's row 33). The supply bench reads 0.052 C/V at typical, 0.033 at slow_cold and 0.075
   at fast_hot (`signoff sim signoff/mastif.toml supply --corner CORNER`, front end alone,
   schematic bias with the extracted core), inside the 0.2 C/V stretch limit.

Uneven trim steps
   The trim was a series string, a fixed poly resistor and four binary segments each shorted by an
   NMOS. The beta multiplier's current goes as 1/R, and the segments' lengths were compensated for
   the switches' on-resistance only at one corner, so the unit current stepped by 2.05 to 4.94 %
   a code, largest where the top bits turn over (trim_steps bench at c155084: steps of 0.0207 to
   0.0527 uA at typical, 55 % about their mean). The trim is now a conductance: a base branch and
   four switched branches in parallel from rt to vss, each a res_high_po of 0.35 um width to its
   own node and an NMOS switch to vss, the bit-k branch half the length of the bit-(k-1) branch
   and its switch twice as wide, so every branch has the same ratio of switch to poly resistance.
   The current is then linear in the code, with steps within 4.1 % of their mean at the three
   corners and five crossings (trim_step_spread row).

   The first sizing (a base of 18.5 trim units) was sized at typical and extended the range
   downwards only; the design review put a fast_hot part at code 15 (row 31). The base is now 7
   units of the 15 that code 8 draws, so the range is 0.47 to 1.47 times the code-8 current.

   That low end met the start-up detector: its pull-up (0.4 uA, 0.57 uA at ss, -40 C, 1.9 V)
   outran MS2, a copy of MN1, at the lowest codes, so the kick fed vpb and the first step came
   out a third short at typical (0.054 against 0.080 uA) (and the review found the same at ff, -40 C, 1.9 V with the old
   trim, row 30). MS2 is now four times MN1, and the detector node stays within 20 mV at every
   code and corner that was run (startup_released row, at most 0.1 V).

OTA and comparator
------------------

No headroom for pfet_01v8 in the OTA
   pfet_01v8 needs 1.0 to 1.15 V of source-gate voltage at 1 uA, so the OTA's bias branches failed
   at 1.7 V. Every OTA PMOS is pfet_01v8_lvt.

Output common mode parked at 0.74 V
   The first CMFB steered only 1 uA of each fold source, and mirror ratio errors left the output
   common mode at 0.74 V. The sensing devices now fold straight into the fold nodes.

Low OTA gain
   The first working OTA gave 50 to 70 dB, limited by the PMOS cascode and the input pair. L = 2 on
   both and L = 4 on the sources give 74 dB at slow_cold over +-0.25 V.

CMFB loop that could not be opened at the pins
   The CMFB senses the output nodes themselves, so a probe at the OTA pins saw only 0.04 of the
   loop gain. The OTA is split into ota_amp and ota_cmfb, and the stability bench breaks the loop
   at the sense gates.

Comparator memory
   The NAND latch loaded a1 and a2 differently depending on the held state, so 1 mV decisions
   followed the previous one. Two inverters per side isolate the latch.

Comparator wrong at 1 mV at fast_hot (numerical)
   With 2 ns steps and ngspice's default trtol of 7, the comparator bench decided 1 mV at fast_hot,
   and at other corners +-20 and +-50 mV, with the wrong sign, and a 1 mV decision at typical
   flipped when only a supply source was added. The regeneration was stepped over, not wrong: the
   bench now runs with trtol = 1 and a 0.2 ns step bound, and every decision from +-1 to +-50 mV
   after a decision of each sign is right at the three corners (decision times 0.55, 1.11 and
   0.41 ns at typical, slow_cold and fast_hot); a run at 0.02 ns gives the same signs and moves
   the slowest decision by under 0.1 ns (comparator bench, schematic). The cell is unchanged.

   At the crossing corner fast_hot_1v7 (ff, 100 C, 1.7 V) the 0.2 ns bound was not enough: make
   crossings gave the four 1 mV decisions the wrong sign. The same deck with a 0.02 ns bound
   (`signoff sim sweeps/crossings.toml comparator --corner fast_hot_1v7 --samples 0 --at
   tmax=0.02n`) decided all 21 rightly, so the miss was numerical. The deck now adds breakpoints
   every 20 ps from 3 to 30 ns after each clock edge (benches/strobe_steps.spice, made by
   tools/edge_steps.py), through the strobe, which rises 5 to 12 ns after the edge, and the
   regeneration. With them every decision is right at the three sign-off corners and the four
   crossing corners (slowest 0.60, 1.18 and 0.44 ns at typical, slow_cold and fast_hot, 0.59 ns at
   fast_hot_1v7; `signoff sim` of each configuration), and a run takes about 130 s against 50.
   make crossings and make mismatch at d2fa0a2 made the present table of doc/crossings.rst. The
   mismatch samples at typical still give 4 to 6 wrong decisions each (next note).

Comparator offset under mismatch (open)
   Under mismatch at typical, 4 to 6 of the 21 decisions of each of ten samples go wrong
   (make mismatch, schematic). In each sample the wrong ones all have one sign and are the same
   after a decision of either sign, at +-1, +-2 and sometimes +-5 mV, and +-20 mV is always
   right: a static input offset between 1 and 20 mV, with the input pair at W/L = 2/0.3 um and
   the latch at 1/0.15 um. The architecture counts offset as harmless to a first-order loop, and
   the three whole-circuit mismatch runs agree with their models to 0.00015 in mu, but one of them
   (sample 2) has 6 decisions against the sign of the integrator output, the worst at 15.4 mV,
   which the conversion mismatch row counts. Not mended yet: a larger input pair or an offset-
   stored preamplifier would move the OTA's load and the kick, and needs its own review.

Comparator latch at its metastable point in standby
   The first standby run gave 92.7 uA at fast_hot (standby bench, schematic). The operating point
   put the SR latch at its symmetric point, where both NANDs conduct, and a noiseless transient
   never left it. On chip the latch holds a decision from the last conversion, so the standby
   bench now clocks the macro for two cycles before en falls.

Switched-capacitor network and phases
-------------------------------------

Comparator kickback into the integrator
   With p2e still closed when the strobe rose, the kick moved the summing nodes by 5 mV and left
   about 1 mV of error on Cint every cycle. p2e now opens within a nanosecond of gck rising and the
   strobe follows 3 to 11 ns later, with the OTA output holding.

Signal-dependent charge from the p2e switch
   The p2e transmission gate at W = 2/4 um injected about 0.5 % per volt of output onto Cint. It
   is now 1/2 um.

Integrator gains that scatter under mismatch
   Over 30 mismatch samples a corner the after-kind gains scattered by 0.09 to 0.25 % (sigma), the
   largest term of the inaccuracy row once the cubic read-out had taken the curvature. The
   scatter is one offset step a cycle from the threshold mismatch of the p1e and p2e
   transmission gates on the summing nodes: their channel charge differs between the p and n
   sides and lands on Cint in every cycle, and the fit, which has no offset term, shares it out
   among the four gains. The eight devices are now the smallest transmission gate (0.42 um wide),
   which halves the offset's sigma (185 to 93 uV on 15 typical samples at 30 C, reruns of the
   stored accuracy decks with the change). An NMOS-only switch cut it to a tenth at typical but
   did not conduct at slow_cold, and twice the capacitor area halved it but the integrator no
   longer settled at slow_cold.

Inaccuracy stretch row at slow_cold (open)
   With the cascoded bias, the even trim, the cubic read-out and the smaller summing-node
   switches, `make accuracy` at 83eec32 gives 0.325 C at typical, 0.642 C at slow_cold and 0.350 C at
   fast_hot (mean + 3 sigma of 30 samples), so the 0.5 C stretch row is missed at slow_cold alone. At slow_cold one part decides it:
   sample 29 has eps of -0.00132 per volt at 30 C (-0.00222 at -40 C) and reads up to 0.78 C
   off, where the other 29 stay within 0.42 C. Its 30 C integrator run repeated with the earlier,
   wider summing-node switches (the stored deck with only XM47 to XM54 widened back) gives
   -0.00125, so the switches are not the cause. The earlier runs are no guide to the sample:
   the bias gained devices, so each sample's draws differ from the run before. The cause was not
   found; eps comes from the OTA's finite gain and the switches' charge, which were not
   separated for this sample.

Slow loop at slow_cold through the p2e switch
   The p2e gate measured 148 kOhm at slow_cold with 0.9 V across, where pfet_01v8 is off at
   mid-rail, and the one-unit loop had 25 deg of phase margin (stability bench, slow_cold,
   schematic).

Slice inverter in a rejected model bin
   pfet_01v8_hvt at W = 0.42, L = 0.5 um falls in a bin whose Dsub and Pclm are negative at the
   ss corner, which plain ngspice stops on. The conversion bench runs ngspice itself, so it would
   have failed at slow_cold. The device is 0.84 um wide, and a setup run of every cell at the
   three corners shows no fatal bin.

Controller
----------

Co-simulation that hung or stayed silent
   ngspice's Icarus shim keeps each port in 32 bits, so a 41-bit output port hung the run, and it
   takes each port's most significant bit first. The co-simulation wrapper has an input port of
   five bits and output ports of 27 and 14 bits, and tools/cosim_wrapper.py lists the nodes from
   the top bit down.

Controller outputs moving in the tail of p2
   With the controller on gck, sel, swap and vsel changed at gck rising while p2 and p2e were
   still closed, which would integrate a swapped emitter. The controller is clocked by p1 from the
   phase generator, so its outputs move once p2 has opened.

Co-simulation time reversals
   With the co-simulated controller, ngspice sometimes rejects a time point after the Icarus
   model has moved past it, and the shim prints an error line for each. The conversion bench at
   the typical corner showed 103 of them, none over 54 ps (schematic). The bench counts them,
   prints the count and the largest, and fails a run with one over 1 ns. A plain deck has no
   such filter, and signoff voids a deck run on any error line, so the wakeup deck, which also
   co-simulates the controller, keeps ngspice's default trtol, with which it printed none.

Synthesised controller that did not finish waking (numerical)
   As kit transistors in ngspice, the synthesised controller ended its wake sequence at varying
   times: never within 22 us at typical, at 10 us at fast_hot and 7 us at slow_cold (wakeup and
   power benches, schematic), while its gate-level netlist passes the Icarus testbench. A short
   deck of the controller and the phase generator alone, with clock, en, bias_ok and cmp through
   kit resistors, told numerics from circuit. Over 12 to 14 p1 cycles at typical, the four-bit
   wake counter went 5 -> 6 -> 5 with trtol = 7 and 5 ns steps, stuck at 1 with trtol = 1, and
   stuck or jumped with Gear integration, or with bypass off and the KLU solver (jumping 3 -> 8).
   It counted 0 to 8 in single steps, one a p1 edge, with breakpoints every 20 ps or every
   0.5 ns through the p1 edges, and also with chgtol lowered to 1e-17. A circuit race would not
   depend on the step, so the loss was numerical: the flip-flops' inner nodes hold too little
   charge for the truncation-error control, and a step across a p1 edge that is rejected leaves
   them toggled. The power and wakeup decks now run with trtol = 1 and breakpoints every 0.5 ns
   through the p1 edges of every corner (benches/edge_steps.spice, made by tools/edge_steps.py),
   and both use the kit-cell controller; the co-simulated one stays only in the conversion
   bench.

Function row missed at slow_cold and fast_hot (closed)
   The whole-circuit run gave mu_rc 0.39468 against the model's 0.39293 at slow_cold (0.0017)
   and 0.62830 against 0.62258 at fast_hot (0.0057). Four causes were found and mended, each in
   its own note here: steps too long for the comparator and the phase edges, buses that did not
   settle at slow_cold, charge from the p2e switch proportional to the held output, and leakage
   into floating buses at fast_hot. With the integrator bench rebuilt to measure under the
   loop's own conditions, the 128-cycle runs agree with the model to 3.8e-5 (typical, mu_rc
   0.50359 against 0.50355), 8.9e-5 (slow_cold, 0.39872 against 0.39863) and 1.0e-5 (fast_hot,
   0.61691 against 0.61690), with 127 decisions, none against the sign of the output and the
   model's bits equal to the circuit's in all 128 cycles (conversion bench, signoff sim at each
   corner, units and pnp_pair extracted, the rest schematic).

Time steps too long for the comparator and the phase edges
   With 2 ns steps and trtol = 7, 37 of 127 decisions at typical went against the sign of the
   integrator output (one at +0.20 V) and at fast_hot the output climbed to +1.06 V. The
   conversion deck now runs with trtol = 1 and a 5 ns step bound (2 ns until the CI budget was
   cut, see "CI over its time and CPU budget"); the comparator deck with trtol = 1, 0.2 ns and
   breakpoints every 20 ps through the strobe ("Comparator wrong at 1 mV at fast_hot"); the power
   and wakeup decks with trtol = 1, 5 ns and breakpoints through the p1 edges.

   Step refinement at typical. With a 2 ns bound, the conversion bench with a 0.2 ns bound in
   place of 2 ns gave mu_rc 0.503620 against 0.503590 and mu_error 5.4e-5 against 3.8e-5 (a move
   of 1.6e-5, against a tenth of the 0.00096 margin), the same 127 decisions with none against
   the sign of the output, the same output range (-0.1644 to +0.1684 V) and the model's bits in
   all 128 cycles; it took 42 CPU-minutes against about 16. The 2 ns figures come from `signoff
   sim`, the 0.2 ns ones from benches/conversion.py run by hand on the same corner header and
   netlist (extracted core, schematic elsewhere). With the 5 ns bound of CI now, `signoff sim` at
   typical gives mu_rc 0.503604, 1.6e-5 from the 0.2 ns run, a bound 25 times smaller, with the
   same decisions, output range and bits (and 0.398713 at slow_cold, 0.616900 at fast_hot, against
   0.39872 and 0.61691 at 2 ns).

   The power and wakeup benches at a 0.5 ns bound in place of 5 ns take longer than signoff's
   30-minute bench limit, so `make refine` runs both bounds through sweeps/refine.toml, which only
   raises that limit. From the four `signoff sim` commands that target runs, at typical, with the
   decks as they were before the CI budget was cut (22 and 24.5 us, ten cycles of current, the
   default solver), the power bench gave 36.8971 uA against 36.8986 uA (a move of 0.0015 uA,
   against a tenth of the 33.1 uA margin) and the wakeup bench 12.0012 us at both bounds, with
   t_bias 2.0367 against 2.0368 us (schematic with the extracted core). On a machine shared with
   other runs the 0.5 ns runs took 72 and 74 minutes against 39 and 46 at 5 ns.
   `make refine` again with the decks of CI now (15 and 17.5 us, four cycles of current, KLU; run on
   the working tree just before it was committed as 498c56b) gave
   36.8455 uA at 0.5 ns against 36.8439 uA at 5 ns (a move of 0.0016 uA) and the wakeup bench
   12.0012 us and t_bias 2.0368 us at both bounds (typical, schematic with the extracted core).
   The 0.5 ns runs took 29 and 26 CPU-minutes against 16 and 14 at 5 ns, with the trtol check of
   doc/accuracy.rst and the supply-integrator runs sharing the machine.

Slow buses at slow_cold
   A dVBE step after a dVBE cycle had gain 0.957 and one after a VBE cycle 1.000 at slow_cold,
   because the swap mux (pfet_01v8 at mid-rail) and the slice switches were 38 to 133 kOhm there.
   The swap mux is now nfet_01v8_lvt 2/0.15 um and pfet_01v8_lvt 4/0.35 um, and the slices' PMOS
   are 1 um wide. The after-kind gains at slow_cold are now 0.99873, 1.0028, 1.0008 and 0.99863
   (integrator bench, signoff sim).

Small emitter settling after a VBE bus recharge at slow_cold (open, first attempt)
   At slow_cold a dVBE step after a VBE cycle is still 0.41 % larger than one after a dVBE cycle
   (1.0028 against 0.99873), over the 0.1 % aim. The small emitter settles with a time constant of
   about 58 ns after the VBE bus is recharged at the start of p1 (a dip of -51.6 mV at 100 ns), and
   ends p1 230 uV lower after a VBE cycle. The model takes the four after-kind gains as measured,
   and the function row is met at slow_cold (8.9e-5), so this costs nothing in mu; the attempt
   still to make is to precharge the VBE bus from the large emitter early in p1.

Signal-dependent charge from the p2e switch on Cint
   Every step carried an error of +0.0086 per volt of held output (integrator bench, typical), from
   the charge of the p2e switch that sat between Cint and the OTA output side. Cint is now switched
   at the summing node: its plates are cint_p/n on the switch side and outn/outp, and the p2e
   switches sit between cint_p/n and the summing nodes, where the voltage does not move with the
   output. eps is now -0.00041, -0.00029 and -0.00061 per volt at typical, slow_cold and fast_hot
   (integrator bench, signoff sim).

Leakage into floating buses at fast_hot
   With the unused bus floating through a cycle of the other kind, the VBE step gain at fast_hot
   was 1.0074 (and 1.0037 at typical): the VBE unit's slice NMOS leaks at Vgs = 0 into dvp. The
   buses are now held on their p1 sources through the other kind of cycle (hold_d = p1 | vbe and
   hold_v = p1 | dvbe drive the bus switches), and the VBE gains at fast_hot are 0.99946 and
   0.99893 (integrator bench, signoff sim).

Integrator bench under other conditions than the loop
   The first integrator bench took its gains with its own transient dVBE, large held outputs and a
   fixed DEM state, so the model could not match the loop. The bench now drives the real front end
   with a forced bit sequence through the controller's output buffers, rotates the DEM pointer
   and the VBE unit as the controller does, and fits four after-kind gains, normalised to the
   operating-point VBE and dVBE of the same DEM states, and eps per volt of held output, at held
   outputs near zero. A fit with a separate offset term was degenerate with eps at held outputs
   that small; the fit has no offset term and prints its residual (98 to 167 uV).

wrdata rows printed at one instant
   wrdata prints nine significant digits, so a breakpoint and the step after it can print as one
   time, and the integrator bench's reader stopped on "time must increase". The reader keeps the
   later of such rows and still fails on time that goes back.

Co-simulation bridge with two thresholds
   The bridge from the analog nets into the Icarus controller had a band between its low and high
   thresholds that read as x, so a slow p1 edge gave Icarus two rising edges, and the DEM pointer
   skipped: 8 dem_violations in a 128-cycle run. in_low and in_high are now both vdd/2
   (tools/cosim_wrapper.py, with a test), and the runs show 0 violations.

Integrator step error under mismatch (mended in the fourth attempt)
   Under mismatch at typical eps ranges from -0.0041 to +0.0039 per volt over ten samples (9 of
   them outside the +-0.001 aim) and the after-kind gains from 0.9931 to 1.0065 (make mismatch,
   schematic), against -0.0004 and 0.9987 to 1.0003 without mismatch. The model takes the
   sample's figures, and the three whole-circuit mismatch runs agree with it to 0.00015 in mu, so
   the error is modelled, not hidden; it comes from the mismatch of the two halves' switches and
   capacitors, and has not been traced to one device yet.

   Second attempt, a search for the device. In typical sample 1 of the accuracy run (eps +0.0038
   at 30 C, 16-cycle fit) the low-Vt NMOS of the p2e switches were lengthened from 0.15 to 0.5 um,
   then those of the p1e switches, to cut their off-state leakage while the held output sits
   across them in p1. eps stayed at +0.00384 and +0.00385, so neither switch's leakage is the
   cause. Changing their model to standard Vt gave -0.00013 and -0.00019, but that changes the
   kit's mismatch draws of every later device, so it is a different sample and proves nothing.
   The accuracy run shows what the spread costs: at typical the samples with the largest |eps|
   have the largest errors after trim (doc/accuracy.rst).

   Third attempt, the block. The kit's mismatch was turned off one block at a time by a line
   `.param MC_MM_SWITCH=0` inside that block's subcircuit, in copies of the netlist of typical
   sample 1 of the accuracy run, each run with the accuracy bench's integrator settings at 30 C
   (16 cycles, trtol = 7, 10 ns). Every device still draws its random number, so the other blocks
   keep their draws (`show m : delvto` before and after: only the block's devices changed, to 0).
   Sample 1 gives eps +0.00382 as in the accuracy run. With the CMFB's mismatch off it gives
   -0.00053 and gains of 0.9965 to 1.0001; with that of the OTA's amplifier, the switched-capacitor
   network, the comparator, the phase generator or the front end off it stays between +0.0035 and
   +0.0039, and with every modulator block off it is -0.00041. In sample 16 (eps -0.00436) the
   CMFB alone again brings it to -0.00040. The CMFB's sensing devices (M19 and M20 gated by outp,
   M23 and M24 by outn, nfet_01v8_lvt 0.5/4 um) each sink current from one fold, and a pair's
   mismatch makes the difference between the currents taken from foldp and foldn follow the
   differential output: a conductance across the output that adds to or takes from the folded
   cascode's own, so it moves the OTA's gain, which shows as eps and as the after-kind gains.
   Larger sensing and reference devices were tried on the same two samples: 1/8 um halves eps
   (+0.0018 and -0.0024), 2/8 um gives +0.0032 and -0.0030, so sizing alone does not reach the
   aim. The fix to try is a CMFB whose sensed current sets a single node, the sum of the sensing
   currents into a diode that drives the gates of the output sinks M13 and M14, so that the pairs'
   mismatch moves only the common mode. It changes the CMFB loop and the OTA's bias, so it waits
   for a change of the core with its stability, corner, mismatch and accuracy runs. The runs were
   made by a script outside the repository (integrator_figures called on the edited copies).

   Fourth attempt, the fix (74e6d62). The CMFB now has one pair a side, M19 sensing outp and M23
   sensing outn against vcm (nfet_01v8_lvt 1/4 um, 1 uA each at balance); both sensing drains
   meet on one node, a PMOS diode (M31) whose 1:1 mirror (M32) feeds an NMOS diode (M33) at vcf,
   and vcf drives half of each output sink (M29, M30, 1 uA each) while the other half (M13, M14)
   stays on vbn. The fold sources drop from 5.5 to 4.5 uA, as the CMFB no longer takes 1 uA from
   each fold, so the output branches keep 2 uA. A sensing pair's mismatch now moves the current
   into the one node, which both sinks share, so it moves the common mode; the mismatch of M29
   and M30 gives a constant difference, an offset. Eight mismatch samples at typical with the
   accuracy bench's integrator settings (16 cycles, trtol = 7, 10 ns, a script outside the
   repository calling integrator_figures through `signoff sim --samples 8`): eps from -0.00091 to
   -0.00038 per volt (sigma 0.00019) and gains from 0.9965 to 1.0011 (sigma below 0.001),
   against -0.0044 to +0.0038 (sigma 0.0030) and 0.9927 to 1.0068 on the same eight seeds before.
   Nominal figures barely move (integrator bench, 64 cycles, trtol = 1: eps -0.00037, -0.00037 and
   -0.00051 per volt at typical, slow_cold and fast_hot against -0.00041, -0.00029 and -0.00061),
   and the CMFB keeps 87.2, 90.7 and 85.8 degrees of phase margin (stability bench). The converting
   current rises from 36.8 to 39.0 uA (power bench, `.ci/run` at 7c6e6c8): the sensing side's
   2 uA now comes from the supply through M31 where it came from the fold sources, and M33 draws
   2 uA more, against the 2 uA taken off the fold sources. Ten mismatch samples of the
   integrator bench (64 cycles, trtol = 1, make mismatch) give eps from -0.00054 to -0.00020 per
   volt, all inside the +-0.001 aim, and the 90 accuracy samples -0.0007 to +0.0002 at 30 C;
   mean + 3 sigma of the error after trim fell from 1.11 to 1.31 C to 0.72 to 0.83 C
   (doc/accuracy.rst).

CI over its time and CPU budget (met)
   .ci/run on a fresh clone at 8d2e9b2 passed (core SIGNOFF PASS, mastif SIGNOFF OPEN with only
   the inaccuracy row open) but took 43.7 minutes and 286 CPU-minutes on 8 cores, against 29.9
   minutes and 189 CPU-minutes for 6eec937 on the machine used before; 3b3494c took 46.3 minutes
   and 301 CPU-minutes. The seven long transients ran side by side and took 36 to 41 minutes each
   (conversion at three corners, wakeup at three, power), and standby 12 to 15.

   ngspice's own accounting (`rusage all`) of a 3 us cut of the wakeup deck showed where the time
   goes: 104 s to expand the kit-cell controller's transistors into their model bins before the
   first step, then about 1 200 time points a clock cycle at 14 to 19 ms each, a quarter of which
   was the matrix factorisation of the 17 418 equations. The conversion deck, with the controller
   in Icarus, has 4 287 equations and set up in 5 s. The cuts, none of which touches a circuit, a
   limit or a step bound of the kit-cell decks:

   - wakeup: the run stops at 15 us in place of 22 (the first decision comes at 13.0 us at every
     corner; a later one fails to measure), and the settled vpb is read there;
   - power: the supply current is averaged over four cycles from the second integrating cycle on
     in place of ten from the third, and the run stops at 17.5 us in place of 24.5;
   - standby: steps up to 10 ns in place of 1 ns, with en low only the clock input moves;
   - conversion: the run stops 14 us after the start in place of 22 (two cycles after the last
     of the 128), the step bound is 5 ns in place of 2 ns (see "Time steps too long ..."), and
     the bench's own integrator run has 32 cycles in place of 64;
   - the KLU solver in the conversion, power and wakeup decks, which cut the analysis time of the
     3 us wakeup cut by a quarter (110 s against 144 s) and of a 10 us conversion cut by 13 %.

   With these, `signoff sim` at the three corners, all eight runs side by side, gave the same
   figures: wakeup 12.001, 12.002 and 12.001 us with t_bias 2.0368, 2.0993 and 1.9533 us (the
   same to 0.1 ns as before), power 36.844 uA against 36.899 uA over ten cycles (a move of a
   sixth of a percent of the 33.1 uA margin), standby 0.42796 against 0.42966 uA at fast_hot,
   and the function row 4.5e-5, 9.5e-5 and 1.2e-5 with every decision on the side of the
   output. The conversion took 18.5 minutes a corner, wakeup 15, power 15 and standby 2.6.
   `.ci/run` on a fresh clone at 498c56b (empty HOME) then passed in 28.6 minutes with 158
   CPU-minutes (156 user, 1.4 system): pytest 299 passed, core SIGNOFF PASS, mastif SIGNOFF OPEN
   with only the pending inaccuracy row open, and the same figures as above. The conversions took
   25 to 26.5 minutes each there, power 18, wakeup 15 to 16 and standby 3.7. A 2-core machine
   would need about 80 minutes.

   A second fresh-clone run, at c9f7e3c, after the comparator deck gained its strobe breakpoints
   (about 75 s more a corner) and the pytest cases of the supply bench, passed with the same
   figures in 33.7 minutes and 184 CPU-minutes (181.9 user, 1.5 system). Every long run was
   slower than at 498c56b, the unchanged ones too (conversion 28 to 31 minutes, power 20, wakeup
   18, against 25 to 26.5, 18 and 15), so the machine was slower in that run. The CPU budget holds
   in both runs; the 30-minute aim held in the first only, and stays open in signoff/pending. A
   third run, at c71aac3 (a blank line in benches/supply.py on top of documentation), took 32.0
   minutes and 177 CPU-minutes with the same figures. The
   conversion bench is the critical path, its own integrator run (about 5 minutes) and its
   transient one after the other; running the two side by side, or a shorter transient, is the
   next cut.

   The conversion bench now starts its integrator run and its whole-circuit run together (two
   ngspice processes, one thread each; the whole-circuit deck does not use the fitted figures).
   `signoff sim signoff/mastif.toml conversion --corner typical` at 1f4e929, beside four other
   runs, took 16.6 minutes wall and 22 CPU-minutes and gave the same figures as the CI run at
   c71aac3 (function 4.4909e-05, mu_rc 0.5036, 127 decisions, none against the sign).
   `.ci/run` on a fresh clone at 7c6e6c8 (this change and the one-node CMFB, empty HOME) then
   passed in 19.9 minutes with 124 CPU-minutes (123.2 user, 1.2 system): pytest 299 passed, core
   SIGNOFF PASS, mastif SIGNOFF OPEN with only the pending inaccuracy row open. The conversions
   took 17.5 to 17.8 minutes, power 17.5, wakeup 14.4 to 15.6 and standby 3.3, so the conversion
   is no longer the only long path. The machine ran this CI alone but for one mismatch run of the
   integrator on one core. Its three conversions were read cycle by cycle (a script outside the
   repository on conversion.data): every decision is on the side of the held output, the model's
   bits equal the circuit's in all 128 cycles, and after the first cycle (which follows the reset
   cycle and is 0.18 to 0.37 mV off the fitted step) each step is within 88 uV of the step the
   fitted figures give for its kind, the kind before and its DEM state, with means of -3 to
   +70 uV and spreads of 4 to 14 uV a kind. A second fresh-clone run, at 35b429f (documentation,
   tables and the plot script's title on top of 7c6e6c8), passed with the same figures in 22.0
   minutes and 143 CPU-minutes (141.4 user, 1.3 system), the conversions taking 18.9 to 19.9
   minutes and power 18.6.

   With the wakeup bench on the co-simulated controller, the output pins buffered and loaded, and
   the reset bench added, `.ci/run` on a fresh clone at f4b6edd (empty HOME) passed in 28.2
   minutes and 131 CPU-minutes (129.8 user, 1.4 system): pytest 416 passed, core SIGNOFF PASS,
   mastif SIGNOFF OPEN with only the pending inaccuracy row open. The wakeup bench now takes
   about 2.5 CPU-minutes a corner, but each conversion took about 24 minutes against 17.5 to 20,
   with the pins' nodes saved and their loads, so the conversions are again the long path. Its
   three conversions were read cycle by cycle (a script outside the repository on
   conversion.data, with the bench's own reader): every decision is on the side of the held
   output, the nearest at 1.9 to 2.2 mV; the model's bits equal the circuit's in all 128 cycles;
   the first step, after the reset cycle, is 169 to 371 uV short of the fitted model, and every
   later step is within 90 uV of it. By kind the later steps sit at means of -5 to +69 uV with
   spreads of 4 to 16 uV; the largest mean, +69 uV for dVBE after dVBE at slow_cold, is the
   conversion bench's own fit taking in that first step, as found for the accuracy bench
   ("Accuracy run over CI's budget", second attempt).

Accuracy run over CI's budget (open, three attempts)
   One accuracy run (a part: front-end sweep, integrator runs at -40, 30 and 100 C, trim and
   read-out in the model) takes about 230 s, 250 to 290 s when two share the machine
   (`signoff sim -j 2 sweeps/accuracy.toml accuracy --corner typical --samples 2` at 3a0ad1d:
   sweep 21 s, integrator runs 107 to 153 s at -40 C and 45 to 72 s at 30 and 100 C). The 90
   runs of the inaccuracy row would need at most 40 s each to fit beside the rest of CI, which
   took 177 CPU-minutes of the 200 at c71aac3 (124 at 7c6e6c8, which would leave 50 s a run).

   ngspice's accounting (`rusage all`) of the 30 C integrator run of typical sample 1 (16 cycles,
   trtol = 7, 10 ns bound, 22.1 us): 52.7 s in all, 4.9 s of subcircuit expansion and 1.8 s of
   parsing, 3 761 equations, 675 MOSFETs (switched-capacitor network 230, kit buffers and loads
   on the control lines 196, units 102, phase generator 56, bias 34, OTA 28, comparator 27),
   5 270 time points with 23 348 iterations, and 34 s of the 47 s analysis in evaluating the
   devices. At -40 C the same run takes 43 804 iterations. Tried on the same part at 30 C, six
   runs side by side (so each took 66 to 99 s), against 72.3 s for the run as it is:

   - ngspice's device bypass (`.options bypass=1`): 68.5 s, but eps moves from +0.00382 to
     +0.00318 and the gains by up to 0.15 %, so it is not used;
   - the control lines through kit resistors without the kit buffers: 66.1 s, gains within
     0.02 %;
   - a 20 ns step bound: 81.6 s, slower, and eps +0.00373;
   - a 0.5 us start with one reset cycle (17.6 us): figures within 0.005 %, 98.9 s in that batch.

   The fit needs three cycles of each of the four kinds, so at least 12 integrating cycles a
   temperature; with about 1.6 s a microsecond at the best of these, the three integrator runs
   alone cost about 60 s at 30 and 100 C and more at -40 C, so a run stays above 60 s and the 90
   runs above 90 CPU-minutes, more than CI has left (23 CPU-minutes at c71aac3, 76 at 7c6e6c8). The inaccuracy row stays judged by
   `make accuracy` outside CI, and stays in signoff/pending with its figures.

   Second attempt, at bb91e46 to ee3d3be, on typical samples 1 to 5 (`signoff sim -j 5
   sweeps/accuracy.toml accuracy --corner typical --samples 5`, the machine shared with other
   runs, so the CPU times are high by an unknown share). The bench as it was took 245 s of CPU a
   run: sweep 18 s, integrator 106 s at -40 C, 76 s at 30 C and 88 s at 100 C (wall, loaded).

   - Repeatability first. The same bench with only the bit sequence's seed changed (20262222 for
     20261222) moved error_c by -0.014, +0.002, +0.063, +0.050 and -0.100 C, so the bench's own
     figures carried about 0.1 C of scatter from the sequence.
   - The cause is the first integrating cycle, which follows the reset cycle. Left out of the fit
     (on sample 1's runs), the rms residual fell from 217 to 20 uV at 30 C, 264 to 29 uV at
     100 C and 182 to 48 uV at -40 C, and gain_dvbe_after_dvbe rose by 0.21 % at 30 and 100 C
     and 0.085 % at -40 C. Fits of the same runs that also leave out the second cycle agree to
     0.02 %. The bench now leaves that cycle out (two cycles of each kind stay in the fit), and
     the fixed line was chosen again with it (ee3d3be). The integrator and conversion benches
     still fit it, diluted over 64 and 32 cycles.
   - Three temperatures in one ngspice process (option temp and alter of the control waves, with
     tests/benches/test_temperature_switch.py for the kit's PNP, NMOS and poly resistor), KLU
     (gains the same to 1e-5 at 30 and 100 C, within 0.016 % at -40 C) and a 0.5 us start with
     one reset cycle (within 0.009 %): with the fit fixed in both, the cut bench against the
     whole one moved error_c by +0.042 (sample 1, as 0.4528 against 0.4948 C), 0, +0.006, 0 and
     -0.036 C, all within 0.05 C, and took 218 s of CPU against 289 s (both at a load near 14).
   - Rejected: the control lines without their kit buffers (35 % faster, but at 100 C
     gain_vbe_after_dvbe moved by 0.1 % and eps by 2.4e-4, from the slower edges' charge
     injection); a 20 ns step bound (5 to 10 % fewer iterations, residual back at 215 uV); Gear
     integration (slower); itl4 = 40 (the same 43 054 iterations); designed sequences of 9 and
     11 cycles with two of each kind (the gains then depend on the sequence by up to 0.1 %, and
     error_c moved by up to 0.08 C from the one design to the other); the front-end sweep as one two-variable DC sweep (9.5 s against
     15 s, but the operating points move by up to 15 uV, since each is converged only to
     ngspice's tolerance from another starting point).
   - At -40 C each time point takes 7.1 Newton iterations against 4.4 at 30 C, at about the same
     number of points, so the cold run costs twice the others whatever is cut.

   So a run stays near 150 to 230 s of CPU (231 s on average over the 30 fast_hot runs of `make
   accuracy` at 593230f, eight at a time on a quiet machine), and the 90 runs would take about
   300 CPU-minutes, more than the 200 of the whole of CI, even with the wakeup bench on the
   co-simulated controller (140 s at typical against about 15 minutes) and the integrator bench
   (593 s at typical) out of CI. The row stays judged by `make accuracy`, on the cut bench, and
   stays in signoff/pending.

   Third attempt, on the stored runs of `make accuracy` (typical and slow_cold at ee3d3be,
   fast_hot at 593230f): could a part's integrator be run at 30 C only, which would cut a run to
   the sweep and one transient, with the other temperatures from the corner's mean temperature
   shape? `python3 tools/accuracy_parts.py --shape-from-mean` reruns each part's trim and
   read-out in the model with its own 30 C figures carried to -40 and 100 C by the mean shape of
   the 30 parts. Mean + 3 sigma moved from 0.716 to 0.685 C at typical, 0.596 to 0.624 C at
   slow_cold and 0.833 to 0.826 C at fast_hot, but single parts moved by up to 0.121, 0.137 and
   0.171 C, and 5, 6 and 12 of the 30 by more than 0.05 C, so the cut fails the criterion the
   other cuts were held to. A part's gains at -40 and 100 C follow its own 30 C gains with
   correlations of 0.75 to 0.98, and its eps with -0.30 to 0.97, so the rest is mismatch of its
   own at each temperature. With the mean figures at every temperature (no integrator run of
   its own) parts moved by up to 0.24 to 0.35 C. So each part needs its own integrator at three
   temperatures, which costs about 150 s of CPU beside a sweep of about 20 s: the 90 runs
   cannot come under about 225 CPU-minutes, more than all of CI may take, whatever else is
   cut. After three attempts the row stays judged by `make accuracy` and printed in
   signoff/pending as unmet in CI, with its figures.

Accuracy samples lost to a merge
   The fast_hot accuracy run at ee3d3be (`make accuracy`) lost its samples 29 and 30 with a
   NameError in benches/integrator.py: the bench reads its Python at run time, and the clock
   runs' branch was merged into the same tree while the run went on. The merge had also moved the
   reading of the phase and plate waveforms into fit_run, where their paths are not known, which
   would have broken every bench that calls integrator_figures. The reading went back into
   integrator_figures (593230f, checked by a 16-cycle call with phases at typical), and the
   fast_hot corner was run again whole at 593230f, with no merge into the tree while it ran.

Wake-up bench over its time limit on a loaded machine
   The wakeup bench at typical, which takes about 22 CPU-minutes, did not finish within
   signoff's 30-minute limit while five accuracy runs shared the machine. The power and wakeup
   benches now have 45 minutes in signoff/mastif.toml. The figures do not depend on the limit.

Leakage bench lines cut by ngspice's notes
   With the cascoded bias the operating points at fast_hot need ngspice's dynamic gmin stepping,
   and its notes landed inside the echoed current lines, so the core sign-off failed on an
   unreadable line (`.ci/run` on a fresh clone of 2059b1f, stopped after it). The bench now
   writes its currents to a file of its own, as the accuracy sweep does (dc18ceb), and reads
   3.02e-5 % at fast_hot.

Accuracy sweep lines cut by ngspice's notes
   The accuracy bench first read the front-end sweep from ngspice's log, where each line of
   figures was echoed on stdout. At fast_hot and under mismatch ngspice's gmin-stepping notes on
   stderr landed inside those lines, and 10 of the first 30 typical samples stopped with "sweep
   printed no vbe". The deck now echoes the figures to a file of its own (sweep.txt), and the
   reader still fails on any line it cannot read.

Trim that held the curvature error to one side
   With the trim aimed at exactly 30 C the nominal part's error after trim ran from 0 to -0.5 C,
   because the curvature of VBE is even about 30 C and a slope only tilts the curve about the
   trim point. The fixed line now carries a trim reading 0.18 C above 30 C, half the nominal bow,
   and the nominal part at typical reads between -0.23 and +0.28 C off (tools/readout_line.py
   with the nominal part of the accuracy bench, residue-corrected). With the one-node CMFB the
   line was regenerated (make readout-line at 74e6d62): trim reading 0.19 C above 30 C, and the
   nominal part reads between -0.25 and +0.28 C off.

Layout
------

Latch-up tap rules in the first drawn core
   The first Magic scripts of units and pnp_pair left 44 places too far from a well or substrate
   tap (rules LU.2 and LU.3). Each column of units now has an n-tap and each slice a second p-tap,
   and DRC is clean (signoff run signoff/core.toml).
