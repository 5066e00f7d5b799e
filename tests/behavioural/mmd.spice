* Stand-in mmd

* Counts ring edges down from mod - 1 to 0 and reads mod[3:0] at 0, late in the cycle like the
* transistor divider. fdiv is high in counts 3 to 0, so it rises on the ring edge into count 3.
* fin and mod[3:0] are digital: the ring and the logic drive them without bridges.
.subckt mmd fin mod3 mod2 mod1 mod0 fdiv vdd vss
acount [mod3 mod2 mod1 mod0] fin null [dfdiv] bhv_counter
aout [dfdiv] [fdiv] bhv_out
.ends
