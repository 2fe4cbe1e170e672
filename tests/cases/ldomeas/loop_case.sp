* Middlebrook probe on a behavioural two-pole loop (a test of ldomeas only)
e1 n1 0 0 x 1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
rout n3 y 1k
c2 y 0 160.76p
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0
rin x 0 100k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1 100meg
let tv = -v(y)/v(x)
wrdata loop_v.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let ix = -i(vinj)
let ti = (1 - ix)/ix
wrdata loop_i.dat ti
.endc
.end
