* Mastif wake-up: en rising to a settled bias and the first valid comparator decision
* The controller is the RTL co-simulated in Icarus behind kit-cell pin buffers; its figure is the
* bias settling and eight clock cycles. The power and standby benches keep the kit-cell controller.

.param ten=1u en_level={vdd} toff=1
* Largest time step, trtol = 1 and breakpoints every 0.5 ns through the p1 edges, as in the
* conversion bench, so that the phase generator's edges are resolved where the controller samples.
.param tmax=5n
.csparam tmax_step={tmax}
.options trtol=1
.options klu
.include $ROOT/benches/edge_steps.spice
.include $ROOT/build/ctrl/mastif_ctrl_cosim.spice
.include $ROOT/benches/mastif_tb.spice


.save v(vdd) v(en) v(xdut.xfe.vpb) v(xdut.gck) v(xdut.int_rst) v(xdut.bias_ok)
.control
* The first decision comes near 13 us at every corner (t_run near 12.05 us). The run stops at
* 15 us, so a wake-up later than about 14 us fails to measure and fails the row, short of the
* 20 us limit; that costs a third less than running to 22 us.
tran 1n 15u 0 $&tmax_step
* waveforms for the datasheet's wake-up plot (tools/plot_wakeup.py)
wrdata wakeup.data v(en) v(xdut.xfe.vpb) v(xdut.bias_ok) v(xdut.int_rst) v(xdut.gck)
* 1 % of a weak-inversion unit current is 0.34 mV on vpb (n = 1.3)
meas tran vpb_final find v(xdut.xfe.vpb) at=15u
let vpb_error = abs(v(xdut.xfe.vpb) - vpb_final)
let unsettled = (vpb_error gt 0.34m) * time
let t_bias = vecmax(unsettled)
* the first decision that counts is the first strobe after an integrating cycle with the bias settled
let vhalf = v(vdd)[0] / 2
meas tran t_run when v(xdut.int_rst)=$&vhalf fall=1
let t_from = t_run
if t_bias > t_run
  let t_from = t_bias
end
meas tran t_decide when v(xdut.gck)=$&vhalf rise=1 td=$&t_from
let t_wake_us = (t_decide - 1u) * 1e6
let t_bias_us = (t_bias - 1u) * 1e6
echo "t_bias_us = $&t_bias_us"
echo "t_wake_us = $&t_wake_us"
.endc
.end
