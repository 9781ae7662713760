v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 180 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 220 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 260 0 0 {name=p5 lab=strobe}
C {opin.sym} -200 300 0 0 {name=p6 lab=cmp}
T {StrongARM latch} 200 150 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 300 0 1 {name=l8 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 220 330 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {strobe switch, fast pull-down} 140 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M2 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 300 0 1 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 330 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l14 sig_type=std_logic lab=vss}
T {L=0.3: input cap under 20 fF} 400 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M3 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 300 0 1 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 330 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {L=0.3: input cap under 20 fF} 660 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} 960 300 0 1 {name=l20 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1000 330 0 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1000 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {latch gain} 920 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M5 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 300 0 1 {name=l24 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1260 330 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1260 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {latch gain} 1180 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M6 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l27 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 300 0 1 {name=l28 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1520 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {latch gain} 1440 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=M7 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 330 0 0 {name=l31 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1740 300 0 1 {name=l32 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1780 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {latch gain} 1700 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=M8 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2000 300 0 1 {name=l36 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2040 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {reset, small load} 1960 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M9 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l39 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 520 0 1 {name=l40 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 220 490 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {reset, small load} 140 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 520 0 0 {name=M10 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 520 0 1 {name=l44 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 480 490 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 520 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {reset, no memory} 400 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=M11 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l47 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 520 0 1 {name=l48 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 740 490 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 520 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {reset, no memory} 660 565 0 0 0.20 0.20 {}
T {buffers keep the latch load on a1, a2 the same in either state} 200 650 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 520 0 0 {name=M20 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l51 sig_type=std_logic lab=b1}
C {lab_pin.sym} 960 520 0 1 {name=l52 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1000 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {small load on a1} 920 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=M21 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 520 0 1 {name=l56 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1260 550 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {small load on a1} 1180 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=M22 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1480 520 0 1 {name=l60 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1520 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {restores polarity} 1440 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=M23 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1740 520 0 1 {name=l64 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1780 550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 520 0 0 {name=l66 sig_type=std_logic lab=vss}
T {restores polarity} 1700 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 520 0 0 {name=M24 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 550 0 0 {name=l67 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2000 520 0 1 {name=l68 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2040 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 520 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {small load on a2} 1960 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=M25 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l71 sig_type=std_logic lab=b2}
C {lab_pin.sym} 180 740 0 1 {name=l72 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 770 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 740 0 0 {name=l74 sig_type=std_logic lab=vss}
T {small load on a2} 140 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 740 0 0 {name=M26 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l75 sig_type=std_logic lab=s2}
C {lab_pin.sym} 440 740 0 1 {name=l76 sig_type=std_logic lab=b2}
C {lab_pin.sym} 480 710 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 740 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {restores polarity} 400 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 740 0 0 {name=M27 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 710 0 0 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 740 0 1 {name=l80 sig_type=std_logic lab=b2}
C {lab_pin.sym} 740 770 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 740 0 0 {name=l82 sig_type=std_logic lab=vss}
T {restores polarity} 660 785 0 0 0.20 0.20 {}
T {NAND latch, s1 low sets cmp} 200 900 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 740 0 0 {name=M12 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l83 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 960 740 0 1 {name=l84 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 710 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 740 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {NAND pull-up} 920 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 740 0 0 {name=M13 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l87 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1220 740 0 1 {name=l88 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1260 710 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 740 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1180 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=M14 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l91 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1480 740 0 1 {name=l92 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1520 770 0 0 {name=l93 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 740 0 0 {name=l94 sig_type=std_logic lab=vss}
T {NAND stack} 1440 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=M15 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 710 0 0 {name=l95 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1740 740 0 1 {name=l96 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 1780 770 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 740 0 0 {name=l98 sig_type=std_logic lab=vss}
T {NAND stack} 1700 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 740 0 0 {name=M16 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 770 0 0 {name=l99 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 2000 740 0 1 {name=l100 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2040 710 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 740 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1960 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=M17 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 0 {name=l103 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 180 960 0 1 {name=l104 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 220 930 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {NAND pull-up} 140 1005 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 960 0 0 {name=M18 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l107 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 440 960 0 1 {name=l108 sig_type=std_logic lab=s2}
C {lab_pin.sym} 480 990 0 0 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 960 0 0 {name=l110 sig_type=std_logic lab=vss}
T {NAND stack} 400 1005 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=M19 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 930 0 0 {name=l111 sig_type=std_logic lab=n2}
C {lab_pin.sym} 700 960 0 1 {name=l112 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 740 990 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 960 0 0 {name=l114 sig_type=std_logic lab=vss}
T {NAND stack} 660 1005 0 0 0.20 0.20 {}
C {parax_cap.sym} -400 600 0 0 {name=CW1 gnd=vss value=8f m=1}
C {lab_pin.sym} -400 590 0 0 {name=lw1 sig_type=std_logic lab=inp}
C {parax_cap.sym} -300 600 0 0 {name=CW2 gnd=vss value=8f m=1}
C {lab_pin.sym} -300 590 0 0 {name=lw2 sig_type=std_logic lab=inn}
T {wire loads, 80 um from the OTA outputs} -420 620 0 0 0.2 0.2 {}
C {parax_cap.sym} -200 600 0 0 {name=CW3 gnd=vss value=10f m=1}
C {lab_pin.sym} -200 590 0 0 {name=lw3 sig_type=std_logic lab=strobe}
C {parax_cap.sym} -100 600 0 0 {name=CW4 gnd=vss value=15f m=1}
C {lab_pin.sym} -100 590 0 0 {name=lw4 sig_type=std_logic lab=cmp}
T {wire loads, strobe 100 um, cmp 150 um to the controller} -220 640 0 0 0.2 0.2 {}
