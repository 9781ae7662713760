* Mastif converting: supply current averaged over ten cycles after wake-up

.param ten=1u en_level={vdd} toff=1
.include $ROOT/build/ctrl/mastif_ctrl.spice
.include $ROOT/benches/mastif_tb.spice

.save i(vsup) v(vdd) v(xdut.int_rst)
.control
tran 1n 28u 0 5n
let idd = -i(vsup)
* the controller leaves reset near 14 us; ten cycles after it
let vhalf = v(vdd)[0] / 2
meas tran t_run when v(xdut.int_rst)=$&vhalf fall=1
let t_start = t_run + 2u
let t_stop = t_run + 12u
meas tran idd_avg avg idd from=$&t_start to=$&t_stop
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
