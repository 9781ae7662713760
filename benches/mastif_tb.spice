* Mastif testbench circuit: supply, 1 MHz clock, enable, trim code 8, output loads

.include $ROOT/spice/frontend.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/mastif.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsup vdd 0 {vdd}
xdut vdd 0 clk en trim0 trim1 trim2 trim3 bs count0 count1 count2 count3 count4 count5 count6
+ count7 count8 count9 count10 count11 count12 ready mastif

* clock and enable with real edges through a source impedance
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
xrclk clk_source clk 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
ven en_source 0 pwl(0 0 {ten} 0 {ten+5n} {en_level} {toff} {en_level} {toff+5n} 0)
xren en_source en 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1

* trim code 8
xrtrim0 0 trim0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrtrim1 0 trim1 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrtrim2 0 trim2 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrtrim3 vdd trim3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1

* output loads: a 0.2 pF route (MIM, 10 x 10 um) and the next stage's gate on every pin
xroutebs bs 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadbs bs 0 0 vdd vdd bs_load sky130_fd_sc_hd__inv_1
xrouteready ready 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadready ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
xroute0 count0 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload0 count0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xroute1 count1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload1 count1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xroute2 count2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload2 count2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xroute3 count3 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload3 count3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xroute4 count4 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload4 count4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xroute5 count5 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload5 count5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
xroute6 count6 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload6 count6 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
xroute7 count7 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload7 count7 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1
xroute8 count8 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload8 count8 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_1
xroute9 count9 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload9 count9 0 0 vdd vdd load9 sky130_fd_sc_hd__inv_1
xroute10 count10 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload10 count10 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_1
xroute11 count11 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload11 count11 0 0 vdd vdd load11 sky130_fd_sc_hd__inv_1
xroute12 count12 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xload12 count12 0 0 vdd vdd load12 sky130_fd_sc_hd__inv_1
