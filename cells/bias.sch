v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1320 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -1280 0 0 {name=p3 lab=bias_en}
C {ipin.sym} -300 -1240 0 0 {name=p4 lab=trim0}
C {ipin.sym} -300 -1200 0 0 {name=p5 lab=trim1}
C {ipin.sym} -300 -1160 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -1120 0 0 {name=p7 lab=trim3}
C {opin.sym} -300 -1080 0 0 {name=p8 lab=vpb}
C {opin.sym} -300 -1040 0 0 {name=p9 lab=vpc}
C {iopin.sym} -300 -1000 0 0 {name=p10 lab=ibota}
C {opin.sym} -300 -960 0 0 {name=p11 lab=vcm}
C {opin.sym} -300 -920 0 0 {name=p12 lab=bias_ok}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MENP
L=0.5
W=1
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
C {lab_pin.sym} 120 -970 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 80 -1000 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 120 -1030 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -1000 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 160 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -1000 0 0 {name=MENN
L=0.5
W=0.5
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
C {lab_pin.sym} 460 -1030 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 -1000 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 460 -970 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -1000 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -740 0 0 {name=MP1
L=8
W=4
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
C {lab_pin.sym} 120 -710 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 -740 0 0 {name=l10 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 120 -770 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -740 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {unit device: W/L of the units} 160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -740 0 0 {name=MC1
L=2
W=4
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
C {lab_pin.sym} 460 -710 0 0 {name=l13 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 -740 0 0 {name=l14 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 460 -770 0 0 {name=l15 sig_type=std_logic lab=a1}
C {lab_pin.sym} 460 -740 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {unit cascode} 500 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -740 0 0 {name=MP2
L=8
W=4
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
C {lab_pin.sym} 800 -710 0 0 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 760 -740 0 0 {name=l18 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 800 -770 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -740 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -740 0 0 {name=MC2
L=2
W=4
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
C {lab_pin.sym} 1140 -710 0 0 {name=l21 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1100 -740 0 0 {name=l22 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1140 -770 0 0 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1140 -740 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=MN1
L=1
W=20
nf=4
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
C {lab_pin.sym} 120 -510 0 0 {name=l25 sig_type=std_logic lab=vn}
C {lab_pin.sym} 80 -480 0 0 {name=l26 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 -450 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -480 0 0 {name=l28 sig_type=std_logic lab=vss}
T {weak inversion, 1 of 8} 160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -480 0 0 {name=MN2
L=1
W=160
nf=32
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
C {lab_pin.sym} 460 -510 0 0 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 -480 0 0 {name=l30 sig_type=std_logic lab=vn}
C {lab_pin.sym} 460 -450 0 0 {name=l31 sig_type=std_logic lab=rt}
C {lab_pin.sym} 460 -480 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8 of 8, sets dVGS} 500 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -480 0 0 {name=MNC2
L=1
W=20
nf=4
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
C {lab_pin.sym} 800 -510 0 0 {name=l164 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 760 -480 0 0 {name=l165 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 800 -450 0 0 {name=l166 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 -480 0 0 {name=l167 sig_type=std_logic lab=vss}
T {cascode: MN2 drain off vpb} 840 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -740 0 0 {name=MPB
L=8
W=4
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
C {lab_pin.sym} 1480 -770 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -740 0 0 {name=l169 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1480 -710 0 0 {name=l170 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1480 -740 0 0 {name=l171 sig_type=std_logic lab=vdd}
T {copy of MP2, about 1 uA} 1520 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -480 0 0 {name=MDB
L=4
W=4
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
C {lab_pin.sym} 1140 -510 0 0 {name=l172 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1100 -480 0 0 {name=l173 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1140 -450 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -480 0 0 {name=l175 sig_type=std_logic lab=vss}
T {vcn: headroom for MNC2 and MN2} 1180 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -220 0 0 {name=RB
W=0.35
L=139.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -250 0 0 {name=l176 sig_type=std_logic lab=rt}
C {lab_pin.sym} 100 -190 0 0 {name=l177 sig_type=std_logic lab=rb}
C {lab_pin.sym} 80 -220 0 0 {name=l178 sig_type=std_logic lab=vss}
T {base, 7 trim units} 130 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MTB
L=0.5
W=3.5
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
C {lab_pin.sym} 120 10 0 0 {name=l179 sig_type=std_logic lab=rb}
C {lab_pin.sym} 80 40 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 70 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 40 0 0 {name=l182 sig_type=std_logic lab=vss}
T {always on: Ron tracks the bits} 160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -220 0 0 {name=RT0
W=0.35
L=918.60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 -250 0 0 {name=l183 sig_type=std_logic lab=rt}
C {lab_pin.sym} 440 -190 0 0 {name=l184 sig_type=std_logic lab=r0}
C {lab_pin.sym} 420 -220 0 0 {name=l185 sig_type=std_logic lab=vss}
T {one trim unit, 1/15 of code 8} 470 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=MT0
L=0.5
W=0.5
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
C {lab_pin.sym} 460 10 0 0 {name=l186 sig_type=std_logic lab=r0}
C {lab_pin.sym} 420 40 0 0 {name=l187 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 460 70 0 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 40 0 0 {name=l189 sig_type=std_logic lab=vss}
T {L=0.5: leakage at fast_hot} 500 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 -220 0 0 {name=RT1
W=0.35
L=459.30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 -250 0 0 {name=l190 sig_type=std_logic lab=rt}
C {lab_pin.sym} 780 -190 0 0 {name=l191 sig_type=std_logic lab=r1}
C {lab_pin.sym} 760 -220 0 0 {name=l192 sig_type=std_logic lab=vss}
T {2 trim units} 810 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=MT1
L=0.5
W=1.0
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
C {lab_pin.sym} 800 10 0 0 {name=l193 sig_type=std_logic lab=r1}
C {lab_pin.sym} 760 40 0 0 {name=l194 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 800 70 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 40 0 0 {name=l196 sig_type=std_logic lab=vss}
T {W in step with the branch} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -220 0 0 {name=RT2
W=0.35
L=229.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -250 0 0 {name=l197 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1120 -190 0 0 {name=l198 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1100 -220 0 0 {name=l199 sig_type=std_logic lab=vss}
T {4 trim units} 1150 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 40 0 0 {name=MT2
L=0.5
W=2.0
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
C {lab_pin.sym} 1140 10 0 0 {name=l200 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1100 40 0 0 {name=l201 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1140 70 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 40 0 0 {name=l203 sig_type=std_logic lab=vss}
T {W in step with the branch} 1180 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -220 0 0 {name=RT3
W=0.35
L=114.83
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 -250 0 0 {name=l204 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1460 -190 0 0 {name=l205 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1440 -220 0 0 {name=l206 sig_type=std_logic lab=vss}
T {8 trim units} 1490 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=MT3
L=0.5
W=4.0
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
C {lab_pin.sym} 1480 10 0 0 {name=l207 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1440 40 0 0 {name=l208 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1480 70 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 40 0 0 {name=l210 sig_type=std_logic lab=vss}
T {W in step with the branch} 1520 20 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 2120 0 0 {name=CW6 gnd=vss value=150f m=1}
C {lab_pin.sym} 1800 2110 0 0 {name=l211 sig_type=std_logic lab=rt}
T {poly of the trim branches} 1830 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN3
L=1
W=20
nf=4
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
C {lab_pin.sym} 120 270 0 0 {name=l64 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 80 300 0 0 {name=l65 sig_type=std_logic lab=vn}
C {lab_pin.sym} 120 330 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l67 sig_type=std_logic lab=vss}
T {unit current for vpc} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 300 0 0 {name=MPC
L=8
W=1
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
C {lab_pin.sym} 460 330 0 0 {name=l68 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 420 300 0 0 {name=l69 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 460 270 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {narrow diode: vpc below vpb} 500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MN4
L=1
W=40
nf=8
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
C {lab_pin.sym} 800 270 0 0 {name=l72 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 760 300 0 0 {name=l73 sig_type=std_logic lab=vn}
C {lab_pin.sym} 800 330 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 300 0 0 {name=l75 sig_type=std_logic lab=vss}
T {2 uA to the OTA} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MS1
L=20
W=0.6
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
C {lab_pin.sym} 120 590 0 0 {name=l76 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 560 0 0 {name=l77 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 120 530 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 560 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {2 x L=20 pull-up, about 0.4 uA} 160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 560 0 0 {name=MS0
L=10
W=0.6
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
C {lab_pin.sym} 460 590 0 0 {name=l80 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 560 0 0 {name=l81 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 460 530 0 0 {name=l82 sig_type=std_logic lab=x1}
C {lab_pin.sym} 460 560 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 560 0 0 {name=MS2
L=1
W=80
nf=16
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
C {lab_pin.sym} 800 530 0 0 {name=l84 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 560 0 0 {name=l85 sig_type=std_logic lab=vn}
C {lab_pin.sym} 800 590 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 560 0 0 {name=l87 sig_type=std_logic lab=vss}
T {4x the core against MS1: off at code 0} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 560 0 0 {name=MS3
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
C {lab_pin.sym} 1140 530 0 0 {name=l88 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1100 560 0 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 1140 590 0 0 {name=l90 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1140 560 0 0 {name=l91 sig_type=std_logic lab=vss}
T {kick while x is high} 1180 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 560 0 0 {name=MS4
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
C {lab_pin.sym} 1480 530 0 0 {name=l92 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1440 560 0 0 {name=l93 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 590 0 0 {name=l94 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1480 560 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 560 0 0 {name=MS5
L=1
W=0.5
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
C {lab_pin.sym} 1820 590 0 0 {name=l96 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 560 0 0 {name=l97 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1820 530 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 560 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {x high when disabled} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 820 0 0 {name=MS6
L=0.5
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
C {lab_pin.sym} 120 790 0 0 {name=l100 sig_type=std_logic lab=ks}
C {lab_pin.sym} 80 820 0 0 {name=l101 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 120 850 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 820 0 0 {name=l103 sig_type=std_logic lab=vss}
T {no kick current when disabled} 160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1080 0 0 {name=MD1
L=2
W=0.5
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
C {lab_pin.sym} 120 1110 0 0 {name=l104 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 80 1080 0 0 {name=l105 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 120 1050 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1080 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {power-down, long for leakage} 160 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1080 0 0 {name=MD2
L=2
W=0.5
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
C {lab_pin.sym} 460 1110 0 0 {name=l108 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 420 1080 0 0 {name=l109 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 460 1050 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1080 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1080 0 0 {name=MD3
L=2
W=0.5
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
C {lab_pin.sym} 800 1050 0 0 {name=l112 sig_type=std_logic lab=vn}
C {lab_pin.sym} 760 1080 0 0 {name=l113 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 800 1110 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1080 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1340 0 0 {name=MV
L=0.5
W=4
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
C {lab_pin.sym} 120 1370 0 0 {name=l116 sig_type=std_logic lab=vt}
C {lab_pin.sym} 80 1340 0 0 {name=l117 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 120 1310 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1340 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {divider switch, Ron under 0.5 %} 160 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 1340 0 0 {name=RV1
W=0.35
L=650
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 1310 0 0 {name=l120 sig_type=std_logic lab=vt}
C {lab_pin.sym} 440 1370 0 0 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 1340 0 0 {name=l122 sig_type=std_logic lab=vss}
T {vcm about vdd/2} 470 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1340 0 0 {name=RV2
W=0.35
L=650
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 1310 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 780 1370 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1340 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MK1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1630 0 0 {name=l126 sig_type=std_logic lab=k1}
C {lab_pin.sym} 80 1600 0 0 {name=l127 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1570 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1600 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {NOR of x and en_b} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1600 0 0 {name=MK2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 1630 0 0 {name=l130 sig_type=std_logic lab=ok0}
C {lab_pin.sym} 420 1600 0 0 {name=l131 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 460 1570 0 0 {name=l132 sig_type=std_logic lab=k1}
C {lab_pin.sym} 460 1600 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MK3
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
C {lab_pin.sym} 800 1570 0 0 {name=l134 sig_type=std_logic lab=ok0}
C {lab_pin.sym} 760 1600 0 0 {name=l135 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 1630 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=MK4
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
C {lab_pin.sym} 1140 1570 0 0 {name=l138 sig_type=std_logic lab=ok0}
C {lab_pin.sym} 1100 1600 0 0 {name=l139 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1140 1630 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1600 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MK5
L=0.5
W=1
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
C {lab_pin.sym} 120 1890 0 0 {name=l142 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 80 1860 0 0 {name=l143 sig_type=std_logic lab=ok0}
C {lab_pin.sym} 120 1830 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1860 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {L=0.5: leakage at fast_hot} 160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1860 0 0 {name=MK6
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
C {lab_pin.sym} 460 1830 0 0 {name=l146 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 420 1860 0 0 {name=l147 sig_type=std_logic lab=ok0}
C {lab_pin.sym} 460 1890 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1860 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1860 0 0 {name=MK7
L=0.5
W=1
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
C {lab_pin.sym} 800 1890 0 0 {name=l150 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 760 1860 0 0 {name=l151 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 800 1830 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1860 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1860 0 0 {name=MK8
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
C {lab_pin.sym} 1140 1830 0 0 {name=l154 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1100 1860 0 0 {name=l155 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 1140 1890 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1860 0 0 {name=l157 sig_type=std_logic lab=vss}
C {parax_cap.sym} 100 2120 0 0 {name=CW1 gnd=vss value=20f m=1}
C {lab_pin.sym} 100 2110 0 0 {name=l158 sig_type=std_logic lab=vpb}
T {wire load, 200 um to units} 130 2100 0 0 0.2 0.2 {}
C {parax_cap.sym} 440 2120 0 0 {name=CW2 gnd=vss value=20f m=1}
C {lab_pin.sym} 440 2110 0 0 {name=l159 sig_type=std_logic lab=vpc}
C {parax_cap.sym} 780 2120 0 0 {name=CW3 gnd=vss value=30f m=1}
C {lab_pin.sym} 780 2110 0 0 {name=l160 sig_type=std_logic lab=ibota}
T {wire load, 300 um to the OTA} 810 2100 0 0 0.2 0.2 {}
C {parax_cap.sym} 1120 2120 0 0 {name=CW4 gnd=vss value=30f m=1}
C {lab_pin.sym} 1120 2110 0 0 {name=l161 sig_type=std_logic lab=vcm}
C {parax_cap.sym} 1460 2120 0 0 {name=CW5 gnd=vss value=20f m=1}
C {lab_pin.sym} 1460 2110 0 0 {name=l162 sig_type=std_logic lab=bias_ok}
