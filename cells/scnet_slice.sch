v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -1300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 -1275 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -1250 0 0 {name=p3 lab=vsel}
C {devices/iopin.sym} 200 -1225 0 0 {name=p4 lab=dvp}
C {devices/iopin.sym} 200 -1200 0 0 {name=p5 lab=vp}
C {devices/iopin.sym} 200 -1175 0 0 {name=p6 lab=dvn}
C {devices/iopin.sym} 200 -1150 0 0 {name=p7 lab=vn}
C {devices/iopin.sym} 200 -1125 0 0 {name=p8 lab=sump}
C {devices/iopin.sym} 200 -1100 0 0 {name=p9 lab=sumn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1030 0 1 {name=l1 lab=sump}
C {devices/lab_pin.sym} 400 -970 0 1 {name=l2 lab=botp}
T {sampling unit, 50 fF} 340 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1000 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l3 lab=sumn}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l4 lab=botn}
C {devices/parax_cap.sym} 840 -1000 0 0 {name=C3 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 840 -1010 0 1 {name=l5 lab=botp}
T {wire loads} 780 -955 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1060 -1000 0 0 {name=C4 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 1060 -1010 0 1 {name=l6 lab=botn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -810 0 0 {name=M1
L=0.5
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
C {devices/lab_pin.sym} 420 -840 0 1 {name=l7 lab=vselb}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l8 lab=vsel}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l10 lab=vss}
T {L=0.5, hvt: leakage only; W=0.84 clears the ss model bin at 0.42} 340 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -810 0 0 {name=M2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -840 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 600 -810 0 0 {name=l12 lab=vsel}
C {devices/lab_pin.sym} 640 -780 0 1 {name=l13 lab=vselb}
C {devices/lab_pin.sym} 640 -810 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -650 0 1 {name=l15 lab=botp}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l16 lab=vselb}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l17 lab=dvp}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l18 lab=vss}
T {role: dVBE bus when vsel = 0} 340 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -620 0 0 {name=M4
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l19 lab=dvp}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l20 lab=vsel}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l21 lab=botp}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -620 0 0 {name=M5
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
C {devices/lab_pin.sym} 860 -650 0 1 {name=l23 lab=botp}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l24 lab=vsel}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l25 lab=vp}
C {devices/lab_pin.sym} 860 -620 0 1 {name=l26 lab=vss}
T {role: VBE bus when vsel = 1} 780 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -620 0 0 {name=M6
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l27 lab=vp}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l28 lab=vselb}
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l29 lab=botp}
C {devices/lab_pin.sym} 1080 -620 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -620 0 0 {name=M7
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
C {devices/lab_pin.sym} 1300 -650 0 1 {name=l31 lab=botn}
C {devices/lab_pin.sym} 1260 -620 0 0 {name=l32 lab=vselb}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l33 lab=dvn}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -620 0 0 {name=M8
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l35 lab=dvn}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l36 lab=vsel}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l37 lab=botn}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -620 0 0 {name=M9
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
C {devices/lab_pin.sym} 1740 -650 0 1 {name=l39 lab=botn}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l40 lab=vsel}
C {devices/lab_pin.sym} 1740 -590 0 1 {name=l41 lab=vn}
C {devices/lab_pin.sym} 1740 -620 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -620 0 0 {name=M10
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -650 0 1 {name=l43 lab=vn}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l44 lab=vselb}
C {devices/lab_pin.sym} 1960 -590 0 1 {name=l45 lab=botn}
C {devices/lab_pin.sym} 1960 -620 0 1 {name=l46 lab=vdd}
T {pfet_01v8_lvt W=1: conducts at mid-rail when cold, off gate at vdd; nfet_01v8 keeps the leakage into a floating bus low} 340 -410 0 0 0.2 0.2 {}
