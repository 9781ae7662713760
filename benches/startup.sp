* Mastif bias: dead start by supply ramp and by bias_en, against the settled operating point

* the bias is no part of the drawn core, so the deck brings its netlist along
.include $ROOT/build/xschem/bias.spice

.param settled=1
.param ramp=1m ton=20u

* start by a supply ramp with bias_en tied high
vsupa vdda 0 pwl(0 {settled*vdd} {ramp} {vdd})
xbiasa vdda 0 ena ta0 ta1 ta2 ta3 vpba vpca ibotaa vcma oka bias
xunitsa vdda 0 vpba vpca sa0 0 0 0 0 0 0 eaua ebua units
xpnpa eaa eba 0 pnp_pair
* emitter current: 0 V probe, since an extracted pnp_pair renames its devices
vprobea eaua eaa 0
vprobeab ebua eba 0
xra1 vdda ena 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xra2 vdda ta3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xra3 vdda sa0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xra4 ta0 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xra5 ta1 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xra6 ta2 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xotaa ibotaa ibotaa vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xcaa eaa 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcba eba 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* start by a bias_en edge with the supply up
vsupb vddb 0 {vdd}
venb enb_d 0 pwl(0 {settled*vdd} {ton} {settled*vdd} {ton+5n} {vdd})
xbiasb vddb 0 enb tb0 tb1 tb2 tb3 vpbb vpcb ibotab vcmb okb bias
xunitsb vddb 0 vpbb vpcb sb0 0 0 0 0 0 0 eaub ebub units
xpnpb eab ebb 0 pnp_pair
vprobeb eaub eab 0
vprobebb ebub ebb 0
xrb1 enb_d enb 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrb2 vddb tb3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrb3 vddb sb0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrb4 tb0 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrb5 tb1 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrb6 tb2 0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xotab ibotab ibotab vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xcab eab 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcbb ebb 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* Gear integration: trapezoidal ringing on the PNP currents reads as a false error of several percent
.options method=gear

.nodeset v(vpba)=0.5 v(vpbb)=0.5

.save i(vprobea) i(vprobeb)
.save v(oka) v(okb)

.control
* settled operating point
op
let iref_a = i(vprobea)
let iref_b = i(vprobeb)
set iref_a = $&iref_a
set iref_b = $&iref_b

* dead start
alterparam settled = 0
reset
tran 0.1u 1.05m 0 0.5u
let ia = i(vprobea)
let ib = i(vprobeb)
let err_a = 100 * (ia / $iref_a - 1)
let err_b = 100 * (ib / $iref_b - 1)
let late_b = (abs(err_b) gt 1) * time

* a failed measure leaves the out-of-range preset in place
let err_ramp_pct = 1000
let err_enable_pct = 1000
meas tran err_ramp_pct find err_a at=1.04m
meas tran err_enable_pct find err_b at=60u

let t_settle_us = (vecmax(late_b) - 20u) * 1e6
let bias_error_pct = err_ramp_pct
if abs(err_enable_pct) > abs(err_ramp_pct)
  let bias_error_pct = err_enable_pct
end
echo "t_settle_us = $&t_settle_us"
echo "bias_error_pct = $&bias_error_pct"
.endc
.end
