clocks and a resistive supply load for the loop measurement tests
vdd vdd 0 0.7
rload vdd 0 1k
vref fref 0 pulse(0 0.7 100p 20p 20p 1.23n 2.5n)
rref fref 0 10k
vdiv fdiv 0 pulse(0 0.7 103p 20p 20p 730p 2.5n)
rdiv fdiv 0 10k
vout clk 0 pulse(0 0.7 50p 20p 20p 105p 249.99p)
rout clk 0 10k
.options method=trap
.tran 5p 60n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata clocks.txt v(fref) v(fdiv) v(clk) v(vdd) i(vdd)
.endc
.end
