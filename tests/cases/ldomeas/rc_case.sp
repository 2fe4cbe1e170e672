* ldomeas test case: an RC (1 kohm, 1 nF) by ngspice 45
vvin in 0 dc 1 ac 1 pwl(0 0 1u 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 2 1k 1meg
let tv = v(out)/v(in)
let m = mag(v(out))
wrdata rc_ac.dat v(out) m tv
tran 0.5u 3u
wrdata rc_tran.dat v(out) v(in) i(vvin)
unset wr_singlescale
ac dec 1 1k 100k
let m = mag(v(out))
wrdata rc_ac_noscale.dat m v(out)
.endc
.end
