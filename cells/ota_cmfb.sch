v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 180 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 260 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 300 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 340 0 0 {name=p7 lab=vcf}
T {CMFB: the two sensing currents sum on one node, which sets the gate of the output sinks' CMFB halves} 200 1300 0 0 0.30 0.30 {}
T {so a sensing pair's mismatch moves the common mode only, not the difference} 200 1340 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M19 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 180 300 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 330 0 0 {name=l11 sig_type=std_logic lab=cmtp}
C {lab_pin.sym} 220 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {senses outp; 1 uA, low W/L: linear over swing} 140 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 300 0 0 {name=M21 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 300 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 330 0 0 {name=l15 sig_type=std_logic lab=cmtp}
C {lab_pin.sym} 480 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {reference half, as M19} 400 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=M23 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 700 300 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 330 0 0 {name=l19 sig_type=std_logic lab=cmtn}
C {lab_pin.sym} 740 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {senses outn; 1 uA, as M19} 660 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 300 0 0 {name=M25 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 300 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 330 0 0 {name=l23 sig_type=std_logic lab=cmtn}
C {lab_pin.sym} 1000 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {reference half, as M19} 920 345 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M27 L=4 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l25 sig_type=std_logic lab=cmtp}
C {lab_pin.sym} 180 520 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 550 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 uA pair tail, as the OTA diode} 140 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=M28 L=4 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l29 sig_type=std_logic lab=cmtn}
C {lab_pin.sym} 440 520 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 550 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 520 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2 uA pair tail, as the OTA diode} 400 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=M31 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 520 0 1 {name=l34 sig_type=std_logic lab=sum}
C {lab_pin.sym} 740 550 0 0 {name=l35 sig_type=std_logic lab=sum}
C {lab_pin.sym} 740 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {2 uA sum diode; L=1: pole far above the CM loop} 660 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 520 0 0 {name=M32 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 520 0 1 {name=l38 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1000 550 0 0 {name=l39 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1000 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1:1 mirror of the sum into vcf} 920 565 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=M33 L=2 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l41 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1220 520 0 1 {name=l42 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1260 550 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 520 0 0 {name=l44 sig_type=std_logic lab=vss}
T {2 uA diode: twice each CMFB sink half (1 uA)} 1180 565 0 0 0.20 0.20 {}
T {wire loads} 200 1750 0 0 0.30 0.30 {}
C {devices/parax_cap.sym} 200 740 0 0 {name=C1 gnd=vss value=3f m=1}
C {lab_pin.sym} 200 730 0 0 {name=l45 sig_type=std_logic lab=sum}
T {wire load} 140 785 0 0 0.20 0.20 {}
C {devices/parax_cap.sym} 460 740 0 0 {name=C2 gnd=vss value=5f m=1}
C {lab_pin.sym} 460 730 0 0 {name=l46 sig_type=std_logic lab=vcf}
T {wire load} 400 785 0 0 0.20 0.20 {}
