Error and noise model
=====================

The model in ``model/mastif_model`` follows the modulator cycle by cycle, with the front end's
VBE and dVBE in each DEM state and the integrator's steps as the benches measure them. It runs
thousands of conversions at once as numpy arrays, so that a sweep of temperature, trim codes,
mismatch samples and noise repeats takes well under a second each.

Charge balance
--------------

A dVBE cycle (bit 0) moves sixteen units of dVBE into Cint and raises the differential output
by 4 dVBE, since sixteen units work against eight on each side. A VBE cycle (bit 1) moves one unit
of VBE the other way and lowers the output by VBE/4. Over a conversion of N = 4096 cycles the
output stays bounded, so the N0 dVBE cycles and the N1 VBE cycles balance::

   N0 * 4 dVBE = N1 * VBE / 4
   mu = N1 / N = 16 dVBE / (VBE + 16 dVBE)

The count output is N1. mu is about 0.40 at -40 C and 0.62 at 100 C, and the temperature is
read with one cubic in mu for every part and a digital offset of each part's own.

The loop with DEM
-----------------

In each cycle the comparator decides on the output held from the cycle before, and a positive
output asks for a VBE cycle. The first cycle after reset integrates dVBE. Every step is scaled by
one of four gains, chosen by the kind of the cycle and the kind of the cycle before it, because
the sampling buses keep what the cycle before left on them. The held output adds eps times itself,
and a step that does not depend on the bit adds the offset::

   V[n+1] = V[n] + eps V[n] + offset + g(0, b[n-1]) 4 dVBE[s]          (bit 0)
   V[n+1] = V[n] + eps V[n] + offset - g(1, b[n-1]) w[k] VBE[s] / 4    (bit 1)

The DEM state s runs through twelve values, the pointer (0 to 5) picking the unit that feeds the
small emitter and the swap bit exchanging the roles of Qa and Qb. The pointer steps only after a
dVBE cycle and the swap bit toggles when the pointer wraps, so every unit and both PNP roles
appear equally often in the dVBE cycles whatever the bitstream. The VBE unit k (0 to 15) steps
after each VBE cycle, and w[k] is its capacitance over the mean of the sixteen, so the dVBE step
carries the mean weight, which is 1. ``run_conversions`` runs this loop for many parts at once,
and a test holds it equal to ``loop.run_loop`` bit for bit.

Residue correction
------------------

The output after the last cycle holds what the count could not. Since it stays within
(-VBE/4, 4 dVBE], the count alone is off by between -mu and 1 - mu LSB, and adding it back gives
the loop's own density without quantization::

   mu = N1 / N + V[N] / (N (4 dVBE + VBE / 4))

This residue-corrected mu is used wherever a figure must not carry the quantization, for example
when the line is chosen or when two parts are compared.

Front end and integrator over temperature
-----------------------------------------

``FrontEndFigures`` holds VBE and dVBE by trim code, temperature and DEM state, from operating
points of the front end at five or more temperatures from -40 to 100 C, and takes values in
between from a cubic spline. ``IntegratorFigures`` holds the four gains, eps and the offset at
-40, 30 and 100 C and interpolates them linearly. An integrator error that appears only when hot
must not be applied at 30 C, or the trim would take most of it away.

Where no operating points exist yet, ``front_end_from_equations`` builds the front end from the
kit's PNP law, in which a current going as T^m gives::

   VBE(T) = (T/T0) VBE(T0) + EG (1 - T/T0) - (XTI - m) (kT/q) ln(T/T0)

with T0 at 30 C, XTI = 5 and EG = 1.125 from the kit's pnp_05v5 model. A trim code scales the
current and adds (kT/q) ln of its scale. Unit currents and a saturation current mismatch between
Qa and Qb can be given per state. The kit draws XTI along with Is, so the mismatch in dVBE grows
as 1 + 5 ln(T/303 K) times its value at 30 C and is not PTAT.

Trim and read-out
-----------------

Every part is read with the same cubic around mu0::

   T = 30 + a1 x + a2 x^2 + a3 x^3 + d,   x = mu - mu0

A part is trimmed once at 30 C, in two parts. It converts once at each of the sixteen codes and
keeps the code whose reading is nearest 30.00 C, and the digital offset d = 30.00 - P(mu) at that
code, rounded to 0.01 C, takes out the rest. ``accuracy`` takes mu for d from the residue-corrected
mu at the kept code, which stands for the mean of the tester's conversions, and returns d with the
code. Its error is then read on a 0.05 C grid from -40 to 100 C, which lands on the simple fractions
of mu where the bitstream is periodic, and the peak of the error is what the inaccuracy row takes.

The cubic is chosen once by ``choose_readout`` from the nominal part at code 8. mu0 is that part's
residue-corrected mu at 30 C, so it reads exactly 30 C there, and a1 to a3 give the least peak
error over the grid. That is a minimax fit, which ``fit_readout`` solves exactly as a linear
programme in the coefficients and the peak. x is scaled to at most 1 inside it, so that the
powers of x, down to 1e-3 for the cube, enter the programme at similar sizes. The order is a parameter
from 1 to 5. With order 1 the same code gives the straight line that was used before, which can
only tilt about 30 C and so leaves the mostly even bow of VBE one-sided. For the nominal part
from the kit's PNP law that line leaves 0 C at 30 C and -0.50 C at both ends
(test_nominal_part_bows_one_way_with_equal_ends), the quadratic about +-0.024 C and the cubic
less than 0.002 C. For the accuracy bench's nominal part at 1e0862f the figures are -0.40 to
+0.01 C, +-0.037 C and +-0.030 C (make readout, residue-corrected).

``tools/readout_line.py`` writes mu0 and the coefficients to ``fixed_readout.py``. The committed
cubic comes from the part.json that the accuracy bench writes for the typical corner without
mismatch (``make readout``). The tool needs only ``--part`` and prints the nominal part's readings
at every code, its code and offset, and the peak errors of the lower orders.

Noise and resolution
--------------------

Noise that reaches the output in a cycle is integrated with the signal and ends in the count, so a
conversion carries the sum of N samples. For a per-cycle rms of sigma the reading spreads by::

   sigma_T = A sigma / (sqrt(N) (4 dVBE + VBE / 4))

and quantization adds one LSB (A/N, 0.157 C near 30 C) spread evenly, which is LSB/sqrt(12) rms.
Here A is the slope of the read-out at the part's mu, which for the cubic is 1.6 % less at -40 C
than at 30 C. ``resolution`` runs 200 seeded conversions at each temperature, spread over one LSB
at that slope so that the quantization is sampled too, and reports the worst rms about the mean.
With no noise it gives 0.045 C, which is LSB/sqrt(12).

``cycle_noise`` turns the figures of a .noise run into the output noise of a dVBE cycle and a VBE
cycle. The sampled noise of dVBE reaches the output times 4 and that of VBE times 1/4. The OTA's
input-referred noise sees the gain 1 + 17/8, because all seventeen units stay on the summing node.
Each side's sampling units leave kT/C in each phase and Cint leaves kT/Cint when its switch opens.
``mean_cycle_noise`` weights the two kinds by how often they come, for a single rms per cycle.

Findings of the plan review
---------------------------

Three findings of doc/design_review.rst are held by tests in
``model/tests/test_review_findings.py``. The figures below come from the model with the inputs
of those tests, at 52b2245 with the cubic and the two-part trim.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Row
     - Inputs
     - With the design's rule
     - Without it
   * - 1
     - Six unit currents with sigma 1 %, 30 seeded samples, mu swept by +-0.003 around 1/2, 1/3
       and 2/3
     - Peak error at most 0.011 C at 1/2 and 2/3 and 0.027 C at 1/3, inside the 0.05 C budget
     - A pointer that steps every cycle gives 0.94 C at mean + 3 sigma at 1/2, where the loop
       holds mu at 1/2 on units 0, 2, 4 or 1, 3, 5
   * - 2
     - Is of Qa 0.5 % above Qb at 30 C, trimmed at 30 C
     - The twelve states move the error by less than 0.01 C
     - Six states of one role move it by -0.49 C at -40 C and +0.28 C at 100 C, after a trim to
       code 10 and an offset of -0.07 C
   * - 7
     - Nominal part, one conversion, 20 to 40 C in steps of 0.002 C
     - Peak quantization error 0.082 C, about half an LSB
     -

The locked pointer of row 1 does not read wrong everywhere near 1/2. The loop slips between the
two halves of the units, so the error appears within a band of mu around 1/2 as wide as the
mismatch between the halves, and the test sweeps mu across that band.
