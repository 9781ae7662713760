* Mastif front end: bias, unit sources and PNP pair

.subckt frontend vdd vss bias_en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb
+ ibota vcm bias_ok
xbias vdd vss bias_en trim0 trim1 trim2 trim3 vpb vpc ibota vcm bias_ok bias
xunits vdd vss vpb vpc sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb units
xpnp ea eb vss pnp_pair
.ends frontend
