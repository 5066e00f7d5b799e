* Stand-in mmd

* Divides by 10 whatever the modulus inputs say, so the stand-in loop runs in integer mode only.
.subckt mmd fin mod3 mod2 mod1 mod0 fdiv vdd vss
ain [fin] [dfin] bhv_in
acount dfin dfdiv bhv_divide
aout [dfdiv] [fdiv] bhv_out
rmod3 mod3 vss 1meg
rmod2 mod2 vss 1meg
rmod1 mod1 vss 1meg
rmod0 mod0 vss 1meg
.ends
