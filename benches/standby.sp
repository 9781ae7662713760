* Mastif standby: en low with the clock running, supply current late in a transient

* en is high for two clock cycles first, so every latch has been clocked as it would be on chip
.param ten=0.5u en_level={vdd} toff=2.6u
.include $ROOT/build/ctrl/mastif_ctrl.spice
.include $ROOT/benches/mastif_tb.spice

.save i(vsup)
.control
* Steps up to 10 ns: with en low only the clock input moves, and its edges are breakpoints of
* the clock source, so the truncation-error control takes short steps through them
tran 10n 14u
let idd = -i(vsup)
* bias, OTA and phases take a few microseconds to discharge after en falls
meas tran idd_avg avg idd from=9u to=14u
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
