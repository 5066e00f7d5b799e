* Multi-modulus divider
.subckt mmd fin mod3 mod2 mod1 mod0 fdiv vdd vss
xcell0 fin modout1 p0 fout0 modout0 vdd vss tspc23
xcell1 fout0 modin1 p1 fout1 modout1 vdd vss tspc23
xcell2 clk2 vdd p2 fout2 modout2 vdd vss tspc23
xext fout1 modout1 modout2 mod3 mod2 mod1 mod0 clk2 modin1 p2 p1 p0 fdiv vdd vss mmd_ext
.ends mmd
