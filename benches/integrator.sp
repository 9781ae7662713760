* Mastif integrator: step per cycle for dVBE and VBE, front end to comparator

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/modulator.spice

vsup vdd 0 {vdd}

* front end at trim code 8, unit 0 small, no swap
xfront vdd 0 en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb ibota vcm bias_ok
+ frontend
xrhigh vdd high 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrlow low 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
vhigh en high 0
vtrim3 trim3 high 0
vsel0 sel0 high 0
vsel3 vsel3 high 0
vlow0 trim0 low 0
vlow1 trim1 low 0
vlow2 trim2 low 0
vlow3 sel1 low 0
vlow4 sel2 low 0
vlow5 sel3 low 0
vlow6 sel4 low 0
vlow7 sel5 low 0
vlow8 swap low 0

* modulator, VBE unit 3
xmod vdd 0 ea eb swap bs int_rst gck low low low vsel3 low low low low low low low low low low low low
+ ibota vcm cmp p1 modulator
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1
xloadp1 p1 0 0 vdd vdd p1_load sky130_fd_sc_hd__inv_1

* clock and control through kit buffers: the bias settles for 4 us, then one reset cycle,
* two cycles with bs = 0, four with bs = 1 and two with bs = 0, so that each output stays
* within 0.2 V of vcm; bs changes at gck falling
vclk clk 0 pulse(0 {vdd} 4u 1n 1n 499n 1u)
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vbs bsin 0 pwl(0 0 7.5u 0 7.501u {vdd} 11.5u {vdd} 11.501u 0)
xbclk clk 0 0 vdd vdd gck sky130_fd_sc_hd__buf_2
xbrst rst 0 0 vdd vdd int_rst sky130_fd_sc_hd__buf_2
xbbs bsin 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2

.tran 1n 13.01u

.control
run
let vd = v(xmod.outp) - v(xmod.outn)

* integrator output at the end of each p2, cycles 0 to 8
* A failed measure keeps the value set here, so every figure is withheld then.
let missing = -1000
let k = 0
while k < 9
  let tend = 4.998u + k*1u
  let vend_$&k = missing
  meas tran vend_$&k find vd at=$&tend
  let k = k + 1
end

* emitters at the end of p1 and p2 of a dVBE cycle and of a VBE cycle
let ea_p1_d = missing
let eb_p1_d = missing
let ea_p2_d = missing
let eb_p2_d = missing
let ea_p1_v = missing
let ea_p2_v = missing
meas tran ea_p1_d find v(ea) at=6.498u
meas tran eb_p1_d find v(eb) at=6.498u
meas tran ea_p2_d find v(ea) at=6.998u
meas tran eb_p2_d find v(eb) at=6.998u
meas tran ea_p1_v find v(ea) at=10.498u
meas tran ea_p2_v find v(ea) at=10.998u

let failed = 0
foreach name vend_0 vend_1 vend_2 vend_3 vend_4 vend_5 vend_6 vend_7 vend_8 ea_p1_d eb_p1_d ea_p2_d eb_p2_d ea_p1_v ea_p2_v
  if $name = missing
    let failed = 1
  end
end
if failed
  echo "integrator: a measure failed"
  quit 1
end

let step_dvbe = (vend_2 - vend_0 + vend_8 - vend_6)/4
let step_vbe = (vend_6 - vend_2)/4
let dvbe = (eb_p1_d + eb_p2_d - ea_p1_d - ea_p2_d)/2
let vbe_small = (ea_p1_v + ea_p2_v)/2
let ratio_dvbe = step_dvbe/(4*dvbe)
let ratio_vbe = -step_vbe/(vbe_small/4)
echo "step_dvbe = $&step_dvbe"
echo "step_vbe = $&step_vbe"
echo "vbe_small = $&vbe_small"
echo "dvbe = $&dvbe"
echo "ratio_dvbe = $&ratio_dvbe"
echo "ratio_vbe = $&ratio_vbe"
print vend_0 vend_1 vend_2 vend_3 vend_4 vend_5 vend_6 vend_7 vend_8
.endc
.end
