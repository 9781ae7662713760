* Mastif modulator: switched-capacitor integrator, OTA, comparator and phase generator

.subckt modulator vdd vss ea eb swap bs int_rst gck vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7
+ vsel8 vsel9 vsel10 vsel11 vsel12 vsel13 vsel14 vsel15 ibota vcm cmp p1
xscnet vdd vss ea eb swap bs int_rst p1 p1e p2 p2e vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7
+ vsel8 vsel9 vsel10 vsel11 vsel12 vsel13 vsel14 vsel15 sump sumn outp outn scnet
xota vdd vss ibota vcm sump sumn outp outn ota
xcomparator vdd vss outp outn strobe cmp comparator
xphases vdd vss gck p1 p1e p2 p2e strobe phases
.ends modulator
