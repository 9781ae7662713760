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
   followed the previous one. Two inverters per side isolate the latch. At fast_hot a 1 mV input
   still gives the wrong sign (benches/comparator.sp), which is open; a first-order loop tolerates
   it.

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

Synthesised controller that does not finish waking (open)
   As kit transistors in ngspice, the synthesised controller ends its wake sequence at varying
   times: in the run before its p1 clock buffer and output buffers, at 12 us (typical, fast_hot)
   and 7.5 us (slow_cold); after them, never within 22 us at typical, at 10 us at fast_hot and
   7 us at slow_cold (wakeup and power benches, schematic). Its gate-level netlist passes the
   Icarus testbench, and the phase generator alone gives clean single edges. A run of the same
   wakeup deck outside signoff, without ngspice's HSPICE compatibility mode, released the
   reset at 13.1 us at typical as designed, so the two modes differ somewhere in the kit cells.
   The wakeup bench uses the co-simulated controller until the cause is found; the power row
   is pending.

Function row missed at slow_cold and fast_hot (open, first attempt)
   The whole-circuit run gives mu_rc 0.39468 against the model's 0.39293 at slow_cold (0.0017)
   and 0.62830 against 0.62258 at fast_hot (0.0057), with the model fed by the integrator
   bench's step gains (0.970 and 0.998 at slow_cold, 1.003 and 0.988 at fast_hot). At typical
   they agree to 0.00055. The steps in the loop therefore differ from the integrator bench's
   at the two extremes. Leakage into the floating bus of the n side when hot, and the emitters
   settling after each DEM step in the loop, which the integrator bench (fixed DEM state) does
   not see, are the suspects; neither has been measured yet.
