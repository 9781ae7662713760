* units, extracted by Magic
.subckt units vdd
.ends
* pnp_pair, extracted by Magic
.subckt pnp_pair ea eb
.ends
