* Stand-in chargepump

* chargepump: ideal currents, (10 + trim) x 3.6 uA
.subckt chargepump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 ibias vcp vdd vss
.param iu=3.6u
bcp vss vcp i = (0.5-0.5*tanh((v(hold)-v(vdd)/2)/0.02)) * {iu}*(10 + 16*(0.5+0.5*tanh((v(trim4)-v(vdd)/2)/0.02)) + 8*(0.5+0.5*tanh((v(trim3)-v(vdd)/2)/0.02)) + 4*(0.5+0.5*tanh((v(trim2)-v(vdd)/2)/0.02)) + 2*(0.5+0.5*tanh((v(trim1)-v(vdd)/2)/0.02)) + (0.5+0.5*tanh((v(trim0)-v(vdd)/2)/0.02))) * (v(up)-v(dn))/v(vdd)
rib ibias vss 1g
.ends
