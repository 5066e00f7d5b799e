* A block whose cell is not defined
.subckt top a vss
x1 a vss nothing
.ends
