Thermal noise of a cycle
========================

The resolution run needs the noise that one integrating cycle adds to the integrator output.
ngspice's .noise only works on a circuit that does not switch, so benches/noise.py holds the
modulator still in each phase and reads the noise that the phase leaves on the capacitors when
it ends. It is a command bench with the entry noise_figures(header, netlist, work, vdd), and one
corner takes about 7 s of CPU.

The bench
---------

The deck holds the real front end (trim code 8, DEM pointer 0, no swap) with scnet, the OTA,
the comparator and the phase generator, all fed with static levels through kit resistors. A
static gck selects the phase (high for p1, low for p2), and the cycle is a dVBE cycle with slice 0
on the VBE buses. The comparator is held in reset, because a strobed latch at DC sits at its
metastable point. In p2 the summing nodes have no DC path, so two 1e9 H inductors from the
outputs to the opposite summing nodes hold them, as in the stability bench. They make no noise.

Four .noise runs go from 1 Hz to 100 GHz with 20 points a decade and a per-device summary.

.. list-table::
   :header-rows: 1

   * - Run
     - Phase
     - Output
     - Read as
   * - vbe
     - p1
     - v(xnet.x0.botp)
     - the VBE unit's bottom plate
   * - dvbe
     - p1
     - v(xnet.x1.botn, xnet.x1.botp)
     - dVBE at a pair of dVBE units
   * - sum_p1, sum_p2
     - p1, p2
     - v(sump, sumn)
     - the summing nodes

The capacitor values come from the kit model at the corner. The bench finds the sampling units
(the kit capacitors on sump, 17 of them) and Cint (those on outn, 8) in the netlist and measures
one capacitor of each geometry with a small AC run in the same deck.

How a cycle adds noise
----------------------

Every unit samples at the end of p1 (gck falls) and again at the end of p2 (gck rises), 0.5 us
later, and the charge that moves into Cint is the difference. Note that a unit stays on its bus
through both phases of a cycle, even when it does not take part in the step. With d the dVBE of
the group of sixteen and s the VBE unit's bottom plate, the output moves by

- 2 (d1 + d2) + (s2 - s1) / 8 in a dVBE cycle,
- 2 (d1 - d2) + (s1 + s2) / 8 in a VBE cycle.

Noise much slower than the clock is the same in both samples and sees the transfers 4 and 1/4.
Faster noise adds from both samples, so a VBE cycle carries the sixteen units' fast noise too,
and both kinds of cycle come out at about 0.83 mV at typical. The bench weights each spectrum
with these transfers at the 0.5 us spacing. The summing nodes' noise is sampled with opposite
signs in the two phases (correlated double sampling), so it enters as 17/8 (n1 - n2) and its
slow part cancels. The unit parked on vss in each cycle sees only its switches, and the bench
counts it as 2 kT/C through 1/8.

The front end is taken from the vbe and dvbe runs without the OTA's devices, and the summing
nodes from the OTA's devices and the switches on those nodes. The group of sixteen averages the
noise of the slice switches, which fifteen of its units have one each, so those of slice 1 count
15/256 of their power. The parts are added in power and their couplings are left out, so the
total errs high. A summing-node switch also shows at the bottom plates, for example, and the other
slices' switches count as if their noise reached the group in phase.

The kT/C figures are the textbook values of the same capacitors, for comparison. They are not
added to the total because the .noise runs hold the switches already. The switches' part of the
.noise figures comes out about 1.6 times ktc_output_rms, the kT/C charges of one cycle (both
sides, both phases) through Cint.

Band
----

The switches' kT/C has its pole near 1 GHz and has settled by 100 GHz. Above that the substrate
resistors of the MOS models add a flat floor that a real sampling edge averages out, so the band
stops at 100 GHz. The bench fails when its top decade moves a total by more than 5 % (2.0 % at
typical, 2.5 % at fast_hot). Noise below 1 kHz moves a cycle's total by about 0.1 %.

Note that noise slower than a conversion (below 244 Hz) is 9 uV rms of dVBE at every corner,
almost all of it flicker of the PNPs. A single cycle hardly sees it, but a conversion does not
average it down either. The swap of the PNP roles chops it, which this bench does not model.

Figures
-------

All figures are rms voltages in V unless the name ends in _pct or _f.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - vbe_rms
     - the VBE unit's bottom plate in p1, real load on the emitter, without the OTA
   * - dvbe_rms
     - dVBE of the group of sixteen at their bottom plates in p1, without the OTA
   * - ota_input_rms
     - the OTA's noise at the summing nodes in p2 (input-referred, closed-loop band)
   * - ota_rms
     - the OTA's noise of a cycle at the output, both phases, through 17/8
   * - top_switch_rms
     - the summing-node switches' noise of a cycle at the output
   * - ktc_unit_rms, ktc_sixteen_rms, ktc_cint_rms
     - sqrt(kT/C) of one unit, sixteen units and Cint
   * - ktc_output_rms
     - the kT/C charges of one cycle through Cint, for comparison
   * - frontend_dvbe_cycle_rms, frontend_vbe_cycle_rms
     - the front end's noise of each kind of cycle at the output
   * - total_dvbe_cycle_rms, total_vbe_cycle_rms
     - the whole noise of each kind of cycle at the output
   * - frontend_*_poly_bias_pct, _switch_pct, _pnp_pct, _other_pct
     - shares of the front end's power: the bias's poly resistors, MOS switches, PNPs, the rest
   * - unit_capacitor_f, cint_f
     - one sampling unit and Cint at the corner (F)

A MOS device counts as a switch when its gate sits within 50 mV of a rail at the operating point.
That takes in the bias's trim switches, the units' steering switches and every switch of scnet.
noise_devices.csv in the run folder lists each device's part of the front end.

The bench fails when ngspice fails, a raw file is missing or garbled, a spectrum holds nan or
negative densities, the devices' noise misses ngspice's total by more than 1 %, or a figure is
not a positive number. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and the
check on the spectra would catch one, but the circuit has none. Run the bench under signoff,
because the kit's models expect the ngbehavior=hsa of its ngspice setup. Without it the
capacitors come out about 1 % off.

Results
-------

``signoff sim`` of the bench at each corner, units and pnp_pair extracted from their layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow, cold
     - Fast, hot
   * - total_dvbe_cycle_rms
     - 0.83 mV
     - 0.70 mV
     - 0.98 mV
   * - total_vbe_cycle_rms
     - 0.83 mV
     - 0.70 mV
     - 0.98 mV
   * - ota_rms
     - 0.63 mV
     - 0.55 mV
     - 0.76 mV
   * - frontend_dvbe_cycle_rms
     - 0.50 mV
     - 0.40 mV
     - 0.58 mV
   * - top_switch_rms
     - 0.19 mV
     - 0.17 mV
     - 0.22 mV
   * - vbe_rms, dvbe_rms
     - 282 uV, 176 uV
     - 219 uV, 138 uV
     - 333 uV, 203 uV
   * - ota_input_rms
     - 194 uV
     - 173 uV
     - 234 uV
   * - ktc_unit_rms, ktc_sixteen_rms, ktc_cint_rms
     - 278, 70, 98 uV
     - 228, 57, 81 uV
     - 335, 84, 119 uV
   * - ktc_output_rms
     - 0.29 mV
     - 0.24 mV
     - 0.35 mV
   * - Front end (dVBE cycle): bias poly resistors, switches, PNPs, rest
     - 0.5, 71.9, 14.6, 13.0 %
     - 0.5, 72.7, 13.7, 13.1 %
     - 0.5, 73.6, 14.2, 11.8 %

The OTA makes most of the noise. In the front end the switches dominate, and the bias's poly
resistors make little because their noise moves both emitters alike and leaves dVBE.
