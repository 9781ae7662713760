* comparator: decisions from +-1 to +-50 mV after a decision of each sign, slowest decision time

.param vcm={vdd/2} tmax=0.2n
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the comparator has a supply of its own for its current
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdda vdda 0 {vdd}

* OTA outputs in the hold phase. An .ac run of the stability bench's CDS configuration at typical
* gives a half-circuit output impedance of 17 kOhm up to a few MHz that turns capacitive (about
* 300 fF) above 40 MHz. The CMFB holds the outputs at vcm, which the bias cell sets to vdd/2.
* Decisions: -50 mV to set the latch, then +a, +a, -a, -a for a = 50, 20, 5, 2 and 1 mV, so every
* amplitude follows a decision of each sign. The input moves 300 ns before each strobe.
Vp srcp 0 pwl(
+ 0u {vcm-0.025} 1.7u {vcm-0.025} 1.702u {vcm+0.025} 3.7u {vcm+0.025} 3.702u {vcm-0.025}
+ 5.7u {vcm-0.025} 5.702u {vcm+0.01} 7.7u {vcm+0.01} 7.702u {vcm-0.01}
+ 9.7u {vcm-0.01} 9.702u {vcm+0.0025} 11.7u {vcm+0.0025} 11.702u {vcm-0.0025}
+ 13.7u {vcm-0.0025} 13.702u {vcm+0.001} 15.7u {vcm+0.001} 15.702u {vcm-0.001}
+ 17.7u {vcm-0.001} 17.702u {vcm+0.0005} 19.7u {vcm+0.0005} 19.702u {vcm-0.0005})
Vn srcn 0 pwl(
+ 0u {vcm+0.025} 1.7u {vcm+0.025} 1.702u {vcm-0.025} 3.7u {vcm-0.025} 3.702u {vcm+0.025}
+ 5.7u {vcm+0.025} 5.702u {vcm-0.01} 7.7u {vcm-0.01} 7.702u {vcm+0.01}
+ 9.7u {vcm+0.01} 9.702u {vcm-0.0025} 11.7u {vcm-0.0025} 11.702u {vcm+0.0025}
+ 13.7u {vcm+0.0025} 13.702u {vcm-0.001} 15.7u {vcm-0.001} 15.702u {vcm+0.001}
+ 17.7u {vcm+0.001} 17.702u {vcm-0.0005} 19.7u {vcm-0.0005} 19.702u {vcm+0.0005})
XRp srcp outp vss sky130_fd_pr__res_high_po W=0.35 L=16 mult=1 m=1
XRn srcn outn vss sky130_fd_pr__res_high_po W=0.35 L=16 mult=1 m=1
XCp outp vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XCn outn vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

* gck from a kit clock buffer, strobe from the phase generator as in the macro
Vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
XRclk clk_src clk vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
Xgck clk vss vss vdd vdd gck sky130_fd_sc_hd__clkbuf_1
Xphases vdd vss gck p1 p1e p2 p2e strobe phases

* cmp goes to B1 of the controller's o311a cell, its other inputs enabling it
Xcmp vdda vss outp outn strobe cmp comparator
Xctrl vdd vdd vdd cmp vdd vss vss vdd vdd ctrl_out sky130_fd_sc_hd__o311a_1

* Regeneration needs trtol = 1 and a step bound. With 2 ns steps a 1 mV decision at typical
* flipped when only a supply source was added; at 0.02 ns every sign stays and the slowest
* decision moves by under 0.1 ns. With the 0.2 ns bound alone the four 1 mV decisions went wrong
* at fast_hot_1v7 and all were right at 0.02 ns, so breakpoints every 20 ps run from 3 to 30 ns
* after each clock edge, through the strobe (5 to 12 ns at the corners) and the regeneration.
.options trtol=1
.include $ROOT/benches/strobe_steps.spice
.tran {tmax/2} 21.6u 0 {tmax}
.save i(vdda) v(vdd) v(outp) v(outn) v(strobe) v(cmp) v(xcmp.s1) v(xcmp.s2)

.control
set num_threads=1
run
rusage traniter trantime

compose amplitude values 50m 20m 5m 2m 1m
let vd = v(outp) - v(outn)
let half = v(vdd)[0]/2
let high = 1.8*half
let low = 0.2*half
let wrong = 0
let failed = 0
let t_decide_ns = 0
let t_1mv_ns = 0
let kick_mv = 0
let idd_avg = 1
meas tran idd_avg avg i(vdda) from=1u to=21u
if idd_avg gt 0.5
  let failed = failed + 1
end
let idd_ua = -1e6*idd_avg
let previous = -1

let k = 0
while k lt 21
  let group = floor((k - 1)/4)
  let a = -50m
  if k gt 0
    let a = amplitude[group]*(1 - 2*((k - 1 - 4*group) gt 1))
  end
  let tg = 1u + k*1u
  let ta = tg - 50n
  let tr = tg + 400n

  * input at the clock edge
  let vdiff = 1
  meas tran vdiff find vd at=$&tg
  if abs(vdiff - a) gt 0.1*abs(a)
    echo "input at strobe $&k is $&vdiff V, not $&a V"
    let failed = failed + 1
  end

  * levels a quarter of a cycle later
  let vc = -1
  let v1 = -1
  let v2 = -1
  meas tran vc find v(cmp) at=$&tr
  meas tran v1 find v(xcmp.s1) at=$&tr
  meas tran v2 find v(xcmp.s2) at=$&tr
  if (vc lt -0.5) | (v1 lt -0.5) | (v2 lt -0.5)
    let failed = failed + 1
  end
  if a gt 0
    let right = (vc gt high) & (v1 lt low) & (v2 gt high)
  else
    let right = (vc lt low) & (v2 lt low) & (v1 gt high)
  end

  * strobe to the set input of the SR latch, and to cmp where it toggles
  if right
    let ts = -1
    let tset = -1
    meas tran ts when v(strobe)=$&half rise=1 td=$&ta
    if a gt 0
      meas tran tset when v(xcmp.s1)=$&half fall=1 td=$&ts
    else
      meas tran tset when v(xcmp.s2)=$&half fall=1 td=$&ts
    end
    if (ts lt 0) | (tset lt ts)
      let failed = failed + 1
    end
    let t = tset - ts
    if a*previous lt 0
      let tc = -1
      meas tran tc when v(cmp)=$&half cross=1 td=$&ts
      if tc lt ts
        let failed = failed + 1
      end
      if tc - ts gt t
        let t = tc - ts
      end
    end
    let t = 1e9*t

    * differential kick on the OTA outputs
    let tk = ts + 50n
    let vmax = -1
    let vmin = 1
    meas tran vmax max vd from=$&ts to=$&tk
    meas tran vmin min vd from=$&ts to=$&tk
    if (vmax lt -0.5) | (vmin gt 0.5)
      let failed = failed + 1
    end
    let kick = 1e3*(vmax - a)
    if 1e3*(a - vmin) gt kick
      let kick = 1e3*(a - vmin)
    end
    if kick gt kick_mv
      let kick_mv = kick
    end
    echo "strobe $&k, input $&a V: $&t ns, kick $&kick mV"
    if t gt t_decide_ns
      let t_decide_ns = t
    end
    if abs(a) lt 1.5m
      if t gt t_1mv_ns
        let t_1mv_ns = t
      end
    end
  else
    echo "wrong decision at strobe $&k, input $&a V: cmp $&vc V, s1 $&v1 V, s2 $&v2 V"
    let wrong = wrong + 1
  end
  let previous = 2*(vc gt half) - 1
  let k = k + 1
end

* a failed measure leaves the figures unprinted
if failed eq 0
  echo "wrong_decisions = $&wrong"
  echo "t_decide_ns = $&t_decide_ns"
  echo "t_decide_1mv_ns = $&t_1mv_ns"
  echo "kick_mv = $&kick_mv"
  echo "idd_ua = $&idd_ua"
else
  echo "failed_measures = $&failed"
end
.endc

.end
