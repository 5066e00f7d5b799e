* A capacitor whose value is garbled
.subckt top a vss
C1 a vss {eighty picofarad}
.ends
