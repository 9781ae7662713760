v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 -1175 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 200 -1150 0 0 {name=p3 lab=ea}
C {devices/iopin.sym} 200 -1125 0 0 {name=p4 lab=eb}
C {devices/ipin.sym} 100 -1100 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} 100 -1075 0 0 {name=p6 lab=bs}
C {devices/ipin.sym} 100 -1050 0 0 {name=p7 lab=int_rst}
C {devices/ipin.sym} 100 -1025 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} 100 -1000 0 0 {name=p9 lab=p1e}
C {devices/ipin.sym} 100 -975 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} 100 -950 0 0 {name=p11 lab=p2e}
C {devices/ipin.sym} 100 -925 0 0 {name=p12 lab=vsel0}
C {devices/ipin.sym} 100 -900 0 0 {name=p13 lab=vsel1}
C {devices/ipin.sym} 100 -875 0 0 {name=p14 lab=vsel2}
C {devices/ipin.sym} 100 -850 0 0 {name=p15 lab=vsel3}
C {devices/ipin.sym} 100 -825 0 0 {name=p16 lab=vsel4}
C {devices/ipin.sym} 100 -800 0 0 {name=p17 lab=vsel5}
C {devices/ipin.sym} 100 -775 0 0 {name=p18 lab=vsel6}
C {devices/ipin.sym} 100 -750 0 0 {name=p19 lab=vsel7}
C {devices/ipin.sym} 100 -725 0 0 {name=p20 lab=vsel8}
C {devices/ipin.sym} 100 -700 0 0 {name=p21 lab=vsel9}
C {devices/ipin.sym} 100 -675 0 0 {name=p22 lab=vsel10}
C {devices/ipin.sym} 100 -650 0 0 {name=p23 lab=vsel11}
C {devices/ipin.sym} 100 -625 0 0 {name=p24 lab=vsel12}
C {devices/ipin.sym} 100 -600 0 0 {name=p25 lab=vsel13}
C {devices/ipin.sym} 100 -575 0 0 {name=p26 lab=vsel14}
C {devices/ipin.sym} 100 -550 0 0 {name=p27 lab=vsel15}
C {devices/iopin.sym} 200 -525 0 0 {name=p28 lab=sump}
C {devices/iopin.sym} 200 -500 0 0 {name=p29 lab=sumn}
C {devices/iopin.sym} 200 -475 0 0 {name=p30 lab=outp}
C {devices/iopin.sym} 200 -450 0 0 {name=p31 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l1 lab=swapb}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l2 lab=swap}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l4 lab=vss}
T {mux select complement} 340 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1000 0 0 {name=M2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -970 0 1 {name=l5 lab=swapb}
C {devices/lab_pin.sym} 600 -1000 0 0 {name=l6 lab=swap}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 640 -1000 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1000 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -1030 0 1 {name=l9 lab=rstb}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l10 lab=int_rst}
C {devices/lab_pin.sym} 860 -970 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 -1000 0 1 {name=l12 lab=vss}
T {reset complement} 780 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -1000 0 0 {name=M4
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -970 0 1 {name=l13 lab=rstb}
C {devices/lab_pin.sym} 1040 -1000 0 0 {name=l14 lab=int_rst}
C {devices/lab_pin.sym} 1080 -1030 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 -1000 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -810 0 0 {name=M5
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -840 0 1 {name=l17 lab=p1eb}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l18 lab=p1e}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l20 lab=vss}
T {drives two W=2 pfet gates} 340 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -810 0 0 {name=M6
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -780 0 1 {name=l21 lab=p1eb}
C {devices/lab_pin.sym} 600 -810 0 0 {name=l22 lab=p1e}
C {devices/lab_pin.sym} 640 -840 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 640 -810 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -810 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -840 0 1 {name=l25 lab=p2eb}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l26 lab=p2e}
C {devices/lab_pin.sym} 860 -780 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 860 -810 0 1 {name=l28 lab=vss}
T {drives two W=2 pfet gates} 780 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -810 0 0 {name=M8
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -780 0 1 {name=l29 lab=p2eb}
C {devices/lab_pin.sym} 1040 -810 0 0 {name=l30 lab=p2e}
C {devices/lab_pin.sym} 1080 -840 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1080 -810 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=M9
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l33 lab=ea}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l34 lab=swapb}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l35 lab=e_small}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l36 lab=vss}
T {L=1: low leakage between emitters} 340 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -620 0 0 {name=M10
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l37 lab=ea}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l38 lab=swap}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l39 lab=e_small}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -620 0 0 {name=M11
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -650 0 1 {name=l41 lab=eb}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l42 lab=swap}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l43 lab=e_small}
C {devices/lab_pin.sym} 860 -620 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -620 0 0 {name=M12
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l45 lab=eb}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l46 lab=swapb}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l47 lab=e_small}
C {devices/lab_pin.sym} 1080 -620 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -620 0 0 {name=M13
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -650 0 1 {name=l49 lab=eb}
C {devices/lab_pin.sym} 1260 -620 0 0 {name=l50 lab=swapb}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l51 lab=e_large}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -620 0 0 {name=M14
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l53 lab=eb}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l54 lab=swap}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l55 lab=e_large}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -620 0 0 {name=M15
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -650 0 1 {name=l57 lab=ea}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l58 lab=swap}
C {devices/lab_pin.sym} 1740 -590 0 1 {name=l59 lab=e_large}
C {devices/lab_pin.sym} 1740 -620 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -620 0 0 {name=M16
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -590 0 1 {name=l61 lab=ea}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l62 lab=swapb}
C {devices/lab_pin.sym} 1960 -650 0 1 {name=l63 lab=e_large}
C {devices/lab_pin.sym} 1960 -620 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -430 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l65 lab=sump}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l66 lab=cint_p}
T {Cint unit, 8 x 50 fF} 340 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -430 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l67 lab=sump}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l68 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -430 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l69 lab=sump}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l70 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -430 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l71 lab=sump}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l72 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -430 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l73 lab=sump}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l74 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -430 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -460 0 1 {name=l75 lab=sump}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l76 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -430 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -460 0 1 {name=l77 lab=sump}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l78 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -430 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -460 0 1 {name=l79 lab=sump}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l80 lab=cint_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -240 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l81 lab=sumn}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l82 lab=cint_n}
T {Cint unit, 8 x 50 fF} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -240 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l83 lab=sumn}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l84 lab=cint_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -240 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l85 lab=sumn}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l86 lab=cint_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -240 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l87 lab=sumn}
C {devices/lab_pin.sym} 1060 -210 0 1 {name=l88 lab=cint_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -240 0 0 {name=C13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l89 lab=sumn}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l90 lab=cint_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -240 0 0 {name=C14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l91 lab=sumn}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l92 lab=cint_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -240 0 0 {name=C15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l93 lab=sumn}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l94 lab=cint_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -240 0 0 {name=C16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l95 lab=sumn}
C {devices/lab_pin.sym} 1940 -210 0 1 {name=l96 lab=cint_n}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M17
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l97 lab=cint_p}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l98 lab=p2e}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l99 lab=outn}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l100 lab=vss}
T {W=1/2: 2 kOhm in the loop, injection tracks the output} 340 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -50 0 0 {name=M18
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l101 lab=cint_p}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l102 lab=p2eb}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l103 lab=outn}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -50 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l105 lab=cint_n}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l106 lab=p2e}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -50 0 0 {name=M20
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l109 lab=cint_n}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l110 lab=p2eb}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l111 lab=outp}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -50 0 0 {name=M21
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l113 lab=sump}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l114 lab=p1e}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l115 lab=outn}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l116 lab=vss}
T {W=1/2: fast CDS, small injection} 1220 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -50 0 0 {name=M22
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l117 lab=sump}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l118 lab=p1eb}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l119 lab=outn}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -50 0 0 {name=M23
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l121 lab=sumn}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l122 lab=p1e}
C {devices/lab_pin.sym} 1740 -20 0 1 {name=l123 lab=outp}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -50 0 0 {name=M24
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l125 lab=sumn}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l126 lab=p1eb}
C {devices/lab_pin.sym} 1960 -80 0 1 {name=l127 lab=outp}
C {devices/lab_pin.sym} 1960 -50 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M25
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 110 0 1 {name=l129 lab=sump}
C {devices/lab_pin.sym} 380 140 0 0 {name=l130 lab=int_rst}
C {devices/lab_pin.sym} 420 170 0 1 {name=l131 lab=cint_p}
C {devices/lab_pin.sym} 420 140 0 1 {name=l132 lab=vss}
T {L=0.5: low leakage across Cint} 340 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 140 0 0 {name=M26
L=0.5
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 1 {name=l133 lab=sump}
C {devices/lab_pin.sym} 600 140 0 0 {name=l134 lab=rstb}
C {devices/lab_pin.sym} 640 110 0 1 {name=l135 lab=cint_p}
C {devices/lab_pin.sym} 640 140 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=M27
L=0.5
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 110 0 1 {name=l137 lab=sumn}
C {devices/lab_pin.sym} 820 140 0 0 {name=l138 lab=int_rst}
C {devices/lab_pin.sym} 860 170 0 1 {name=l139 lab=cint_n}
C {devices/lab_pin.sym} 860 140 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 140 0 0 {name=M28
L=0.5
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l141 lab=sumn}
C {devices/lab_pin.sym} 1040 140 0 0 {name=l142 lab=rstb}
C {devices/lab_pin.sym} 1080 110 0 1 {name=l143 lab=cint_n}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l144 lab=vdd}
C {devices/parax_cap.sym} 400 330 0 0 {name=C17 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 400 320 0 1 {name=l145 lab=sump}
T {wire loads} 340 375 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 330 0 0 {name=C18 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 620 320 0 1 {name=l146 lab=sumn}
C {devices/parax_cap.sym} 840 330 0 0 {name=C19 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 840 320 0 1 {name=l147 lab=e_small}
C {devices/parax_cap.sym} 1060 330 0 0 {name=C20 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l148 lab=e_large}
C {devices/parax_cap.sym} 1280 330 0 0 {name=C21 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l149 lab=outp}
C {devices/parax_cap.sym} 1500 330 0 0 {name=C22 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l150 lab=outn}
C {devices/parax_cap.sym} 1720 330 0 0 {name=C23 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l151 lab=p1}
C {devices/parax_cap.sym} 1940 330 0 0 {name=C24 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 1940 320 0 1 {name=l152 lab=p2}
C {devices/parax_cap.sym} 2160 330 0 0 {name=C25 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 2160 320 0 1 {name=l153 lab=bs}
C {devices/parax_cap.sym} 2380 330 0 0 {name=C26 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 2380 320 0 1 {name=l154 lab=ea}
C {devices/parax_cap.sym} 400 520 0 0 {name=C27 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 400 510 0 1 {name=l155 lab=eb}
C {cells/scnet_slice_p.sym} 400 1600 0 0 {name=xp0}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 320 1620 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l158 lab=p1}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l159 lab=p2}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l160 lab=bs}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l161 lab=vsel0}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l162 lab=e_small}
C {devices/lab_pin.sym} 320 1740 0 0 {name=l163 lab=e_large}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l164 lab=sump}
C {cells/scnet_slice_p.sym} 620 1600 0 0 {name=xp1}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 540 1620 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 540 1640 0 0 {name=l167 lab=p1}
C {devices/lab_pin.sym} 540 1660 0 0 {name=l168 lab=p2}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l169 lab=bs}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l170 lab=vsel1}
C {devices/lab_pin.sym} 540 1720 0 0 {name=l171 lab=e_small}
C {devices/lab_pin.sym} 540 1740 0 0 {name=l172 lab=e_large}
C {devices/lab_pin.sym} 700 1600 0 1 {name=l173 lab=sump}
C {cells/scnet_slice_p.sym} 840 1600 0 0 {name=xp2}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 760 1640 0 0 {name=l176 lab=p1}
C {devices/lab_pin.sym} 760 1660 0 0 {name=l177 lab=p2}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l178 lab=bs}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l179 lab=vsel2}
C {devices/lab_pin.sym} 760 1720 0 0 {name=l180 lab=e_small}
C {devices/lab_pin.sym} 760 1740 0 0 {name=l181 lab=e_large}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l182 lab=sump}
C {cells/scnet_slice_p.sym} 1060 1600 0 0 {name=xp3}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 980 1620 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 980 1640 0 0 {name=l185 lab=p1}
C {devices/lab_pin.sym} 980 1660 0 0 {name=l186 lab=p2}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l187 lab=bs}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l188 lab=vsel3}
C {devices/lab_pin.sym} 980 1720 0 0 {name=l189 lab=e_small}
C {devices/lab_pin.sym} 980 1740 0 0 {name=l190 lab=e_large}
C {devices/lab_pin.sym} 1140 1600 0 1 {name=l191 lab=sump}
C {cells/scnet_slice_p.sym} 1280 1600 0 0 {name=xp4}
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 1200 1620 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1200 1640 0 0 {name=l194 lab=p1}
C {devices/lab_pin.sym} 1200 1660 0 0 {name=l195 lab=p2}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l196 lab=bs}
C {devices/lab_pin.sym} 1200 1700 0 0 {name=l197 lab=vsel4}
C {devices/lab_pin.sym} 1200 1720 0 0 {name=l198 lab=e_small}
C {devices/lab_pin.sym} 1200 1740 0 0 {name=l199 lab=e_large}
C {devices/lab_pin.sym} 1360 1600 0 1 {name=l200 lab=sump}
C {cells/scnet_slice_p.sym} 1500 1600 0 0 {name=xp5}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1420 1640 0 0 {name=l203 lab=p1}
C {devices/lab_pin.sym} 1420 1660 0 0 {name=l204 lab=p2}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l205 lab=bs}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l206 lab=vsel5}
C {devices/lab_pin.sym} 1420 1720 0 0 {name=l207 lab=e_small}
C {devices/lab_pin.sym} 1420 1740 0 0 {name=l208 lab=e_large}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l209 lab=sump}
C {cells/scnet_slice_p.sym} 1720 1600 0 0 {name=xp6}
C {devices/lab_pin.sym} 1640 1600 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1640 1620 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1640 1640 0 0 {name=l212 lab=p1}
C {devices/lab_pin.sym} 1640 1660 0 0 {name=l213 lab=p2}
C {devices/lab_pin.sym} 1640 1680 0 0 {name=l214 lab=bs}
C {devices/lab_pin.sym} 1640 1700 0 0 {name=l215 lab=vsel6}
C {devices/lab_pin.sym} 1640 1720 0 0 {name=l216 lab=e_small}
C {devices/lab_pin.sym} 1640 1740 0 0 {name=l217 lab=e_large}
C {devices/lab_pin.sym} 1800 1600 0 1 {name=l218 lab=sump}
C {cells/scnet_slice_p.sym} 1940 1600 0 0 {name=xp7}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1860 1620 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1860 1640 0 0 {name=l221 lab=p1}
C {devices/lab_pin.sym} 1860 1660 0 0 {name=l222 lab=p2}
C {devices/lab_pin.sym} 1860 1680 0 0 {name=l223 lab=bs}
C {devices/lab_pin.sym} 1860 1700 0 0 {name=l224 lab=vsel7}
C {devices/lab_pin.sym} 1860 1720 0 0 {name=l225 lab=e_small}
C {devices/lab_pin.sym} 1860 1740 0 0 {name=l226 lab=e_large}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l227 lab=sump}
C {cells/scnet_slice_p.sym} 2160 1600 0 0 {name=xp8}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 2080 1620 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 2080 1640 0 0 {name=l230 lab=p1}
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l231 lab=p2}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l232 lab=bs}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l233 lab=vsel8}
C {devices/lab_pin.sym} 2080 1720 0 0 {name=l234 lab=e_small}
C {devices/lab_pin.sym} 2080 1740 0 0 {name=l235 lab=e_large}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l236 lab=sump}
C {cells/scnet_slice_p.sym} 400 1860 0 0 {name=xp9}
C {devices/lab_pin.sym} 320 1860 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 320 1880 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l239 lab=p1}
C {devices/lab_pin.sym} 320 1920 0 0 {name=l240 lab=p2}
C {devices/lab_pin.sym} 320 1940 0 0 {name=l241 lab=bs}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l242 lab=vsel9}
C {devices/lab_pin.sym} 320 1980 0 0 {name=l243 lab=e_small}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l244 lab=e_large}
C {devices/lab_pin.sym} 480 1860 0 1 {name=l245 lab=sump}
C {cells/scnet_slice_p.sym} 620 1860 0 0 {name=xp10}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 540 1880 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 540 1900 0 0 {name=l248 lab=p1}
C {devices/lab_pin.sym} 540 1920 0 0 {name=l249 lab=p2}
C {devices/lab_pin.sym} 540 1940 0 0 {name=l250 lab=bs}
C {devices/lab_pin.sym} 540 1960 0 0 {name=l251 lab=vsel10}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l252 lab=e_small}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l253 lab=e_large}
C {devices/lab_pin.sym} 700 1860 0 1 {name=l254 lab=sump}
C {cells/scnet_slice_p.sym} 840 1860 0 0 {name=xp11}
C {devices/lab_pin.sym} 760 1860 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 760 1880 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l257 lab=p1}
C {devices/lab_pin.sym} 760 1920 0 0 {name=l258 lab=p2}
C {devices/lab_pin.sym} 760 1940 0 0 {name=l259 lab=bs}
C {devices/lab_pin.sym} 760 1960 0 0 {name=l260 lab=vsel11}
C {devices/lab_pin.sym} 760 1980 0 0 {name=l261 lab=e_small}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l262 lab=e_large}
C {devices/lab_pin.sym} 920 1860 0 1 {name=l263 lab=sump}
C {cells/scnet_slice_p.sym} 1060 1860 0 0 {name=xp12}
C {devices/lab_pin.sym} 980 1860 0 0 {name=l264 lab=vdd}
C {devices/lab_pin.sym} 980 1880 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l266 lab=p1}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l267 lab=p2}
C {devices/lab_pin.sym} 980 1940 0 0 {name=l268 lab=bs}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l269 lab=vsel12}
C {devices/lab_pin.sym} 980 1980 0 0 {name=l270 lab=e_small}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l271 lab=e_large}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l272 lab=sump}
C {cells/scnet_slice_p.sym} 1280 1860 0 0 {name=xp13}
C {devices/lab_pin.sym} 1200 1860 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1200 1880 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 1200 1900 0 0 {name=l275 lab=p1}
C {devices/lab_pin.sym} 1200 1920 0 0 {name=l276 lab=p2}
C {devices/lab_pin.sym} 1200 1940 0 0 {name=l277 lab=bs}
C {devices/lab_pin.sym} 1200 1960 0 0 {name=l278 lab=vsel13}
C {devices/lab_pin.sym} 1200 1980 0 0 {name=l279 lab=e_small}
C {devices/lab_pin.sym} 1200 2000 0 0 {name=l280 lab=e_large}
C {devices/lab_pin.sym} 1360 1860 0 1 {name=l281 lab=sump}
C {cells/scnet_slice_p.sym} 1500 1860 0 0 {name=xp14}
C {devices/lab_pin.sym} 1420 1860 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1420 1880 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l284 lab=p1}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l285 lab=p2}
C {devices/lab_pin.sym} 1420 1940 0 0 {name=l286 lab=bs}
C {devices/lab_pin.sym} 1420 1960 0 0 {name=l287 lab=vsel14}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=l288 lab=e_small}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l289 lab=e_large}
C {devices/lab_pin.sym} 1580 1860 0 1 {name=l290 lab=sump}
C {cells/scnet_slice_p.sym} 1720 1860 0 0 {name=xp15}
C {devices/lab_pin.sym} 1640 1860 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 1640 1880 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 1640 1900 0 0 {name=l293 lab=p1}
C {devices/lab_pin.sym} 1640 1920 0 0 {name=l294 lab=p2}
C {devices/lab_pin.sym} 1640 1940 0 0 {name=l295 lab=bs}
C {devices/lab_pin.sym} 1640 1960 0 0 {name=l296 lab=vsel15}
C {devices/lab_pin.sym} 1640 1980 0 0 {name=l297 lab=e_small}
C {devices/lab_pin.sym} 1640 2000 0 0 {name=l298 lab=e_large}
C {devices/lab_pin.sym} 1800 1860 0 1 {name=l299 lab=sump}
C {cells/scnet_slice_p.sym} 1940 1860 0 0 {name=xp16}
C {devices/lab_pin.sym} 1860 1860 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 1860 1880 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 1860 1900 0 0 {name=l302 lab=p1}
C {devices/lab_pin.sym} 1860 1920 0 0 {name=l303 lab=p2}
C {devices/lab_pin.sym} 1860 1940 0 0 {name=l304 lab=bs}
C {devices/lab_pin.sym} 1860 1960 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 1860 1980 0 0 {name=l306 lab=e_small}
C {devices/lab_pin.sym} 1860 2000 0 0 {name=l307 lab=e_large}
C {devices/lab_pin.sym} 2020 1860 0 1 {name=l308 lab=sump}
T {unit 16 always DVBE} 1880 1960 0 0 0.2 0.2 {}
C {cells/scnet_slice_n.sym} 400 2120 0 0 {name=xn0}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 320 2140 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 320 2160 0 0 {name=l311 lab=p1}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l312 lab=p2}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l313 lab=bs}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l314 lab=vsel0}
C {devices/lab_pin.sym} 320 2240 0 0 {name=l315 lab=e_small}
C {devices/lab_pin.sym} 320 2260 0 0 {name=l316 lab=e_large}
C {devices/lab_pin.sym} 480 2120 0 1 {name=l317 lab=sumn}
C {cells/scnet_slice_n.sym} 620 2120 0 0 {name=xn1}
C {devices/lab_pin.sym} 540 2120 0 0 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 540 2140 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 540 2160 0 0 {name=l320 lab=p1}
C {devices/lab_pin.sym} 540 2180 0 0 {name=l321 lab=p2}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l322 lab=bs}
C {devices/lab_pin.sym} 540 2220 0 0 {name=l323 lab=vsel1}
C {devices/lab_pin.sym} 540 2240 0 0 {name=l324 lab=e_small}
C {devices/lab_pin.sym} 540 2260 0 0 {name=l325 lab=e_large}
C {devices/lab_pin.sym} 700 2120 0 1 {name=l326 lab=sumn}
C {cells/scnet_slice_n.sym} 840 2120 0 0 {name=xn2}
C {devices/lab_pin.sym} 760 2120 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 760 2140 0 0 {name=l328 lab=vss}
C {devices/lab_pin.sym} 760 2160 0 0 {name=l329 lab=p1}
C {devices/lab_pin.sym} 760 2180 0 0 {name=l330 lab=p2}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l331 lab=bs}
C {devices/lab_pin.sym} 760 2220 0 0 {name=l332 lab=vsel2}
C {devices/lab_pin.sym} 760 2240 0 0 {name=l333 lab=e_small}
C {devices/lab_pin.sym} 760 2260 0 0 {name=l334 lab=e_large}
C {devices/lab_pin.sym} 920 2120 0 1 {name=l335 lab=sumn}
C {cells/scnet_slice_n.sym} 1060 2120 0 0 {name=xn3}
C {devices/lab_pin.sym} 980 2120 0 0 {name=l336 lab=vdd}
C {devices/lab_pin.sym} 980 2140 0 0 {name=l337 lab=vss}
C {devices/lab_pin.sym} 980 2160 0 0 {name=l338 lab=p1}
C {devices/lab_pin.sym} 980 2180 0 0 {name=l339 lab=p2}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l340 lab=bs}
C {devices/lab_pin.sym} 980 2220 0 0 {name=l341 lab=vsel3}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l342 lab=e_small}
C {devices/lab_pin.sym} 980 2260 0 0 {name=l343 lab=e_large}
C {devices/lab_pin.sym} 1140 2120 0 1 {name=l344 lab=sumn}
C {cells/scnet_slice_n.sym} 1280 2120 0 0 {name=xn4}
C {devices/lab_pin.sym} 1200 2120 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 1200 2140 0 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 1200 2160 0 0 {name=l347 lab=p1}
C {devices/lab_pin.sym} 1200 2180 0 0 {name=l348 lab=p2}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l349 lab=bs}
C {devices/lab_pin.sym} 1200 2220 0 0 {name=l350 lab=vsel4}
C {devices/lab_pin.sym} 1200 2240 0 0 {name=l351 lab=e_small}
C {devices/lab_pin.sym} 1200 2260 0 0 {name=l352 lab=e_large}
C {devices/lab_pin.sym} 1360 2120 0 1 {name=l353 lab=sumn}
C {cells/scnet_slice_n.sym} 1500 2120 0 0 {name=xn5}
C {devices/lab_pin.sym} 1420 2120 0 0 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 1420 2140 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1420 2160 0 0 {name=l356 lab=p1}
C {devices/lab_pin.sym} 1420 2180 0 0 {name=l357 lab=p2}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l358 lab=bs}
C {devices/lab_pin.sym} 1420 2220 0 0 {name=l359 lab=vsel5}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l360 lab=e_small}
C {devices/lab_pin.sym} 1420 2260 0 0 {name=l361 lab=e_large}
C {devices/lab_pin.sym} 1580 2120 0 1 {name=l362 lab=sumn}
C {cells/scnet_slice_n.sym} 1720 2120 0 0 {name=xn6}
C {devices/lab_pin.sym} 1640 2120 0 0 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1640 2140 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 1640 2160 0 0 {name=l365 lab=p1}
C {devices/lab_pin.sym} 1640 2180 0 0 {name=l366 lab=p2}
C {devices/lab_pin.sym} 1640 2200 0 0 {name=l367 lab=bs}
C {devices/lab_pin.sym} 1640 2220 0 0 {name=l368 lab=vsel6}
C {devices/lab_pin.sym} 1640 2240 0 0 {name=l369 lab=e_small}
C {devices/lab_pin.sym} 1640 2260 0 0 {name=l370 lab=e_large}
C {devices/lab_pin.sym} 1800 2120 0 1 {name=l371 lab=sumn}
C {cells/scnet_slice_n.sym} 1940 2120 0 0 {name=xn7}
C {devices/lab_pin.sym} 1860 2120 0 0 {name=l372 lab=vdd}
C {devices/lab_pin.sym} 1860 2140 0 0 {name=l373 lab=vss}
C {devices/lab_pin.sym} 1860 2160 0 0 {name=l374 lab=p1}
C {devices/lab_pin.sym} 1860 2180 0 0 {name=l375 lab=p2}
C {devices/lab_pin.sym} 1860 2200 0 0 {name=l376 lab=bs}
C {devices/lab_pin.sym} 1860 2220 0 0 {name=l377 lab=vsel7}
C {devices/lab_pin.sym} 1860 2240 0 0 {name=l378 lab=e_small}
C {devices/lab_pin.sym} 1860 2260 0 0 {name=l379 lab=e_large}
C {devices/lab_pin.sym} 2020 2120 0 1 {name=l380 lab=sumn}
C {cells/scnet_slice_n.sym} 2160 2120 0 0 {name=xn8}
C {devices/lab_pin.sym} 2080 2120 0 0 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 2080 2140 0 0 {name=l382 lab=vss}
C {devices/lab_pin.sym} 2080 2160 0 0 {name=l383 lab=p1}
C {devices/lab_pin.sym} 2080 2180 0 0 {name=l384 lab=p2}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l385 lab=bs}
C {devices/lab_pin.sym} 2080 2220 0 0 {name=l386 lab=vsel8}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l387 lab=e_small}
C {devices/lab_pin.sym} 2080 2260 0 0 {name=l388 lab=e_large}
C {devices/lab_pin.sym} 2240 2120 0 1 {name=l389 lab=sumn}
C {cells/scnet_slice_n.sym} 400 2380 0 0 {name=xn9}
C {devices/lab_pin.sym} 320 2380 0 0 {name=l390 lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 320 2420 0 0 {name=l392 lab=p1}
C {devices/lab_pin.sym} 320 2440 0 0 {name=l393 lab=p2}
C {devices/lab_pin.sym} 320 2460 0 0 {name=l394 lab=bs}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l395 lab=vsel9}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l396 lab=e_small}
C {devices/lab_pin.sym} 320 2520 0 0 {name=l397 lab=e_large}
C {devices/lab_pin.sym} 480 2380 0 1 {name=l398 lab=sumn}
C {cells/scnet_slice_n.sym} 620 2380 0 0 {name=xn10}
C {devices/lab_pin.sym} 540 2380 0 0 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l400 lab=vss}
C {devices/lab_pin.sym} 540 2420 0 0 {name=l401 lab=p1}
C {devices/lab_pin.sym} 540 2440 0 0 {name=l402 lab=p2}
C {devices/lab_pin.sym} 540 2460 0 0 {name=l403 lab=bs}
C {devices/lab_pin.sym} 540 2480 0 0 {name=l404 lab=vsel10}
C {devices/lab_pin.sym} 540 2500 0 0 {name=l405 lab=e_small}
C {devices/lab_pin.sym} 540 2520 0 0 {name=l406 lab=e_large}
C {devices/lab_pin.sym} 700 2380 0 1 {name=l407 lab=sumn}
C {cells/scnet_slice_n.sym} 840 2380 0 0 {name=xn11}
C {devices/lab_pin.sym} 760 2380 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l409 lab=vss}
C {devices/lab_pin.sym} 760 2420 0 0 {name=l410 lab=p1}
C {devices/lab_pin.sym} 760 2440 0 0 {name=l411 lab=p2}
C {devices/lab_pin.sym} 760 2460 0 0 {name=l412 lab=bs}
C {devices/lab_pin.sym} 760 2480 0 0 {name=l413 lab=vsel11}
C {devices/lab_pin.sym} 760 2500 0 0 {name=l414 lab=e_small}
C {devices/lab_pin.sym} 760 2520 0 0 {name=l415 lab=e_large}
C {devices/lab_pin.sym} 920 2380 0 1 {name=l416 lab=sumn}
C {cells/scnet_slice_n.sym} 1060 2380 0 0 {name=xn12}
C {devices/lab_pin.sym} 980 2380 0 0 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 980 2420 0 0 {name=l419 lab=p1}
C {devices/lab_pin.sym} 980 2440 0 0 {name=l420 lab=p2}
C {devices/lab_pin.sym} 980 2460 0 0 {name=l421 lab=bs}
C {devices/lab_pin.sym} 980 2480 0 0 {name=l422 lab=vsel12}
C {devices/lab_pin.sym} 980 2500 0 0 {name=l423 lab=e_small}
C {devices/lab_pin.sym} 980 2520 0 0 {name=l424 lab=e_large}
C {devices/lab_pin.sym} 1140 2380 0 1 {name=l425 lab=sumn}
C {cells/scnet_slice_n.sym} 1280 2380 0 0 {name=xn13}
C {devices/lab_pin.sym} 1200 2380 0 0 {name=l426 lab=vdd}
C {devices/lab_pin.sym} 1200 2400 0 0 {name=l427 lab=vss}
C {devices/lab_pin.sym} 1200 2420 0 0 {name=l428 lab=p1}
C {devices/lab_pin.sym} 1200 2440 0 0 {name=l429 lab=p2}
C {devices/lab_pin.sym} 1200 2460 0 0 {name=l430 lab=bs}
C {devices/lab_pin.sym} 1200 2480 0 0 {name=l431 lab=vsel13}
C {devices/lab_pin.sym} 1200 2500 0 0 {name=l432 lab=e_small}
C {devices/lab_pin.sym} 1200 2520 0 0 {name=l433 lab=e_large}
C {devices/lab_pin.sym} 1360 2380 0 1 {name=l434 lab=sumn}
C {cells/scnet_slice_n.sym} 1500 2380 0 0 {name=xn14}
C {devices/lab_pin.sym} 1420 2380 0 0 {name=l435 lab=vdd}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l436 lab=vss}
C {devices/lab_pin.sym} 1420 2420 0 0 {name=l437 lab=p1}
C {devices/lab_pin.sym} 1420 2440 0 0 {name=l438 lab=p2}
C {devices/lab_pin.sym} 1420 2460 0 0 {name=l439 lab=bs}
C {devices/lab_pin.sym} 1420 2480 0 0 {name=l440 lab=vsel14}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l441 lab=e_small}
C {devices/lab_pin.sym} 1420 2520 0 0 {name=l442 lab=e_large}
C {devices/lab_pin.sym} 1580 2380 0 1 {name=l443 lab=sumn}
C {cells/scnet_slice_n.sym} 1720 2380 0 0 {name=xn15}
C {devices/lab_pin.sym} 1640 2380 0 0 {name=l444 lab=vdd}
C {devices/lab_pin.sym} 1640 2400 0 0 {name=l445 lab=vss}
C {devices/lab_pin.sym} 1640 2420 0 0 {name=l446 lab=p1}
C {devices/lab_pin.sym} 1640 2440 0 0 {name=l447 lab=p2}
C {devices/lab_pin.sym} 1640 2460 0 0 {name=l448 lab=bs}
C {devices/lab_pin.sym} 1640 2480 0 0 {name=l449 lab=vsel15}
C {devices/lab_pin.sym} 1640 2500 0 0 {name=l450 lab=e_small}
C {devices/lab_pin.sym} 1640 2520 0 0 {name=l451 lab=e_large}
C {devices/lab_pin.sym} 1800 2380 0 1 {name=l452 lab=sumn}
C {cells/scnet_slice_n.sym} 1940 2380 0 0 {name=xn16}
C {devices/lab_pin.sym} 1860 2380 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 1860 2400 0 0 {name=l454 lab=vss}
C {devices/lab_pin.sym} 1860 2420 0 0 {name=l455 lab=p1}
C {devices/lab_pin.sym} 1860 2440 0 0 {name=l456 lab=p2}
C {devices/lab_pin.sym} 1860 2460 0 0 {name=l457 lab=bs}
C {devices/lab_pin.sym} 1860 2480 0 0 {name=l458 lab=vss}
C {devices/lab_pin.sym} 1860 2500 0 0 {name=l459 lab=e_small}
C {devices/lab_pin.sym} 1860 2520 0 0 {name=l460 lab=e_large}
C {devices/lab_pin.sym} 2020 2380 0 1 {name=l461 lab=sumn}
T {unit 16 always DVBE} 1880 2480 0 0 0.2 0.2 {}
