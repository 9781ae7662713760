* an instance of no subcircuit
.subckt pair a b
x1 a b missing_cell
.ends
