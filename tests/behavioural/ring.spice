* Stand-in ring

* Four limiting gm-C stages. The stage conductance follows f(vctrl), a cubic fitted to the
* ring bench, because the period of this ring is kring * cnode / g.
.subckt ring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
xs1 ph0 ph4 ph1 ph5 vctrl vdd vss bhv_gmstage
xs2 ph1 ph5 ph2 ph6 vctrl vdd vss bhv_gmstage
xs3 ph2 ph6 ph3 ph7 vctrl vdd vss bhv_gmstage
xs4 ph3 ph7 ph4 ph0 vctrl vdd vss bhv_gmstage
.ends

.subckt bhv_gmstage ip in op on vctrl vdd vss
.param cnode=20f kring=0.2025 vswing=0.25
.param fit0=3.58 fit1=1.2 fit2=0 fit3=0
bp vss op i = {cnode/kring*1e9}*({fit0}+{fit1}*v(vctrl)+{fit2}*v(vctrl)^2+{fit3}*v(vctrl)^3)*({vswing}*tanh((v(ip)-v(in))/0.04)-(v(op)-v(vdd)/2))
bn vss on i = {cnode/kring*1e9}*({fit0}+{fit1}*v(vctrl)+{fit2}*v(vctrl)^2+{fit3}*v(vctrl)^3)*(-{vswing}*tanh((v(ip)-v(in))/0.04)-(v(on)-v(vdd)/2))
cp op vss {cnode}
cn on vss {cnode}
.ends
