* a two-port cell
.subckt pair a b
XR1 a b 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
.ends
