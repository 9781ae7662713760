v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 180 0 0 {name=p3 lab=ibota}
C {ipin.sym} -200 220 0 0 {name=p4 lab=vcm}
C {ipin.sym} -200 260 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 300 0 0 {name=p6 lab=inn}
C {opin.sym} -200 340 0 0 {name=p7 lab=outp}
C {opin.sym} -200 380 0 0 {name=p8 lab=outn}
C {cells/ota_amp.sym} 200 300 0 0 {name=X1}
C {lab_pin.sym} 120 310 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 330 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 350 0 0 {name=l11 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 120 370 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 390 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 410 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 430 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 450 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 470 0 0 {name=l17 sig_type=std_logic lab=vcf}
T {amplifier} 150 250 0 0 0.20 0.20 {}
C {cells/ota_cmfb.sym} 460 300 0 0 {name=X2}
C {lab_pin.sym} 380 310 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 330 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 350 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 370 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 390 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 410 0 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 430 0 0 {name=l25 sig_type=std_logic lab=vcf}
T {CMFB, a separate cell so a testbench can open its loop} 400 250 0 0 0.20 0.20 {}
T {wire loads} 200 1750 0 0 0.30 0.30 {}
C {devices/parax_cap.sym} 720 300 0 0 {name=C10 gnd=vss value=5f m=1}
C {lab_pin.sym} 720 290 0 0 {name=l27 sig_type=std_logic lab=outp}
T {wire load} 660 345 0 0 0.20 0.20 {}
C {devices/parax_cap.sym} 980 300 0 0 {name=C11 gnd=vss value=5f m=1}
C {lab_pin.sym} 980 290 0 0 {name=l28 sig_type=std_logic lab=outn}
T {wire load} 920 345 0 0 0.20 0.20 {}
