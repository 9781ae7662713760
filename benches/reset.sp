* Mastif reset: the bias's discharge after en falls, and its restart after low pulses of several widths

* the bias is no part of the drawn core, so the deck brings its netlist along
.include $ROOT/build/xschem/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param toff=5u tlow_ns=20000

* en through a source impedance and the controller's bias_en driver
vsup vdd 0 {vdd}
ven en_source 0 pwl(0 {vdd} {toff} {vdd} {toff+5n} 0 {toff+tlow_ns*1n} 0 {toff+tlow_ns*1n+5n} {vdd})
xren en_source en 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xenable en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2

* front end at trim code 8 with unit 0 on ea, emitter currents through 0 V probes
xbias vdd 0 bias_en t0 t1 t2 t3 vpb vpc ibota vcm bias_ok bias
xunits vdd 0 vpb vpc s0 0 0 0 0 0 0 eau ebu units
xpnp ea eb 0 pnp_pair
vprobea eau ea 0
vprobeb ebu eb 0
xrt0 t0 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt1 t1 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt2 t2 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt3 vdd t3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs0 vdd s0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1

* loads: the OTA's tail mirror, the sampling capacitors and the controller's reset gate
xota ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xca ea 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcb eb 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xok bias_ok 0 0 vdd vdd ok_load sky130_fd_sc_hd__inv_1

.options method=gear
.nodeset v(vpb)=0.5

.save v(vdd) v(en) v(bias_ok) v(xbias.x) i(vprobea) i(vprobeb)
.control
* The first run holds en low for 20 us and gives the discharge. The bias is taken as discharged
* when the emitter current is under 1 % of its settled value, bias_ok is low and the start-up
* node x is back within 10 % of vdd, ready to kick the next start.
foreach low 20000 3000 1000 300 100
  alterparam tlow_ns = $low
  reset
  let tstop = 30u + $low * 1n
  tran 10n $&tstop 0 20n
  let vhalf = v(vdd)[0] / 2
  let vkick = 0.9 * v(vdd)[0]
  let itotal = abs(i(vprobea)) + abs(i(vprobeb))
  meas tran i_on avg itotal from=4u to=5u
  meas tran t_fall when v(en)=$&vhalf fall=1
  meas tran t_rise when v(en)=$&vhalf rise=1
  let t_from = t_fall
  let t_to = t_rise
  let late = (itotal gt 0.01 * i_on) * (time gt t_from) * (time lt t_to) * time

  if $low = 20000
    meas tran t_ok when v(bias_ok)=$&vhalf fall=1 td=$&t_from
    meas tran t_kick when v(xbias.x)=$&vkick rise=1 td=$&t_from
    let t_current = vecmax(late) - t_fall
    let discharge_us = t_current * 1e6
    if t_ok - t_fall > t_current
      let discharge_us = (t_ok - t_fall) * 1e6
    end
    if t_kick - t_fall > discharge_us * 1e-6
      let discharge_us = (t_kick - t_fall) * 1e6
    end
    let bias_ok_fall_ns = (t_ok - t_fall) * 1e9
    let current_off_us = t_current * 1e6
    let kick_ready_us = (t_kick - t_fall) * 1e6
    echo "bias_ok_fall_ns = $&bias_ok_fall_ns"
    echo "current_off_us = $&current_off_us"
    echo "kick_ready_us = $&kick_ready_us"
    echo "discharge_us = $&discharge_us"
  end

  * restart: en rising to bias_ok and to the emitter current within 1 % of its settled value
  meas tran t_up when v(bias_ok)=$&vhalf rise=1 td=$&t_to
  let unsettled = (abs(itotal / i_on - 1) gt 0.01) * (time gt t_to) * time
  let restart_ok_us = (t_up - t_rise) * 1e6
  let restart_settled_us = (vecmax(unsettled) - t_rise) * 1e6
  echo "restart_ok_us_low_{$low}ns = $&restart_ok_us"
  echo "restart_settled_us_low_{$low}ns = $&restart_settled_us"
end
.endc
.end
