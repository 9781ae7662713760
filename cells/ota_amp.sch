v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 180 0 0 {name=p3 lab=ibota}
C {iopin.sym} -200 220 0 0 {name=p4 lab=inp}
C {iopin.sym} -200 260 0 0 {name=p5 lab=inn}
C {iopin.sym} -200 300 0 0 {name=p6 lab=outp}
C {iopin.sym} -200 340 0 0 {name=p7 lab=outn}
C {iopin.sym} -200 380 0 0 {name=p8 lab=vbn}
C {iopin.sym} -200 420 0 0 {name=p9 lab=vcf}
T {current sources in fingers W=4 L=4 of 0.5 uA} 200 150 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M1 L=4 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l11 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 180 300 0 1 {name=l12 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 220 270 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {2 uA reference diode} 140 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 300 0 0 {name=M2 L=4 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 300 0 1 {name=l16 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 480 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {2 uA to NMOS diode} 400 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M3 L=4 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 300 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {L=4: ro, mirror match} 660 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M4 L=4 W=40 nf=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 300 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {5 uA tail} 920 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 300 0 0 {name=M5 L=2 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l27 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1220 300 0 1 {name=l28 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1260 330 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {lvt, weak inversion: gm, headroom} 1180 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=M6 L=2 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l31 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1480 300 0 1 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 330 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {lvt, weak inversion: gm, headroom} 1440 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 300 0 0 {name=M7 L=4 W=36 nf=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 330 0 0 {name=l35 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1740 300 0 1 {name=l36 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 1780 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {4.5 uA fold source: 2.5 uA input half, 2 uA on} 1700 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 300 0 0 {name=M8 L=4 W=36 nf=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l39 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2000 300 0 1 {name=l40 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 2040 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {4.5 uA fold source: 2.5 uA input half, 2 uA on} 1960 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=M9 L=2 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 520 0 1 {name=l44 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 220 490 0 0 {name=l45 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 220 520 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {L=1: fold pole against gain} 140 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 520 0 0 {name=M10 L=2 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 520 0 1 {name=l48 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 480 490 0 0 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 480 520 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {L=1: fold pole against gain} 400 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M11 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 520 0 1 {name=l52 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 740 550 0 0 {name=l53 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 740 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {cascode for output resistance} 660 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=M12 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 520 0 1 {name=l56 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1000 550 0 0 {name=l57 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1000 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {cascode for output resistance} 920 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=M13 L=4 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l59 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1220 520 0 1 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 550 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {fixed half of the 2 uA sink: 1 uA} 1180 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M14 L=4 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l63 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1480 520 0 1 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l66 sig_type=std_logic lab=vss}
T {fixed half of the 2 uA sink: 1 uA} 1440 565 0 0 0.20 0.20 {}
T {cascode gate bias} 200 1050 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 520 0 0 {name=M15 L=4 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=l67 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1740 520 0 1 {name=l68 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 1780 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {1 uA} 1700 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 520 0 0 {name=M16 L=10 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 490 0 0 {name=l71 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2000 520 0 1 {name=l72 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2040 550 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 520 0 0 {name=l74 sig_type=std_logic lab=vss}
T {low W/L: sink Vds near 0.3 V} 1960 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=M17 L=4 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l75 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 180 740 0 1 {name=l76 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 770 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 740 0 0 {name=l78 sig_type=std_logic lab=vss}
T {1 uA} 140 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 740 0 0 {name=M18 L=4 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l79 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 440 740 0 1 {name=l80 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 480 710 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 740 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {low W/L: source Vsd near 0.4 V} 400 785 0 0 0.20 0.20 {}
C {devices/parax_cap.sym} 720 740 0 0 {name=C10 gnd=vss value=5f m=1}
C {lab_pin.sym} 720 730 0 0 {name=l83 sig_type=std_logic lab=ibota}
T {wire load} 660 785 0 0 0.20 0.20 {}
C {devices/parax_cap.sym} 980 740 0 0 {name=C11 gnd=vss value=5f m=1}
C {lab_pin.sym} 980 730 0 0 {name=l84 sig_type=std_logic lab=vbn}
T {wire load} 920 785 0 0 0.20 0.20 {}
C {devices/parax_cap.sym} 1240 740 0 0 {name=C12 gnd=vss value=3f m=1}
C {lab_pin.sym} 1240 730 0 0 {name=l85 sig_type=std_logic lab=vpc}
T {wire load} 1180 785 0 0 0.20 0.20 {}
C {devices/parax_cap.sym} 1500 740 0 0 {name=C13 gnd=vss value=3f m=1}
C {lab_pin.sym} 1500 730 0 0 {name=l86 sig_type=std_logic lab=vnc}
T {wire load} 1440 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=M29 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 710 0 0 {name=l87 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1740 740 0 1 {name=l88 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1780 770 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 740 0 0 {name=l90 sig_type=std_logic lab=vss}
T {CMFB half of the sink: 1 uA at balance} 1700 785 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 740 0 0 {name=M30 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 710 0 0 {name=l91 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 2000 740 0 1 {name=l92 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2040 770 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 740 0 0 {name=l94 sig_type=std_logic lab=vss}
T {CMFB half of the sink: 1 uA at balance} 1960 785 0 0 0.20 0.20 {}
