* A device with no fin count
.subckt top a vss
N1 a a vss vss nmos_rvt l=20n
.ends
