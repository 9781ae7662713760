v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -1500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 -1475 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 200 -1450 0 0 {name=p3 lab=ea}
C {devices/iopin.sym} 200 -1425 0 0 {name=p4 lab=eb}
C {devices/ipin.sym} 100 -1400 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} 100 -1375 0 0 {name=p6 lab=bs}
C {devices/ipin.sym} 100 -1350 0 0 {name=p7 lab=int_rst}
C {devices/ipin.sym} 100 -1325 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} 100 -1300 0 0 {name=p9 lab=p1e}
C {devices/ipin.sym} 100 -1275 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} 100 -1250 0 0 {name=p11 lab=p2e}
C {devices/ipin.sym} 100 -1225 0 0 {name=p12 lab=vsel0}
C {devices/ipin.sym} 100 -1200 0 0 {name=p13 lab=vsel1}
C {devices/ipin.sym} 100 -1175 0 0 {name=p14 lab=vsel2}
C {devices/ipin.sym} 100 -1150 0 0 {name=p15 lab=vsel3}
C {devices/ipin.sym} 100 -1125 0 0 {name=p16 lab=vsel4}
C {devices/ipin.sym} 100 -1100 0 0 {name=p17 lab=vsel5}
C {devices/ipin.sym} 100 -1075 0 0 {name=p18 lab=vsel6}
C {devices/ipin.sym} 100 -1050 0 0 {name=p19 lab=vsel7}
C {devices/ipin.sym} 100 -1025 0 0 {name=p20 lab=vsel8}
C {devices/ipin.sym} 100 -1000 0 0 {name=p21 lab=vsel9}
C {devices/ipin.sym} 100 -975 0 0 {name=p22 lab=vsel10}
C {devices/ipin.sym} 100 -950 0 0 {name=p23 lab=vsel11}
C {devices/ipin.sym} 100 -925 0 0 {name=p24 lab=vsel12}
C {devices/ipin.sym} 100 -900 0 0 {name=p25 lab=vsel13}
C {devices/ipin.sym} 100 -875 0 0 {name=p26 lab=vsel14}
C {devices/ipin.sym} 100 -850 0 0 {name=p27 lab=vsel15}
C {devices/iopin.sym} 200 -825 0 0 {name=p28 lab=sump}
C {devices/iopin.sym} 200 -800 0 0 {name=p29 lab=sumn}
C {devices/iopin.sym} 200 -775 0 0 {name=p30 lab=outp}
C {devices/iopin.sym} 200 -750 0 0 {name=p31 lab=outn}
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
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 -1000 0 0 {name=l6 lab=swap}
C {devices/lab_pin.sym} 640 -970 0 1 {name=l7 lab=swapb}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -1000 0 0 {name=M4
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
C {devices/lab_pin.sym} 1080 -1030 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1040 -1000 0 0 {name=l14 lab=int_rst}
C {devices/lab_pin.sym} 1080 -970 0 1 {name=l15 lab=rstb}
C {devices/lab_pin.sym} 1080 -1000 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -1000 0 0 {name=M5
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
C {devices/lab_pin.sym} 1300 -1030 0 1 {name=l17 lab=p1b}
C {devices/lab_pin.sym} 1260 -1000 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 1300 -970 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 -1000 0 1 {name=l20 lab=vss}
T {p1 complement, four TG gates} 1220 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -1000 0 0 {name=M6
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
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l22 lab=p1}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l23 lab=p1b}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -1000 0 0 {name=M7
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
C {devices/lab_pin.sym} 1740 -1030 0 1 {name=l25 lab=bsb}
C {devices/lab_pin.sym} 1700 -1000 0 0 {name=l26 lab=bs}
C {devices/lab_pin.sym} 1740 -970 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1740 -1000 0 1 {name=l28 lab=vss}
T {bs complement} 1660 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1940 -1000 0 0 {name=M8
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
C {devices/lab_pin.sym} 1960 -1030 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1920 -1000 0 0 {name=l30 lab=bs}
C {devices/lab_pin.sym} 1960 -970 0 1 {name=l31 lab=bsb}
C {devices/lab_pin.sym} 1960 -1000 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -810 0 0 {name=M9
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
C {devices/lab_pin.sym} 420 -840 0 1 {name=l33 lab=p1eb}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l34 lab=p1e}
C {devices/lab_pin.sym} 420 -780 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l36 lab=vss}
T {p1e complement, two TG gates} 340 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -810 0 0 {name=M10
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
C {devices/lab_pin.sym} 640 -840 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 600 -810 0 0 {name=l38 lab=p1e}
C {devices/lab_pin.sym} 640 -780 0 1 {name=l39 lab=p1eb}
C {devices/lab_pin.sym} 640 -810 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -810 0 0 {name=M11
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
C {devices/lab_pin.sym} 860 -840 0 1 {name=l41 lab=p2eb}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l42 lab=p2e}
C {devices/lab_pin.sym} 860 -780 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 860 -810 0 1 {name=l44 lab=vss}
T {p2e complement, two TG gates} 780 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -810 0 0 {name=M12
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
C {devices/lab_pin.sym} 1080 -840 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1040 -810 0 0 {name=l46 lab=p2e}
C {devices/lab_pin.sym} 1080 -780 0 1 {name=l47 lab=p2eb}
C {devices/lab_pin.sym} 1080 -810 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=M13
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
C {devices/lab_pin.sym} 420 -650 0 1 {name=l49 lab=vbe_b}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l51 lab=vbe_m}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l52 lab=vss}
T {p2 & bs} 340 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -620 0 0 {name=M14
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
C {devices/lab_pin.sym} 640 -650 0 1 {name=l53 lab=vbe_m}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l54 lab=bs}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 -620 0 0 {name=M15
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
C {devices/lab_pin.sym} 860 -650 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l58 lab=p2}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l59 lab=vbe_b}
C {devices/lab_pin.sym} 860 -620 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -620 0 0 {name=M16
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
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l62 lab=bs}
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l63 lab=vbe_b}
C {devices/lab_pin.sym} 1080 -620 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -620 0 0 {name=M17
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
C {devices/lab_pin.sym} 1300 -650 0 1 {name=l65 lab=vbe}
C {devices/lab_pin.sym} 1260 -620 0 0 {name=l66 lab=vbe_b}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -620 0 0 {name=M18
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
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l70 lab=vbe_b}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l71 lab=vbe}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -620 0 0 {name=M19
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
C {devices/lab_pin.sym} 1740 -650 0 1 {name=l73 lab=dvbe_b}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l74 lab=p2}
C {devices/lab_pin.sym} 1740 -590 0 1 {name=l75 lab=dvbe_m}
C {devices/lab_pin.sym} 1740 -620 0 1 {name=l76 lab=vss}
T {p2 & !bs} 1660 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -620 0 0 {name=M20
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
C {devices/lab_pin.sym} 1960 -650 0 1 {name=l77 lab=dvbe_m}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l78 lab=bsb}
C {devices/lab_pin.sym} 1960 -590 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1960 -620 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -430 0 0 {name=M21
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
C {devices/lab_pin.sym} 420 -460 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l82 lab=p2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l83 lab=dvbe_b}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -430 0 0 {name=M22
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
C {devices/lab_pin.sym} 640 -460 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l86 lab=bsb}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l87 lab=dvbe_b}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -430 0 0 {name=M23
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
C {devices/lab_pin.sym} 860 -460 0 1 {name=l89 lab=dvbe}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l90 lab=dvbe_b}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -430 0 0 {name=M24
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
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=l94 lab=dvbe_b}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l95 lab=dvbe}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l96 lab=vdd}
T {hvt pull-ups: standby leakage} 340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -240 0 0 {name=M25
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l97 lab=ea}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l98 lab=swapb}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l99 lab=e_small}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l100 lab=vss}
T {lvt: off gates sit 0.5 V past the emitters, so they stay off; 2 kOhm when cold} 340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -240 0 0 {name=M26
L=0.35
W=4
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
C {devices/lab_pin.sym} 640 -270 0 1 {name=l101 lab=e_small}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l102 lab=swap}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l103 lab=ea}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -240 0 0 {name=M27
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l105 lab=eb}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l106 lab=swap}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l107 lab=e_small}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -240 0 0 {name=M28
L=0.35
W=4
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
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l109 lab=e_small}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l110 lab=swapb}
C {devices/lab_pin.sym} 1080 -210 0 1 {name=l111 lab=eb}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -240 0 0 {name=M29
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l113 lab=eb}
C {devices/lab_pin.sym} 1260 -240 0 0 {name=l114 lab=swapb}
C {devices/lab_pin.sym} 1300 -210 0 1 {name=l115 lab=e_large}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -240 0 0 {name=M30
L=0.35
W=4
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
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l117 lab=e_large}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l118 lab=swap}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l119 lab=eb}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -240 0 0 {name=M31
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l121 lab=ea}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=l122 lab=swap}
C {devices/lab_pin.sym} 1740 -210 0 1 {name=l123 lab=e_large}
C {devices/lab_pin.sym} 1740 -240 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -240 0 0 {name=M32
L=0.35
W=4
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
C {devices/lab_pin.sym} 1960 -270 0 1 {name=l125 lab=e_large}
C {devices/lab_pin.sym} 1920 -240 0 0 {name=l126 lab=swapb}
C {devices/lab_pin.sym} 1960 -210 0 1 {name=l127 lab=ea}
C {devices/lab_pin.sym} 1960 -240 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=M33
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l129 lab=dvp}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l130 lab=p1}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l131 lab=e_small}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l132 lab=vss}
T {dVBE bus, 800 fF: 5 kOhm when cold} 340 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -50 0 0 {name=M34
L=0.35
W=2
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
C {devices/lab_pin.sym} 640 -80 0 1 {name=l133 lab=e_small}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l134 lab=p1b}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l135 lab=dvp}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -50 0 0 {name=M35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l137 lab=dvp}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l138 lab=dvbe}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l139 lab=e_large}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -50 0 0 {name=M36
L=0.35
W=2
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
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l141 lab=e_large}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l142 lab=dvbe_b}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l143 lab=dvp}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -50 0 0 {name=M37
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l145 lab=dvn}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l146 lab=p1}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l147 lab=e_large}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -50 0 0 {name=M38
L=0.35
W=2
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
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l149 lab=e_large}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l150 lab=p1b}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l151 lab=dvn}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -50 0 0 {name=M39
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l153 lab=dvn}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l154 lab=dvbe}
C {devices/lab_pin.sym} 1740 -20 0 1 {name=l155 lab=e_small}
C {devices/lab_pin.sym} 1740 -50 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -50 0 0 {name=M40
L=0.35
W=2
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
C {devices/lab_pin.sym} 1960 -80 0 1 {name=l157 lab=e_small}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l158 lab=dvbe_b}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l159 lab=dvn}
C {devices/lab_pin.sym} 1960 -50 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M41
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
C {devices/lab_pin.sym} 420 110 0 1 {name=l161 lab=vp}
C {devices/lab_pin.sym} 380 140 0 0 {name=l162 lab=p1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l163 lab=e_small}
C {devices/lab_pin.sym} 420 140 0 1 {name=l164 lab=vss}
T {VBE bus, one unit} 340 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 140 0 0 {name=M42
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 640 110 0 1 {name=l165 lab=e_small}
C {devices/lab_pin.sym} 600 140 0 0 {name=l166 lab=p1b}
C {devices/lab_pin.sym} 640 170 0 1 {name=l167 lab=vp}
C {devices/lab_pin.sym} 640 140 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=M43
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
C {devices/lab_pin.sym} 860 110 0 1 {name=l169 lab=vp}
C {devices/lab_pin.sym} 820 140 0 0 {name=l170 lab=vbe}
C {devices/lab_pin.sym} 860 170 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 860 140 0 1 {name=l172 lab=vss}
T {L=1: leakage into the floating bus} 780 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 140 0 0 {name=M44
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
C {devices/lab_pin.sym} 1080 110 0 1 {name=l173 lab=vn}
C {devices/lab_pin.sym} 1040 140 0 0 {name=l174 lab=p1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l176 lab=vss}
T {minimum: injection into the floating bus} 1000 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 140 0 0 {name=M45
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
C {devices/lab_pin.sym} 1300 110 0 1 {name=l177 lab=vn}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l178 lab=vbe}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l179 lab=e_small}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 140 0 0 {name=M46
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 1520 110 0 1 {name=l181 lab=e_small}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l182 lab=vbe_b}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l183 lab=vn}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 330 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 300 0 1 {name=l185 lab=cint_p}
C {devices/lab_pin.sym} 400 360 0 1 {name=l186 lab=outn}
T {Cint unit, 8 x 50 fF} 340 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 330 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 300 0 1 {name=l187 lab=cint_p}
C {devices/lab_pin.sym} 620 360 0 1 {name=l188 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 330 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 300 0 1 {name=l189 lab=cint_p}
C {devices/lab_pin.sym} 840 360 0 1 {name=l190 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 330 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l191 lab=cint_p}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l192 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 330 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l193 lab=cint_p}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l194 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 330 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l195 lab=cint_p}
C {devices/lab_pin.sym} 1500 360 0 1 {name=l196 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 330 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l197 lab=cint_p}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l198 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 330 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l199 lab=cint_p}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l200 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 490 0 1 {name=l201 lab=cint_n}
C {devices/lab_pin.sym} 400 550 0 1 {name=l202 lab=outp}
T {Cint unit, 8 x 50 fF} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 520 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l203 lab=cint_n}
C {devices/lab_pin.sym} 620 550 0 1 {name=l204 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 520 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 1 {name=l205 lab=cint_n}
C {devices/lab_pin.sym} 840 550 0 1 {name=l206 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 520 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l207 lab=cint_n}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l208 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=C13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l209 lab=cint_n}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l210 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 520 0 0 {name=C14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l211 lab=cint_n}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l212 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 520 0 0 {name=C15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l213 lab=cint_n}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l214 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 520 0 0 {name=C16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 490 0 1 {name=l215 lab=cint_n}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l216 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 710 0 0 {name=M47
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 680 0 1 {name=l217 lab=cint_p}
C {devices/lab_pin.sym} 380 710 0 0 {name=l218 lab=p2e}
C {devices/lab_pin.sym} 420 740 0 1 {name=l219 lab=sump}
C {devices/lab_pin.sym} 420 710 0 1 {name=l220 lab=vss}
T {p2e on the summing-node side: it opens at virtual ground, so its charge does not follow the output} 340 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 710 0 0 {name=M48
L=0.35
W=2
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
C {devices/lab_pin.sym} 640 680 0 1 {name=l221 lab=sump}
C {devices/lab_pin.sym} 600 710 0 0 {name=l222 lab=p2eb}
C {devices/lab_pin.sym} 640 740 0 1 {name=l223 lab=cint_p}
C {devices/lab_pin.sym} 640 710 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 710 0 0 {name=M49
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 680 0 1 {name=l225 lab=cint_n}
C {devices/lab_pin.sym} 820 710 0 0 {name=l226 lab=p2e}
C {devices/lab_pin.sym} 860 740 0 1 {name=l227 lab=sumn}
C {devices/lab_pin.sym} 860 710 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 710 0 0 {name=M50
L=0.35
W=2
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
C {devices/lab_pin.sym} 1080 680 0 1 {name=l229 lab=sumn}
C {devices/lab_pin.sym} 1040 710 0 0 {name=l230 lab=p2eb}
C {devices/lab_pin.sym} 1080 740 0 1 {name=l231 lab=cint_n}
C {devices/lab_pin.sym} 1080 710 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 710 0 0 {name=M51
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 680 0 1 {name=l233 lab=sump}
C {devices/lab_pin.sym} 1260 710 0 0 {name=l234 lab=p1e}
C {devices/lab_pin.sym} 1300 740 0 1 {name=l235 lab=outn}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l236 lab=vss}
T {lvt W=4/2: unity-gain loop, equal gate areas} 1220 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 710 0 0 {name=M52
L=0.35
W=2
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
C {devices/lab_pin.sym} 1520 680 0 1 {name=l237 lab=outn}
C {devices/lab_pin.sym} 1480 710 0 0 {name=l238 lab=p1eb}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l239 lab=sump}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 710 0 0 {name=M53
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 680 0 1 {name=l241 lab=sumn}
C {devices/lab_pin.sym} 1700 710 0 0 {name=l242 lab=p1e}
C {devices/lab_pin.sym} 1740 740 0 1 {name=l243 lab=outp}
C {devices/lab_pin.sym} 1740 710 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 710 0 0 {name=M54
L=0.35
W=2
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
C {devices/lab_pin.sym} 1960 680 0 1 {name=l245 lab=outp}
C {devices/lab_pin.sym} 1920 710 0 0 {name=l246 lab=p1eb}
C {devices/lab_pin.sym} 1960 740 0 1 {name=l247 lab=sumn}
C {devices/lab_pin.sym} 1960 710 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M55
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
C {devices/lab_pin.sym} 420 870 0 1 {name=l249 lab=outn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l250 lab=int_rst}
C {devices/lab_pin.sym} 420 930 0 1 {name=l251 lab=cint_p}
C {devices/lab_pin.sym} 420 900 0 1 {name=l252 lab=vss}
T {L=0.5: low leakage across Cint, which floats in p1} 340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=M56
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
C {devices/lab_pin.sym} 640 870 0 1 {name=l253 lab=cint_p}
C {devices/lab_pin.sym} 600 900 0 0 {name=l254 lab=rstb}
C {devices/lab_pin.sym} 640 930 0 1 {name=l255 lab=outn}
C {devices/lab_pin.sym} 640 900 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=M57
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
C {devices/lab_pin.sym} 860 870 0 1 {name=l257 lab=outp}
C {devices/lab_pin.sym} 820 900 0 0 {name=l258 lab=int_rst}
C {devices/lab_pin.sym} 860 930 0 1 {name=l259 lab=cint_n}
C {devices/lab_pin.sym} 860 900 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 900 0 0 {name=M58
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
C {devices/lab_pin.sym} 1080 870 0 1 {name=l261 lab=cint_n}
C {devices/lab_pin.sym} 1040 900 0 0 {name=l262 lab=rstb}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l263 lab=outp}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l264 lab=vdd}
C {devices/parax_cap.sym} 400 1090 0 0 {name=C17 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 400 1080 0 1 {name=l265 lab=sump}
T {wire loads} 340 1135 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 1090 0 0 {name=C18 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l266 lab=sumn}
C {devices/parax_cap.sym} 840 1090 0 0 {name=C19 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 840 1080 0 1 {name=l267 lab=e_small}
C {devices/parax_cap.sym} 1060 1090 0 0 {name=C20 gnd=vss value=50f m=1}
C {devices/lab_pin.sym} 1060 1080 0 1 {name=l268 lab=e_large}
C {devices/parax_cap.sym} 1280 1090 0 0 {name=C21 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l269 lab=outp}
C {devices/parax_cap.sym} 1500 1090 0 0 {name=C22 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 1500 1080 0 1 {name=l270 lab=outn}
C {devices/parax_cap.sym} 1720 1090 0 0 {name=C23 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l271 lab=dvp}
C {devices/parax_cap.sym} 1940 1090 0 0 {name=C24 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1940 1080 0 1 {name=l272 lab=vp}
C {devices/parax_cap.sym} 400 1280 0 0 {name=C25 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l273 lab=dvn}
C {devices/parax_cap.sym} 620 1280 0 0 {name=C26 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l274 lab=vn}
C {devices/parax_cap.sym} 840 1280 0 0 {name=C27 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 840 1270 0 1 {name=l275 lab=p1}
C {devices/parax_cap.sym} 1060 1280 0 0 {name=C28 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l276 lab=p2}
C {devices/parax_cap.sym} 1280 1280 0 0 {name=C29 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l277 lab=p1e}
C {devices/parax_cap.sym} 1500 1280 0 0 {name=C30 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l278 lab=p2e}
C {devices/parax_cap.sym} 1720 1280 0 0 {name=C31 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l279 lab=bs}
C {devices/parax_cap.sym} 1940 1280 0 0 {name=C32 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l280 lab=ea}
C {devices/parax_cap.sym} 400 1470 0 0 {name=C33 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 400 1460 0 1 {name=l281 lab=eb}
C {devices/parax_cap.sym} 620 1470 0 0 {name=C36 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 620 1460 0 1 {name=l430 lab=cint_p}
C {devices/parax_cap.sym} 840 1470 0 0 {name=C37 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 840 1460 0 1 {name=l431 lab=cint_n}
C {cells/scnet_slice.sym} 400 1660 0 0 {name=x0}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l284 lab=vsel0}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l285 lab=dvp}
C {devices/lab_pin.sym} 320 1740 0 0 {name=l286 lab=vp}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l287 lab=dvn}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l288 lab=vn}
C {devices/lab_pin.sym} 480 1660 0 1 {name=l289 lab=sump}
C {devices/lab_pin.sym} 480 1680 0 1 {name=l290 lab=sumn}
C {cells/scnet_slice.sym} 400 1850 0 0 {name=x1}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l293 lab=vsel1}
C {devices/lab_pin.sym} 320 1910 0 0 {name=l294 lab=dvp}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l295 lab=vp}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l296 lab=dvn}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l297 lab=vn}
C {devices/lab_pin.sym} 480 1850 0 1 {name=l298 lab=sump}
C {devices/lab_pin.sym} 480 1870 0 1 {name=l299 lab=sumn}
C {cells/scnet_slice.sym} 400 2040 0 0 {name=x2}
C {devices/lab_pin.sym} 320 2040 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 320 2060 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l302 lab=vsel2}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l303 lab=dvp}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l304 lab=vp}
C {devices/lab_pin.sym} 320 2140 0 0 {name=l305 lab=dvn}
C {devices/lab_pin.sym} 320 2160 0 0 {name=l306 lab=vn}
C {devices/lab_pin.sym} 480 2040 0 1 {name=l307 lab=sump}
C {devices/lab_pin.sym} 480 2060 0 1 {name=l308 lab=sumn}
C {cells/scnet_slice.sym} 400 2230 0 0 {name=x3}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 320 2270 0 0 {name=l311 lab=vsel3}
C {devices/lab_pin.sym} 320 2290 0 0 {name=l312 lab=dvp}
C {devices/lab_pin.sym} 320 2310 0 0 {name=l313 lab=vp}
C {devices/lab_pin.sym} 320 2330 0 0 {name=l314 lab=dvn}
C {devices/lab_pin.sym} 320 2350 0 0 {name=l315 lab=vn}
C {devices/lab_pin.sym} 480 2230 0 1 {name=l316 lab=sump}
C {devices/lab_pin.sym} 480 2250 0 1 {name=l317 lab=sumn}
C {cells/scnet_slice.sym} 400 2420 0 0 {name=x4}
C {devices/lab_pin.sym} 320 2420 0 0 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 320 2440 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 320 2460 0 0 {name=l320 lab=vsel4}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l321 lab=dvp}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l322 lab=vp}
C {devices/lab_pin.sym} 320 2520 0 0 {name=l323 lab=dvn}
C {devices/lab_pin.sym} 320 2540 0 0 {name=l324 lab=vn}
C {devices/lab_pin.sym} 480 2420 0 1 {name=l325 lab=sump}
C {devices/lab_pin.sym} 480 2440 0 1 {name=l326 lab=sumn}
C {cells/scnet_slice.sym} 400 2610 0 0 {name=x5}
C {devices/lab_pin.sym} 320 2610 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l328 lab=vss}
C {devices/lab_pin.sym} 320 2650 0 0 {name=l329 lab=vsel5}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l330 lab=dvp}
C {devices/lab_pin.sym} 320 2690 0 0 {name=l331 lab=vp}
C {devices/lab_pin.sym} 320 2710 0 0 {name=l332 lab=dvn}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l333 lab=vn}
C {devices/lab_pin.sym} 480 2610 0 1 {name=l334 lab=sump}
C {devices/lab_pin.sym} 480 2630 0 1 {name=l335 lab=sumn}
C {cells/scnet_slice.sym} 400 2800 0 0 {name=x6}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l336 lab=vdd}
C {devices/lab_pin.sym} 320 2820 0 0 {name=l337 lab=vss}
C {devices/lab_pin.sym} 320 2840 0 0 {name=l338 lab=vsel6}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l339 lab=dvp}
C {devices/lab_pin.sym} 320 2880 0 0 {name=l340 lab=vp}
C {devices/lab_pin.sym} 320 2900 0 0 {name=l341 lab=dvn}
C {devices/lab_pin.sym} 320 2920 0 0 {name=l342 lab=vn}
C {devices/lab_pin.sym} 480 2800 0 1 {name=l343 lab=sump}
C {devices/lab_pin.sym} 480 2820 0 1 {name=l344 lab=sumn}
C {cells/scnet_slice.sym} 400 2990 0 0 {name=x7}
C {devices/lab_pin.sym} 320 2990 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 320 3010 0 0 {name=l346 lab=vss}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l347 lab=vsel7}
C {devices/lab_pin.sym} 320 3050 0 0 {name=l348 lab=dvp}
C {devices/lab_pin.sym} 320 3070 0 0 {name=l349 lab=vp}
C {devices/lab_pin.sym} 320 3090 0 0 {name=l350 lab=dvn}
C {devices/lab_pin.sym} 320 3110 0 0 {name=l351 lab=vn}
C {devices/lab_pin.sym} 480 2990 0 1 {name=l352 lab=sump}
C {devices/lab_pin.sym} 480 3010 0 1 {name=l353 lab=sumn}
C {cells/scnet_slice.sym} 400 3180 0 0 {name=x8}
C {devices/lab_pin.sym} 320 3180 0 0 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 320 3220 0 0 {name=l356 lab=vsel8}
C {devices/lab_pin.sym} 320 3240 0 0 {name=l357 lab=dvp}
C {devices/lab_pin.sym} 320 3260 0 0 {name=l358 lab=vp}
C {devices/lab_pin.sym} 320 3280 0 0 {name=l359 lab=dvn}
C {devices/lab_pin.sym} 320 3300 0 0 {name=l360 lab=vn}
C {devices/lab_pin.sym} 480 3180 0 1 {name=l361 lab=sump}
C {devices/lab_pin.sym} 480 3200 0 1 {name=l362 lab=sumn}
C {cells/scnet_slice.sym} 400 3370 0 0 {name=x9}
C {devices/lab_pin.sym} 320 3370 0 0 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 320 3390 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 320 3410 0 0 {name=l365 lab=vsel9}
C {devices/lab_pin.sym} 320 3430 0 0 {name=l366 lab=dvp}
C {devices/lab_pin.sym} 320 3450 0 0 {name=l367 lab=vp}
C {devices/lab_pin.sym} 320 3470 0 0 {name=l368 lab=dvn}
C {devices/lab_pin.sym} 320 3490 0 0 {name=l369 lab=vn}
C {devices/lab_pin.sym} 480 3370 0 1 {name=l370 lab=sump}
C {devices/lab_pin.sym} 480 3390 0 1 {name=l371 lab=sumn}
C {cells/scnet_slice.sym} 400 3560 0 0 {name=x10}
C {devices/lab_pin.sym} 320 3560 0 0 {name=l372 lab=vdd}
C {devices/lab_pin.sym} 320 3580 0 0 {name=l373 lab=vss}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l374 lab=vsel10}
C {devices/lab_pin.sym} 320 3620 0 0 {name=l375 lab=dvp}
C {devices/lab_pin.sym} 320 3640 0 0 {name=l376 lab=vp}
C {devices/lab_pin.sym} 320 3660 0 0 {name=l377 lab=dvn}
C {devices/lab_pin.sym} 320 3680 0 0 {name=l378 lab=vn}
C {devices/lab_pin.sym} 480 3560 0 1 {name=l379 lab=sump}
C {devices/lab_pin.sym} 480 3580 0 1 {name=l380 lab=sumn}
C {cells/scnet_slice.sym} 400 3750 0 0 {name=x11}
C {devices/lab_pin.sym} 320 3750 0 0 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 320 3770 0 0 {name=l382 lab=vss}
C {devices/lab_pin.sym} 320 3790 0 0 {name=l383 lab=vsel11}
C {devices/lab_pin.sym} 320 3810 0 0 {name=l384 lab=dvp}
C {devices/lab_pin.sym} 320 3830 0 0 {name=l385 lab=vp}
C {devices/lab_pin.sym} 320 3850 0 0 {name=l386 lab=dvn}
C {devices/lab_pin.sym} 320 3870 0 0 {name=l387 lab=vn}
C {devices/lab_pin.sym} 480 3750 0 1 {name=l388 lab=sump}
C {devices/lab_pin.sym} 480 3770 0 1 {name=l389 lab=sumn}
C {cells/scnet_slice.sym} 400 3940 0 0 {name=x12}
C {devices/lab_pin.sym} 320 3940 0 0 {name=l390 lab=vdd}
C {devices/lab_pin.sym} 320 3960 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 320 3980 0 0 {name=l392 lab=vsel12}
C {devices/lab_pin.sym} 320 4000 0 0 {name=l393 lab=dvp}
C {devices/lab_pin.sym} 320 4020 0 0 {name=l394 lab=vp}
C {devices/lab_pin.sym} 320 4040 0 0 {name=l395 lab=dvn}
C {devices/lab_pin.sym} 320 4060 0 0 {name=l396 lab=vn}
C {devices/lab_pin.sym} 480 3940 0 1 {name=l397 lab=sump}
C {devices/lab_pin.sym} 480 3960 0 1 {name=l398 lab=sumn}
C {cells/scnet_slice.sym} 400 4130 0 0 {name=x13}
C {devices/lab_pin.sym} 320 4130 0 0 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 320 4150 0 0 {name=l400 lab=vss}
C {devices/lab_pin.sym} 320 4170 0 0 {name=l401 lab=vsel13}
C {devices/lab_pin.sym} 320 4190 0 0 {name=l402 lab=dvp}
C {devices/lab_pin.sym} 320 4210 0 0 {name=l403 lab=vp}
C {devices/lab_pin.sym} 320 4230 0 0 {name=l404 lab=dvn}
C {devices/lab_pin.sym} 320 4250 0 0 {name=l405 lab=vn}
C {devices/lab_pin.sym} 480 4130 0 1 {name=l406 lab=sump}
C {devices/lab_pin.sym} 480 4150 0 1 {name=l407 lab=sumn}
C {cells/scnet_slice.sym} 400 4320 0 0 {name=x14}
C {devices/lab_pin.sym} 320 4320 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} 320 4340 0 0 {name=l409 lab=vss}
C {devices/lab_pin.sym} 320 4360 0 0 {name=l410 lab=vsel14}
C {devices/lab_pin.sym} 320 4380 0 0 {name=l411 lab=dvp}
C {devices/lab_pin.sym} 320 4400 0 0 {name=l412 lab=vp}
C {devices/lab_pin.sym} 320 4420 0 0 {name=l413 lab=dvn}
C {devices/lab_pin.sym} 320 4440 0 0 {name=l414 lab=vn}
C {devices/lab_pin.sym} 480 4320 0 1 {name=l415 lab=sump}
C {devices/lab_pin.sym} 480 4340 0 1 {name=l416 lab=sumn}
C {cells/scnet_slice.sym} 400 4510 0 0 {name=x15}
C {devices/lab_pin.sym} 320 4510 0 0 {name=l417 lab=vdd}
C {devices/lab_pin.sym} 320 4530 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 320 4550 0 0 {name=l419 lab=vsel15}
C {devices/lab_pin.sym} 320 4570 0 0 {name=l420 lab=dvp}
C {devices/lab_pin.sym} 320 4590 0 0 {name=l421 lab=vp}
C {devices/lab_pin.sym} 320 4610 0 0 {name=l422 lab=dvn}
C {devices/lab_pin.sym} 320 4630 0 0 {name=l423 lab=vn}
C {devices/lab_pin.sym} 480 4510 0 1 {name=l424 lab=sump}
C {devices/lab_pin.sym} 480 4530 0 1 {name=l425 lab=sumn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4700 0 0 {name=C34 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 4670 0 1 {name=l426 lab=sump}
C {devices/lab_pin.sym} 400 4730 0 1 {name=l427 lab=dvp}
T {unit 16, always on the dVBE bus} 340 4745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 4700 0 0 {name=C35 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 4670 0 1 {name=l428 lab=sumn}
C {devices/lab_pin.sym} 620 4730 0 1 {name=l429 lab=dvn}
