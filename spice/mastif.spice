* Mastif temperature-to-digital macro

.subckt mastif vdd vss clk en trim0 trim1 trim2 trim3 bs count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 count10 count11 count12 ready

xfe vdd vss bias_en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb ibota vcm
+ bias_ok frontend

xmod vdd vss ea eb swap bs_ctrl int_rst gck vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7 vsel8
+ vsel9 vsel10 vsel11 vsel12 vsel13 vsel14 vsel15 ibota vcm cmp p1 modulator

xctrl vdd vss clk en bias_ok cmp p1 gck bias_en int_rst bs_ctrl sel0 sel1 sel2 sel3 sel4 sel5 swap
+ vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7 vsel8 vsel9 vsel10 vsel11 vsel12 vsel13 vsel14
+ vsel15 count_ctrl0 count_ctrl1 count_ctrl2 count_ctrl3 count_ctrl4 count_ctrl5 count_ctrl6
+ count_ctrl7 count_ctrl8 count_ctrl9 count_ctrl10 count_ctrl11 count_ctrl12 ready_ctrl mastif_ctrl

* output pins
* Each pin has its own buffer, so that the chip's route never loads or couples into bs_ctrl, which
* switches the integrator. buf_4 is the smallest kit buffer rated for a 0.2 pF route and a gate at
* ss, -40 C and 1.60 V (0.26 pF); its edge into that load is near 1.1 ns there.
xpin_bs bs_ctrl vss vss vdd vdd bs sky130_fd_sc_hd__buf_4
xpin_ready ready_ctrl vss vss vdd vdd ready sky130_fd_sc_hd__buf_4
xpin_count0 count_ctrl0 vss vss vdd vdd count0 sky130_fd_sc_hd__buf_4
xpin_count1 count_ctrl1 vss vss vdd vdd count1 sky130_fd_sc_hd__buf_4
xpin_count2 count_ctrl2 vss vss vdd vdd count2 sky130_fd_sc_hd__buf_4
xpin_count3 count_ctrl3 vss vss vdd vdd count3 sky130_fd_sc_hd__buf_4
xpin_count4 count_ctrl4 vss vss vdd vdd count4 sky130_fd_sc_hd__buf_4
xpin_count5 count_ctrl5 vss vss vdd vdd count5 sky130_fd_sc_hd__buf_4
xpin_count6 count_ctrl6 vss vss vdd vdd count6 sky130_fd_sc_hd__buf_4
xpin_count7 count_ctrl7 vss vss vdd vdd count7 sky130_fd_sc_hd__buf_4
xpin_count8 count_ctrl8 vss vss vdd vdd count8 sky130_fd_sc_hd__buf_4
xpin_count9 count_ctrl9 vss vss vdd vdd count9 sky130_fd_sc_hd__buf_4
xpin_count10 count_ctrl10 vss vss vdd vdd count10 sky130_fd_sc_hd__buf_4
xpin_count11 count_ctrl11 vss vss vdd vdd count11 sky130_fd_sc_hd__buf_4
xpin_count12 count_ctrl12 vss vss vdd vdd count12 sky130_fd_sc_hd__buf_4

.ends mastif
