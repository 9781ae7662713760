* Mastif front end: DEM-averaged emitter current ratio at trim code 8

* the bias is no part of the drawn core, so the deck brings its netlist along
.include $ROOT/build/xschem/bias.spice

.param ptr=0 role=0

vsup vdd 0 {vdd}
xbias vdd 0 en t0 t1 t2 t3 vpb vpc ibota vcm bias_ok bias
xunits vdd 0 vpb vpc s0 s1 s2 s3 s4 s5 sw eau ebu units
xpnp ea eb 0 pnp_pair

* emitter currents: 0 V probes, since an extracted pnp_pair renames its devices
vprobea eau ea 0
vprobeb ebu eb 0

* OTA bias diode
xota ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'

* sampling capacitors on the emitters
xca ea 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcb eb 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* logic levels through 1 kOhm
ven en_d 0 {vdd}
vt0 t0_d 0 0
vt1 t1_d 0 0
vt2 t2_d 0 0
vt3 t3_d 0 {vdd}
vs0 s0_d 0 {ptr == 0 ? vdd : 0}
vs1 s1_d 0 {ptr == 1 ? vdd : 0}
vs2 s2_d 0 {ptr == 2 ? vdd : 0}
vs3 s3_d 0 {ptr == 3 ? vdd : 0}
vs4 s4_d 0 {ptr == 4 ? vdd : 0}
vs5 s5_d 0 {ptr == 5 ? vdd : 0}
vsw sw_d 0 {role * vdd}
xren en_d en 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt0 t0_d t0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt1 t1_d t1 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt2 t2_d t2 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrt3 t3_d t3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs0 s0_d s0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs1 s1_d s1 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs2 s2_d s2 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs3 s3_d s3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs4 s4_d s4 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrs5 s5_d s5 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrsw sw_d sw 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1

.control
let lnsum = 0
let vbesum = 0
let dvbesum = 0
let states = 0
let bad = 0

foreach r 0 1
  foreach p 0 1 2 3 4 5
    alterparam role = $r
    alterparam ptr = $p
    reset
    op

    * emitter currents into the PNPs
    let ia = i(vprobea)
    let ib = i(vprobeb)
    if $r = 0
      let ismall = ia
      let ilarge = ib
      let esmall = v(ea)
      let elarge = v(eb)
    else
      let ismall = ib
      let ilarge = ia
      let esmall = v(eb)
      let elarge = v(ea)
    end
    if ismall < 1e-7 or ilarge < 1e-7
      let bad = bad + 1
    else
      let lnsum = lnsum + ln(ilarge / ismall)
      let vbesum = vbesum + esmall
      let dvbesum = dvbesum + elarge - esmall
      let states = states + 1
    end
  end
end

if bad = 0
  let dem_ratio = exp(lnsum / states)
  let vbe_small = vbesum / states
  let dvbe = dvbesum / states
  echo "dem_ratio = $&dem_ratio"
  echo "vbe_small = $&vbe_small"
  echo "dvbe = $&dvbe"
else
  echo "ratio: $&bad states without emitter current"
end
.endc
.end
