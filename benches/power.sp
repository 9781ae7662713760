* Mastif converting: supply current averaged over four cycles after wake-up

.param ten=1u en_level={vdd} toff=1
* Largest time step. The flip-flops' inner nodes hold too little charge for the truncation-error
* control, so a step that jumps across a p1 edge can leave them toggled before the edge (a short
* deck of the controller and the phase generator lost wake counts with trtol = 1 alone). trtol = 1
* and breakpoints every 0.5 ns through the p1 edges of every corner keep the steps short there.
.param tmax=5n
.csparam tmax_step={tmax}
.options trtol=1
* KLU factors this 17 000-equation matrix in 40 % of the time of the default sparse solver
.options klu
.include $ROOT/benches/edge_steps.spice
.include $ROOT/build/ctrl/mastif_ctrl.spice
.include $ROOT/benches/mastif_tb.spice

.save i(vsup) v(vdd) v(xdut.int_rst) v(xdut.xfe.vpb) v(xdut.gck)
.control
tran 1n 17.5u 0 $&tmax_step
let idd = -i(vsup)
* the first integrating cycle starts near 12.05 us at typical; four whole clock cycles from the
* second one on, leaving out the first, which starts from the reset
let vhalf = v(vdd)[0] / 2
meas tran t_run when v(xdut.int_rst)=$&vhalf fall=1
let t_start = t_run + 1u
let t_stop = t_run + 5u
meas tran idd_avg avg idd from=$&t_start to=$&t_stop
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
* wake-up with the kit-cell controller, measured as the wakeup bench does with the co-simulated one
meas tran vpb_final find v(xdut.xfe.vpb) at=17.5u
let vpb_error = abs(v(xdut.xfe.vpb) - vpb_final)
let unsettled = (vpb_error gt 0.34m) * time
let t_bias = vecmax(unsettled)
let t_from = t_run
if t_bias > t_run
  let t_from = t_bias
end
meas tran t_decide when v(xdut.gck)=$&vhalf rise=1 td=$&t_from
let t_wake_us = (t_decide - 1u) * 1e6
echo "t_wake_us = $&t_wake_us"
.endc
.end
