ductrim-ldo shifters' power-up with VDDAON absent: ldo_aon and the five ldo_lsup as ldo_top wires them
* A short block bench for the mismatch seeds: the force of each shifter from ldo_aon as in ldo_top, every output
* loaded with 50 fF (the gates it drives, 5-40 fF, and its wire), VIN ramped with VDDAON at 0 V.
.param tramp=1m
.csparam tramp={tramp}
vvin vin_s 0 pwl(0 0 {tramp} {vdd})
rvin vin_s vin 0.1
cin vin 0 1u
vvaon vaon_s 0 0
rvaon vaon_s vddaon 1
vout vout_s 0 0
rout vout_s vout 1k
* bk, the UVLO's bias check, is low: the bias is off while VDDAON is absent
vbk bk 0 0
xaon vin vddaon 0 vout bk aob_h holdb_h ldo_aon
cw_aob aob_h 0 30f
cw_hold holdb_h 0 20f
* --- the logic's outputs, absent with VDDAON: 0 V through 1 kohm
rin0 on 0 1k
rin1 cal 0 1k
rin2 ssh 0 1k
rin3 ssr 0 1k
rin4 stb 0 1k
xls_on vin vddaon 0 on on_h on_hb 0 aob_h ldo_lsup
xls_cal vin vddaon 0 cal cal_h cal_hb aob_h 0 ldo_lsup
xls_ssh vin vddaon 0 ssh ssh_h ssh_hb 0 aob_h ldo_lsup
xls_ssr vin vddaon 0 ssr ssr_h ssr_hb aob_h 0 ldo_lsup
xls_stb vin vddaon 0 stb clk_h clk_hb 0 aob_h ldo_lsup
c1 on_h 0 50f
c2 on_hb 0 50f
c3 cal_h 0 50f
c4 cal_hb 0 50f
c5 ssh_h 0 50f
c6 ssh_hb 0 50f
c7 ssr_h 0 50f
c8 ssr_hb 0 50f
c9 clk_h 0 50f
c10 clk_hb 0 50f
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* the ramp and 20% of its length after it, in steps of at most 1/500 of the ramp
let tstop = 1.2 * tramp
let tmax = tramp / 500
tran $&tmax $&tstop 0 $&tmax
wrdata aon_shifters.dat v(vin) v(vout) v(on_h) v(cal_h) v(cal_hb) v(ssh_h) v(ssh_hb) v(ssr_h) v(ssr_hb) v(clk_h)
+ v(clk_hb)
echo "t_stop = $&tstop" > aon_shifters.par
.endc
.end
