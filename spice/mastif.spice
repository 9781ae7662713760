* Mastif temperature-to-digital macro

.subckt mastif vdd vss clk en trim0 trim1 trim2 trim3 bs count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 count10 count11 count12 ready

xfe vdd vss bias_en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb ibota vcm
+ bias_ok frontend

xmod vdd vss ea eb swap bs int_rst gck vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7 vsel8 vsel9
+ vsel10 vsel11 vsel12 vsel13 vsel14 vsel15 ibota vcm cmp p1 modulator

xctrl vdd vss clk en bias_ok cmp p1 gck bias_en int_rst bs sel0 sel1 sel2 sel3 sel4 sel5 swap
+ vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7 vsel8 vsel9 vsel10 vsel11 vsel12 vsel13 vsel14
+ vsel15 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ count12 ready mastif_ctrl

.ends mastif
