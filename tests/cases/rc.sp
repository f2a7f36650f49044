rc low-pass, writes rc_ac.txt and rc_tran.txt for the table tests (ngspice -b rc.sp)
v1 in 0 dc 0 ac 1 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
ac dec 2 1e6 1e9
wrdata rc_ac.txt v(out) v(in)
tran 1n 5n
wrdata rc_tran.txt v(out) i(v1)
.endc
.end
