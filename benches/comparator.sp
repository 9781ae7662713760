* comparator: decision time and sign at 1 mV

Vdd vdd 0 {vdd}
Vss vss 0 0

* inputs 1 mV apart around vcm, the sign flips between strobes
* The latch powers up in either state, so the first strobe only sets it.
Vp inp_src 0 pwl(0 0.8995 1.4u 0.8995 1.401u 0.9005 2.4u 0.9005 2.401u 0.8995)
Vn inn_src 0 pwl(0 0.9005 1.4u 0.9005 1.401u 0.8995 2.4u 0.8995 2.401u 0.9005)
XRp inp_src inp vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XRn inn_src inn vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1

* strobe, 1 ns edges through 1 kOhm
Vs strobe_src 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
XRs strobe_src strobe vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1

Xcmp vdd vss inp inn strobe cmp comparator
Cload cmp vss 5f

.control
set num_threads=1
tran 0.1n 3.6u
let t_out1 = 0
let t_out2 = 0
meas tran t_strobe1 when v(strobe)={vdd/2} rise=2
meas tran t_out1 when v(cmp)={vdd/2} rise=1 td=1.9u
meas tran t_strobe2 when v(strobe)={vdd/2} rise=3
meas tran t_out2 when v(cmp)={vdd/2} fall=1 td=2.9u
meas tran v_lo1 find v(cmp) at=1.9u
meas tran v_hi find v(cmp) at=2.9u
meas tran v_lo find v(cmp) at=3.5u
let t1 = 1e9*(t_out1 - t_strobe1)
let t2 = 1e9*(t_out2 - t_strobe2)
let t_decide = t1
if t2 gt t1
  let t_decide = t2
end
let vsup = v(vdd)[0]
let ok = (v_lo1 lt 0.1*vsup)*(v_hi gt 0.9*vsup)*(v_lo lt 0.1*vsup)*(t_out1 gt 0)*(t_out2 gt 0)
echo "t_decide_ns = $&t_decide"
echo "pass_1mv = $&ok"
.endc

.end
