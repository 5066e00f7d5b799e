* Stand-in pfd

.subckt pfd ref fdiv up upb dn dnb vdd vss
ain [ref fdiv] [dref dfdiv] bhv_in
ahigh high bhv_pullup
aup high dref null clear dup dupb bhv_dff
adn high dfdiv null clear ddn ddnb bhv_dff
aclear [dup ddn] clear bhv_and
aout [dup dupb ddn ddnb] [up upb dn dnb] bhv_out
.ends
