* Mastif trim: one unit's emitter current at each of the sixteen trim codes, and its steps

* The trim sets the unit current by the beta multiplier's resistor. The row asks for a monotonic
* trim whose fifteen steps each lie within +-10 % of their mean. One unit feeds the small emitter
* (DEM pointer 0, role 0) and five the large one, as in a dVBE cycle.

* the bias is no part of the drawn core, so the deck brings its netlist along
.include $ROOT/build/xschem/bias.spice

.param code=0

vsup vdd 0 {vdd}
xbias vdd 0 en t0 t1 t2 t3 vpb vpc ibota vcm bias_ok bias
xunits vdd 0 vpb vpc s0 s1 s2 s3 s4 s5 sw eau ebu units
xpnp ea eb 0 pnp_pair

* emitter currents: 0 V probes, since an extracted pnp_pair renames its devices
vprobea eau ea 0
vprobeb ebu eb 0

* OTA bias diode, as the OTA loads ibota
xota ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'

* logic levels through kit resistors; the trim bits from the code parameter
ven en_d 0 {vdd}
vt0 t0_d 0 {(floor(code / 1) - 2 * floor(code / 2)) * vdd}
vt1 t1_d 0 {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
vt2 t2_d 0 {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
vt3 t3_d 0 {(floor(code / 8) - 2 * floor(code / 16)) * vdd}
vs0 s0_d 0 {vdd}
xren en_d en 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt0 t0_d t0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt1 t1_d t1 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt2 t2_d t2 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt3 t3_d t3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs0 s0_d s0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs1 0 s1 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs2 0 s2 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs3 0 s3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs4 0 s4 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs5 0 s5 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrsw 0 sw 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1

.control
let current = vector(16)
let detector = vector(16)
let bad = 0
let c = 0
while c < 16
  alterparam code = $&c
  reset
  op
  let current[c] = i(vprobea)
  let detector[c] = v(xbias.x)
  if i(vprobea) < 1e-7
    let bad = bad + 1
  end
  let c = c + 1
end

if bad = 0
  let steps = vector(15)
  let k = 0
  while k < 15
    let steps[k] = current[k + 1] - current[k]
    let k = k + 1
  end
  let mean_step = mean(steps)
  let spread = vecmax(abs(steps / mean_step - 1))
  let min_step = vecmin(steps)
  let range = current[15] / current[0]
  let first_percent = 100 * steps[0] / current[0]
  let last_percent = 100 * steps[14] / current[14]
  let k = 0
  while k < 16
    let value = current[k]
    echo "unit_current_code$&k = $&value"
    let k = k + 1
  end
  let detector_max = vecmax(detector)
  echo "trim_step_spread = $&spread"
  echo "startup_detector_v = $&detector_max"
  echo "trim_min_step = $&min_step"
  echo "trim_range = $&range"
  echo "trim_mean_step = $&mean_step"
  echo "trim_first_step_percent = $&first_percent"
  echo "trim_last_step_percent = $&last_percent"
else
  echo "trim_steps: $&bad codes without emitter current"
end
.endc
.end
