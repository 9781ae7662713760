* two slices, a direct unit and Cint, as the netlist reader sees scnet
.subckt slice vss vsel bus sump
XC1 sump bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XM1 bot vsel bus vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
.ends

.subckt net vss vsel0 vsel1 sump sumn outp outn
x0 vss vsel0 bus sump slice
x1 vss vsel1 bus sump slice
XC2 sump bus sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC3 cint_p outn sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1 m=1
XC4 cint_n outp sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1 m=1
XR1 sumn vss vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
C5 bus vss 20f m=1
.ends
