* stability: loop gain of the integrator and its CMFB, scnet and comparator as the OTA's load

.param cfg_p1=0 cfg_p2=1 cfg_bs=0 vac=1 iac=0 cvac=0 ciac=0

.include $ROOT/spice/frontend.spice

* supply, and a front end for each integrator: bias, vcm and emitters at trim code 8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh high_src 0 {vdd}
XRhigh high_src high vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
Xfe vdd vss high low low low high high low low low low low low ea eb ibota vcm bias_ok frontend
Xfe2 vdd vss high low low low high high low low low low low low ea2 eb2 ibota2 vcm2 bias_ok2 frontend

* static phase levels through 1 kOhm
Vp1 p1_src 0 {cfg_p1*vdd}
Vp2 p2_src 0 {cfg_p2*vdd}
Vbs bs_src 0 {cfg_bs*vdd}
Vstrobe strobe_src 0 {cfg_p1*vdd}
Vsel sel_src 0 {vdd}
Vlow low_src 0 0
XR1 p1_src p1 vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR2 p1_src p1e vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR3 p2_src p2 vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR4 p2_src p2e vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR5 bs_src bs vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR6 strobe_src strobe vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR7 sel_src vsel0 vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XR8 low_src low vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1

* integrator for the differential loop
Xota vdd vss ibota vcm sump sumn oa_p oa_n ota
Xnet vdd vss ea eb low bs low p1 p1e p2 p2e vsel0 low low low low low low low low low low low low low low low
+ sump sumn outp outn scnet
Xcmp vdd vss outp outn strobe cmp comparator
Ccmp cmp vss 5f

* a second integrator for the CMFB loop, its OTA as the two cells so that the loop can be opened
Xamp vdd vss ibota2 sump2 sumn2 ob_p ob_n vbn vcf ota_amp
Xcmfb vdd vss vbn vcm2 senp senn vcf ota_cmfb
Xnet2 vdd vss ea2 eb2 low bs low p1 p1e p2 p2e vsel0 low low low low low low low low low low low low low low low
+ sump2 sumn2 outp2 outn2 scnet
Xcmp2 vdd vss outp2 outn2 strobe cmp2 comparator
Ccmp2 cmp2 vss 5f
Vbp ob_p outp2 0
Vbn ob_n outn2 0
Lholdp2 outp2 sumn2 1e9
Lholdn2 outn2 sump2 1e9

* differential loop break at the outputs, series voltage and shunt current injection
Vmp oa_p oap 0
Vmn oa_n oan 0
Vzp outp oap dc 0 ac {vac}
Vzn outn oan dc 0 ac {-vac}
Izp 0 oap dc 0 ac {iac}
Izn 0 oan dc 0 ac {-iac}

* common-mode loop break at the CMFB sense gates
Vmcp ob_p cjp 0
Vmcn ob_n cjn 0
Vzcp senp cjp dc 0 ac {cvac}
Vzcn senn cjn dc 0 ac {cvac}
Izcp 0 cjp dc 0 ac {ciac}
Izcn 0 cjn dc 0 ac {ciac}

* DC path that holds the summing nodes where the CDS phase leaves them, open at loop frequencies
Lholdp oap sumn 1e9
Lholdn oan sump 1e9

.control
set num_threads=1
set worst = 1000
set cmworst = 1000
set configs = ( cds one sixteen )
set modes = ( dm cm )
foreach k 1 2 3
  set cfg = $configs[$k]
  if $k = 1
    alterparam cfg_p1 = 1
    alterparam cfg_p2 = 0
    alterparam cfg_bs = 0
  end
  if $k = 2
    alterparam cfg_p1 = 0
    alterparam cfg_p2 = 1
    alterparam cfg_bs = 1
  end
  if $k = 3
    alterparam cfg_p1 = 0
    alterparam cfg_p2 = 1
    alterparam cfg_bs = 0
  end
  foreach j 1 2
    set mode = $modes[$j]
    if $j = 1
      alterparam vac = 1
      alterparam iac = 0
      alterparam cvac = 0
      alterparam ciac = 0
      reset
      ac dec 20 10k 1g
      let tv = -v(oap)/v(outp)
      set vplot = $curplot
      alterparam vac = 0
      alterparam iac = 1
      reset
      ac dec 20 10k 1g
      let ti = i(vmp)/i(vzp)
    else
      alterparam vac = 0
      alterparam iac = 0
      alterparam cvac = 1
      alterparam ciac = 0
      reset
      ac dec 20 10k 1g
      let tv = -v(cjp)/v(senp)
      set vplot = $curplot
      alterparam cvac = 0
      alterparam ciac = 1
      reset
      ac dec 20 10k 1g
      let ti = i(vmcp)/i(vzcp)
    end
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let tph = tph - 360*floor((tph[0] + 180)/360)
    let fu = 0
    let phu = -180
    meas ac fu when tmag=1 fall=1
    meas ac phu find tph at=fu
    if fu > 0
      let pm = 180 + phu
    else
      let pm = -1
    end
    echo "pm_{$cfg}_{$mode}_deg = $&pm"
    let fu_mhz = fu/1e6
    echo "fu_{$cfg}_{$mode}_mhz = $&fu_mhz"
    if $j = 1
      if pm < $worst
        set worst = "$&pm"
      end
    else
      if pm < $cmworst
        set cmworst = "$&pm"
      end
    end
  end
end
echo "pm_deg = $worst"
echo "cmfb_pm_deg = $cmworst"
.endc

.end
