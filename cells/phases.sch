v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 -1175 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -1150 0 0 {name=p3 lab=gck}
C {devices/opin.sym} 200 -1125 0 0 {name=p4 lab=p1}
C {devices/opin.sym} 200 -1100 0 0 {name=p5 lab=p1e}
C {devices/opin.sym} 200 -1075 0 0 {name=p6 lab=p2}
C {devices/opin.sym} 200 -1050 0 0 {name=p7 lab=p2e}
C {devices/opin.sym} 200 -1025 0 0 {name=p8 lab=strobe}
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
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l1 lab=gck_b}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l2 lab=gck}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -1000 0 0 {name=M2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -970 0 1 {name=l5 lab=gck_b}
C {devices/lab_pin.sym} 600 -1000 0 0 {name=l6 lab=gck}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 640 -1000 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1000 0 0 {name=M3
L=2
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
C {devices/lab_pin.sym} 860 -1030 0 1 {name=l9 lab=strobe_d}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l10 lab=gck_b}
C {devices/lab_pin.sym} 860 -970 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 -1000 0 1 {name=l12 lab=vss}
T {L=2 and 50 fF: strobe 3 to 7 ns after gck} 780 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -1000 0 0 {name=M4
L=2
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
C {devices/lab_pin.sym} 1080 -970 0 1 {name=l13 lab=strobe_d}
C {devices/lab_pin.sym} 1040 -1000 0 0 {name=l14 lab=gck_b}
C {devices/lab_pin.sym} 1080 -1030 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 -1000 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1030 0 1 {name=l17 lab=strobe_d}
C {devices/lab_pin.sym} 1280 -970 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=M5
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
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l19 lab=strobe_b}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l20 lab=strobe_d}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l22 lab=vss}
T {restores the slow edge} 1440 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 -1000 0 0 {name=M6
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -970 0 1 {name=l23 lab=strobe_b}
C {devices/lab_pin.sym} 1700 -1000 0 0 {name=l24 lab=strobe_d}
C {devices/lab_pin.sym} 1740 -1030 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1740 -1000 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -810 0 0 {name=M7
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
C {devices/lab_pin.sym} 420 -840 0 1 {name=l27 lab=strobe}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l28 lab=strobe_b}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l30 lab=vss}
T {strobe driver, 30 fF load} 340 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -810 0 0 {name=M8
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -780 0 1 {name=l31 lab=strobe}
C {devices/lab_pin.sym} 600 -810 0 0 {name=l32 lab=strobe_b}
C {devices/lab_pin.sym} 640 -840 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 640 -810 0 1 {name=l34 lab=vdd}
C {devices/parax_cap.sym} 840 -810 0 0 {name=C2 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 840 -820 0 1 {name=l35 lab=strobe}
T {wire load} 780 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=M9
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
C {devices/lab_pin.sym} 420 -650 0 1 {name=l36 lab=req1_b}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l37 lab=gck}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l38 lab=req1_m}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l39 lab=vss}
T {p1 request, gated by p2 low} 340 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -620 0 0 {name=M10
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
C {devices/lab_pin.sym} 640 -650 0 1 {name=l40 lab=req1_m}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l41 lab=free2}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 -620 0 0 {name=M11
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l44 lab=req1_b}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l45 lab=gck}
C {devices/lab_pin.sym} 860 -650 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 860 -620 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -620 0 0 {name=M12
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l48 lab=req1_b}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l49 lab=free2}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1080 -620 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -620 0 0 {name=M13
L=4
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
C {devices/lab_pin.sym} 1300 -650 0 1 {name=l52 lab=slow1}
C {devices/lab_pin.sym} 1260 -620 0 0 {name=l53 lab=req1_b}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l55 lab=vss}
T {L=4 with 200 fF: about 15 ns} 1220 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -620 0 0 {name=M14
L=2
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
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l56 lab=slow1}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l57 lab=req1_b}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -620 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l60 lab=slow1}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l61 lab=vss}
T {delay capacitor} 1660 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -620 0 0 {name=M15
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
C {devices/lab_pin.sym} 1960 -650 0 1 {name=l62 lab=early1_b}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l63 lab=slow1}
C {devices/lab_pin.sym} 1960 -590 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1960 -620 0 1 {name=l65 lab=vss}
T {restores the slow edge} 1880 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -430 0 0 {name=M16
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l66 lab=early1_b}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l67 lab=slow1}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M17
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
C {devices/lab_pin.sym} 420 -270 0 1 {name=l70 lab=p1e}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l71 lab=early1_b}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l73 lab=vss}
T {p1e opens on its gck edge, before strobe} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=M18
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
C {devices/lab_pin.sym} 640 -270 0 1 {name=l74 lab=p1e}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l75 lab=gck_b}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 -240 0 0 {name=M19
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l78 lab=p1e_m}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l79 lab=early1_b}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -240 0 0 {name=M20
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -210 0 1 {name=l82 lab=p1e}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l83 lab=gck_b}
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l84 lab=p1e_m}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l85 lab=vdd}
C {devices/parax_cap.sym} 1280 -240 0 0 {name=C4 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l86 lab=p1e}
T {wire load} 1220 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=M21
L=2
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
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l87 lab=lag1}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l88 lab=early1_b}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l90 lab=vss}
T {L=2 and 50 fF: a few ns after the early phase} 1440 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -240 0 0 {name=M22
L=2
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
C {devices/lab_pin.sym} 1740 -210 0 1 {name=l91 lab=lag1}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=l92 lab=early1_b}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1740 -240 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -240 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l95 lab=lag1}
C {devices/lab_pin.sym} 1940 -210 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M23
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=l97 lab=late1_b}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l98 lab=lag1}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l100 lab=vss}
T {predriver} 340 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -50 0 0 {name=M24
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l101 lab=late1_b}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l102 lab=lag1}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M25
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 110 0 1 {name=l105 lab=p1}
C {devices/lab_pin.sym} 380 140 0 0 {name=l106 lab=late1_b}
C {devices/lab_pin.sym} 420 170 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 140 0 1 {name=l108 lab=vss}
T {p1 driver, 300 fF load} 340 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 140 0 0 {name=M26
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 1 {name=l109 lab=p1}
C {devices/lab_pin.sym} 600 140 0 0 {name=l110 lab=late1_b}
C {devices/lab_pin.sym} 640 110 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 640 140 0 1 {name=l112 lab=vdd}
C {devices/parax_cap.sym} 840 140 0 0 {name=C6 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 840 130 0 1 {name=l113 lab=p1}
T {wire load} 780 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 140 0 0 {name=M27
L=1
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
C {devices/lab_pin.sym} 1080 110 0 1 {name=l114 lab=gap1}
C {devices/lab_pin.sym} 1040 140 0 0 {name=l115 lab=p1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l117 lab=vss}
T {L=1 and 50 fF: non-overlap margin} 1000 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 140 0 0 {name=M28
L=1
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
C {devices/lab_pin.sym} 1300 170 0 1 {name=l118 lab=gap1}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l119 lab=p1}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 140 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l122 lab=gap1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 330 0 0 {name=M29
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
C {devices/lab_pin.sym} 420 300 0 1 {name=l124 lab=gap1_b}
C {devices/lab_pin.sym} 380 330 0 0 {name=l125 lab=gap1}
C {devices/lab_pin.sym} 420 360 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 330 0 0 {name=M30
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 360 0 1 {name=l128 lab=gap1_b}
C {devices/lab_pin.sym} 600 330 0 0 {name=l129 lab=gap1}
C {devices/lab_pin.sym} 640 300 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 640 330 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 330 0 0 {name=M31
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
C {devices/lab_pin.sym} 860 300 0 1 {name=l132 lab=free1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l133 lab=gap1_b}
C {devices/lab_pin.sym} 860 360 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 860 330 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 330 0 0 {name=M32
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l136 lab=free1}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l137 lab=gap1_b}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M33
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
C {devices/lab_pin.sym} 420 490 0 1 {name=l140 lab=req2_b}
C {devices/lab_pin.sym} 380 520 0 0 {name=l141 lab=gck_b}
C {devices/lab_pin.sym} 420 550 0 1 {name=l142 lab=req2_m}
C {devices/lab_pin.sym} 420 520 0 1 {name=l143 lab=vss}
T {p2 request, gated by p1 low} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M34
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
C {devices/lab_pin.sym} 640 490 0 1 {name=l144 lab=req2_m}
C {devices/lab_pin.sym} 600 520 0 0 {name=l145 lab=free1}
C {devices/lab_pin.sym} 640 550 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 640 520 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 520 0 0 {name=M35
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 550 0 1 {name=l148 lab=req2_b}
C {devices/lab_pin.sym} 820 520 0 0 {name=l149 lab=gck_b}
C {devices/lab_pin.sym} 860 490 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 860 520 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 520 0 0 {name=M36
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l152 lab=req2_b}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l153 lab=free1}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=M37
L=4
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
C {devices/lab_pin.sym} 1300 490 0 1 {name=l156 lab=slow2}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l157 lab=req2_b}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l159 lab=vss}
T {L=4 with 200 fF: about 15 ns} 1220 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=M38
L=2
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
C {devices/lab_pin.sym} 1520 550 0 1 {name=l160 lab=slow2}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l161 lab=req2_b}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 520 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l164 lab=slow2}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l165 lab=vss}
T {delay capacitor} 1660 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 520 0 0 {name=M39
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
C {devices/lab_pin.sym} 1960 490 0 1 {name=l166 lab=early2_b}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l167 lab=slow2}
C {devices/lab_pin.sym} 1960 550 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1960 520 0 1 {name=l169 lab=vss}
T {restores the slow edge} 1880 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 710 0 0 {name=M40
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 740 0 1 {name=l170 lab=early2_b}
C {devices/lab_pin.sym} 380 710 0 0 {name=l171 lab=slow2}
C {devices/lab_pin.sym} 420 680 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 420 710 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M41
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
C {devices/lab_pin.sym} 420 870 0 1 {name=l174 lab=p2e}
C {devices/lab_pin.sym} 380 900 0 0 {name=l175 lab=early2_b}
C {devices/lab_pin.sym} 420 930 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l177 lab=vss}
T {p2e opens on its gck edge, before strobe} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 900 0 0 {name=M42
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
C {devices/lab_pin.sym} 640 870 0 1 {name=l178 lab=p2e}
C {devices/lab_pin.sym} 600 900 0 0 {name=l179 lab=gck}
C {devices/lab_pin.sym} 640 930 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 640 900 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 900 0 0 {name=M43
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 930 0 1 {name=l182 lab=p2e_m}
C {devices/lab_pin.sym} 820 900 0 0 {name=l183 lab=early2_b}
C {devices/lab_pin.sym} 860 870 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 860 900 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 900 0 0 {name=M44
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l186 lab=p2e}
C {devices/lab_pin.sym} 1040 900 0 0 {name=l187 lab=gck}
C {devices/lab_pin.sym} 1080 870 0 1 {name=l188 lab=p2e_m}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l189 lab=vdd}
C {devices/parax_cap.sym} 1280 900 0 0 {name=C9 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l190 lab=p2e}
T {wire load} 1220 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M45
L=2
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
C {devices/lab_pin.sym} 1520 870 0 1 {name=l191 lab=lag2}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l192 lab=early2_b}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l194 lab=vss}
T {L=2 and 50 fF: a few ns after the early phase} 1440 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 900 0 0 {name=M46
L=2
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
C {devices/lab_pin.sym} 1740 930 0 1 {name=l195 lab=lag2}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l196 lab=early2_b}
C {devices/lab_pin.sym} 1740 870 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1740 900 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 900 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l199 lab=lag2}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1090 0 0 {name=M47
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
C {devices/lab_pin.sym} 420 1060 0 1 {name=l201 lab=late2_b}
C {devices/lab_pin.sym} 380 1090 0 0 {name=l202 lab=lag2}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l204 lab=vss}
T {predriver} 340 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1090 0 0 {name=M48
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1120 0 1 {name=l205 lab=late2_b}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l206 lab=lag2}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=M49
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l209 lab=p2}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l210 lab=late2_b}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l212 lab=vss}
T {p2 driver, 300 fF load} 340 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1280 0 0 {name=M50
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1310 0 1 {name=l213 lab=p2}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l214 lab=late2_b}
C {devices/lab_pin.sym} 640 1250 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 640 1280 0 1 {name=l216 lab=vdd}
C {devices/parax_cap.sym} 840 1280 0 0 {name=C11 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 840 1270 0 1 {name=l217 lab=p2}
T {wire load} 780 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1280 0 0 {name=M51
L=1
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
C {devices/lab_pin.sym} 1080 1250 0 1 {name=l218 lab=gap2}
C {devices/lab_pin.sym} 1040 1280 0 0 {name=l219 lab=p2}
C {devices/lab_pin.sym} 1080 1310 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l221 lab=vss}
T {L=1 and 50 fF: non-overlap margin} 1000 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1280 0 0 {name=M52
L=1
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
C {devices/lab_pin.sym} 1300 1310 0 1 {name=l222 lab=gap2}
C {devices/lab_pin.sym} 1260 1280 0 0 {name=l223 lab=p2}
C {devices/lab_pin.sym} 1300 1250 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1300 1280 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1280 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l226 lab=gap2}
C {devices/lab_pin.sym} 1500 1310 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1470 0 0 {name=M53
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
C {devices/lab_pin.sym} 420 1440 0 1 {name=l228 lab=gap2_b}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l229 lab=gap2}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1470 0 0 {name=M54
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1500 0 1 {name=l232 lab=gap2_b}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l233 lab=gap2}
C {devices/lab_pin.sym} 640 1440 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 640 1470 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1470 0 0 {name=M55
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
C {devices/lab_pin.sym} 860 1440 0 1 {name=l236 lab=free2}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l237 lab=gap2_b}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 1470 0 0 {name=M56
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 1500 0 1 {name=l240 lab=free2}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l241 lab=gap2_b}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1080 1470 0 1 {name=l243 lab=vdd}
T {hvt pull-ups at L=0.15: standby leakage} 340 1560 0 0 0.2 0.2 {}
