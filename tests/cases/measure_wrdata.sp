measure record sample
vref ref 0 sin(0.6 0.6 104e6)
vdiv div 0 pulse(0 1.2 1n 50p 50p 4.7n 9.6n)
rref ref 0 1k
rdiv div 0 1k
.option method=trap
.tran 100p 20n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata measure_wrdata.txt v(ref) v(div)
.endc
.end
