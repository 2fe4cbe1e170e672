model bench, block run 2: the error amplifier, AC: its gain from inp, and the ripple at out from VIN
* Filled in and run by ldomeas.model. As ota.sp at code 32: inp at the crossing found there (@VBAL@ V), AC on inp
* (the gain and its lag network); then inp where out drives the stage to the comparison's load (@V10@ V), AC on VIN
* with inp held (how out follows VIN).
.include @HEADER@
.include @NETLIST@
vvin vin_s 0 dc {vdd} ac 0
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vinp inp_s 0 dc @VBAL@ ac 1
rinp inp_s inp 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
von on_s 0 {vdd}
ron on_s on_h 1k
rss vin ss 1k
@XCORE@
vt0 t0_s 0 0
rt0 t0_s t0 1k
vt1 t1_s 0 0
rt1 t1_s t1 1k
vt2 t2_s 0 0
rt2 t2_s t2 1k
vt3 t3_s 0 0
rt3 t3_s t3 1k
vt4 t4_s 0 0
rt4 t4_s t4 1k
vt5 t5_s 0 {vdd_aon}
rt5 t5_s t5 1k
xbuf vin 0 out gate pb 0 vin vin ldo_buffer
xpass vin gate vo ldo_pass
vvo vo 0 1.2
xlatch vin 0 out dio 0 q ldo_latch
cw_out out 0 30f
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let od0 = v(out) - v(dio)
echo "od_bal = $&od0"
echo "od_bal = $&od0" > ota_ac.par
ac dec 20 10 100meg
let h = (v(out) - v(dio))/v(inp)
wrdata ota_ac.dat h
alter vinp dc=@V10@
alter vinp acmag=0
alter vvin acmag=1
ac dec 20 10 100meg
let hv = v(out)/v(vin)
wrdata ota_vin_ac.dat hv
.endc
.end
