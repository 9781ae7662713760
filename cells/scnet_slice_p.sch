v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 -1175 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -1150 0 0 {name=p3 lab=p1}
C {devices/ipin.sym} 100 -1125 0 0 {name=p4 lab=p2}
C {devices/ipin.sym} 100 -1100 0 0 {name=p5 lab=bs}
C {devices/ipin.sym} 100 -1075 0 0 {name=p6 lab=vsel}
C {devices/iopin.sym} 200 -1050 0 0 {name=p7 lab=e_small}
C {devices/iopin.sym} 200 -1025 0 0 {name=p8 lab=e_large}
C {devices/iopin.sym} 200 -1000 0 0 {name=p9 lab=sum}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1030 0 1 {name=l1 lab=sum}
C {devices/lab_pin.sym} 400 -970 0 1 {name=l2 lab=bot}
T {sampling unit, 50 fF, top plate on sum} 340 -955 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 -1000 0 0 {name=C2 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 620 -1010 0 1 {name=l3 lab=bot}
T {wire load} 560 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -810 0 0 {name=M1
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
C {devices/lab_pin.sym} 420 -840 0 1 {name=l4 lab=p1b}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l7 lab=vss}
T {local p1 complement} 340 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -810 0 0 {name=M2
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
C {devices/lab_pin.sym} 640 -780 0 1 {name=l8 lab=p1b}
C {devices/lab_pin.sym} 600 -810 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} 640 -840 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 640 -810 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -650 0 1 {name=l12 lab=e_small}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l14 lab=bot}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l15 lab=vss}
T {L=0.5: low leakage while the plate floats} 340 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -620 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l16 lab=e_small}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l17 lab=p1b}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l18 lab=bot}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -430 0 0 {name=M5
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
C {devices/lab_pin.sym} 420 -460 0 1 {name=l20 lab=hold}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l21 lab=bs}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l23 lab=vss}
T {p2 & !bs & !vsel: to e_large} 340 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -430 0 0 {name=M6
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
C {devices/lab_pin.sym} 640 -460 0 1 {name=l24 lab=hold}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l25 lab=vsel}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 -430 0 0 {name=M7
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
C {devices/lab_pin.sym} 860 -400 0 1 {name=l28 lab=hold_m}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l29 lab=bs}
C {devices/lab_pin.sym} 860 -460 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -430 0 0 {name=M8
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
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l32 lab=hold}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=l33 lab=vsel}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l34 lab=hold_m}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -430 0 0 {name=M9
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
C {devices/lab_pin.sym} 1300 -460 0 1 {name=l36 lab=largeb}
C {devices/lab_pin.sym} 1260 -430 0 0 {name=l37 lab=p2}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l38 lab=large_m}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -430 0 0 {name=M10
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
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l40 lab=large_m}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l41 lab=hold}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -430 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -400 0 1 {name=l44 lab=largeb}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l45 lab=p2}
C {devices/lab_pin.sym} 1740 -460 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1740 -430 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -430 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -400 0 1 {name=l48 lab=largeb}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l49 lab=hold}
C {devices/lab_pin.sym} 1960 -460 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1960 -430 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M13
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
C {devices/lab_pin.sym} 420 -270 0 1 {name=l52 lab=large}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l53 lab=largeb}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -240 0 0 {name=M14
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
C {devices/lab_pin.sym} 640 -210 0 1 {name=l56 lab=large}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l57 lab=largeb}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M15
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=l60 lab=e_large}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l61 lab=large}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l62 lab=bot}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l63 lab=vss}
T {L=0.5: low leakage while the plate floats} 340 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -50 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l64 lab=e_large}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l65 lab=largeb}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l66 lab=bot}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M17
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
C {devices/lab_pin.sym} 420 110 0 1 {name=l68 lab=groundb}
C {devices/lab_pin.sym} 380 140 0 0 {name=l69 lab=p2}
C {devices/lab_pin.sym} 420 170 0 1 {name=l70 lab=ground_ma}
C {devices/lab_pin.sym} 420 140 0 1 {name=l71 lab=vss}
T {p2 & bs & vsel: to vss} 340 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=M18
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
C {devices/lab_pin.sym} 640 110 0 1 {name=l72 lab=ground_ma}
C {devices/lab_pin.sym} 600 140 0 0 {name=l73 lab=bs}
C {devices/lab_pin.sym} 640 170 0 1 {name=l74 lab=ground_mb}
C {devices/lab_pin.sym} 640 140 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=M19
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
C {devices/lab_pin.sym} 860 110 0 1 {name=l76 lab=ground_mb}
C {devices/lab_pin.sym} 820 140 0 0 {name=l77 lab=vsel}
C {devices/lab_pin.sym} 860 170 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 860 140 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 140 0 0 {name=M20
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l80 lab=groundb}
C {devices/lab_pin.sym} 1040 140 0 0 {name=l81 lab=p2}
C {devices/lab_pin.sym} 1080 110 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 140 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l84 lab=groundb}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l85 lab=bs}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 140 0 0 {name=M22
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l88 lab=groundb}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l89 lab=vsel}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 140 0 0 {name=M23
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
C {devices/lab_pin.sym} 1740 110 0 1 {name=l92 lab=ground}
C {devices/lab_pin.sym} 1700 140 0 0 {name=l93 lab=groundb}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1740 140 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 140 0 0 {name=M24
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
C {devices/lab_pin.sym} 1960 170 0 1 {name=l96 lab=ground}
C {devices/lab_pin.sym} 1920 140 0 0 {name=l97 lab=groundb}
C {devices/lab_pin.sym} 1960 110 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1960 140 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 330 0 0 {name=M25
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
C {devices/lab_pin.sym} 420 300 0 1 {name=l100 lab=bot}
C {devices/lab_pin.sym} 380 330 0 0 {name=l101 lab=ground}
C {devices/lab_pin.sym} 420 360 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=l103 lab=vss}
T {L=1: low leakage while the plate floats} 340 375 0 0 0.2 0.2 {}
