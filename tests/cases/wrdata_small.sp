wrdata sample for the measurement tests

* pulse crosses 0.6 V rising at 0.125 ns and 1.792 ns, falling at 0.875 ns
va a 0 pulse(0 1.2 0.1n 50p 50p 0.7n 1.667n)
vb b 0 sin(0.6 0.3 300meg)

.tran 0.5n 2n

* run from this folder: ngspice -b wrdata_small.sp
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_small.txt v(a) v(b)
quit
.endc

.end
