v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1360 0 0 {name=p1 lab=ea}
C {iopin.sym} -300 -1320 0 0 {name=p2 lab=eb}
C {iopin.sym} -300 -1280 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 -1000 0 0 {name=QD0
model=pnp_05v5_W3p40L3p40 m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -1030 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -1000 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -970 0 0 {name=l3 sig_type=std_logic lab=vss}
T {end dummy} 160 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 440 -1000 0 0 {name=QA0
model=pnp_05v5_W3p40L3p40 m=1
spiceprefix=X
}
C {lab_pin.sym} 460 -1030 0 0 {name=l4 sig_type=std_logic lab=ea}
C {lab_pin.sym} 420 -1000 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -970 0 0 {name=l6 sig_type=std_logic lab=vss}
T {W3p40: low re and rb} 500 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 780 -1000 0 0 {name=QB0
model=pnp_05v5_W3p40L3p40 m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -1030 0 0 {name=l7 sig_type=std_logic lab=eb}
C {lab_pin.sym} 760 -1000 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -970 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1120 -1000 0 0 {name=QB1
model=pnp_05v5_W3p40L3p40 m=1
spiceprefix=X
}
C {lab_pin.sym} 1140 -1030 0 0 {name=l10 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1100 -1000 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -970 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1460 -1000 0 0 {name=QA1
model=pnp_05v5_W3p40L3p40 m=1
spiceprefix=X
}
C {lab_pin.sym} 1480 -1030 0 0 {name=l13 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1440 -1000 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -970 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1800 -1000 0 0 {name=QD1
model=pnp_05v5_W3p40L3p40 m=1
spiceprefix=X
}
C {lab_pin.sym} 1820 -1030 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -1000 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -970 0 0 {name=l18 sig_type=std_logic lab=vss}
T {end dummy} 1860 -1020 0 0 0.2 0.2 {}
