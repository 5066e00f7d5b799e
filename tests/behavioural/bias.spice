* Stand-in bias

* bias: preset switch only
.subckt bias en preset vctrl ibias vdd vss
svp vctrl vp preset vss bhv_switch
vp vp vss 0.35
.ends
