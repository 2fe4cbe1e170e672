ductrim-ldo loop gain: Middlebrook double injection at the feedback node, in regulation (RUN, trim code 32)
* Params iload (A, a DC current sink) and esr (ohm, the 1 uF capacitor's ESR). Writes loop_v.dat (tv) and
* loop_i.dat (ti) for ldomeas. The loop is opened only for injection: the regulator is composed here from the same
* blocks and shifters as spice/ldo_top.sp, with a 0 V source vinj between the divider's tap (y, driven by the loop)
* and the input selector's fb input (x, which feeds the amplifier), and a current injector iinj into y.
.include ../spice/ldo_core.sp
.include inc/run_ties.sp
.param iload=0.01 esr=0.01
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
* --- ldo_top's contents, with the feedback node split into y (divider tap) and x (selector input)
xls_on vin vddaon 0 on on_h on_hb ldo_lsup
xls_cal vin vddaon 0 cal cal_h cal_hb ldo_lsup
xls_ssh vin vddaon 0 ssh ssh_h ssh_hb ldo_lsup
xls_ssr vin vddaon 0 ssr ssr_h ssr_hb ldo_lsup
xls_stb vin vddaon 0 stb clk_h clk_hb ldo_lsup
xcore vin 0 vddaon on_h cal_hb inp vref ss out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
xdiv vout y 0 ldo_divider
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0
xinsel vin 0 x vref inp cal_h cal_hb ldo_insel
xbuf vin 0 out gate pb cal_h cal_hb ldo_buffer
xpass vin gate vout ldo_pass
xbleed vin vout 0 pb ldo_bleed
xss vin 0 ss iss ssh_hb ssr_h ldo_softstart
xlatch vin 0 out dio clk_h q ldo_latch
xls_cmp vin vddaon 0 q cmp ldo_lsdn
xuvlo vin 0 vref on_h pb vok_h ldo_uvlo
xls_vok vin vddaon 0 vok_h vok ldo_lsdn
cw_gate gate 0 60f
cw_fb x 0 20f
cw_out out 0 20f
cw_inp inp 0 20f
* --- output: 1 uF with ESR and 0.5 nH, and the load
lesl vout c1 0.5n
resr c1 c2 {esr}
cout c2 0 1u
iload vout 0 {iload}
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 10 100meg
let tv = -v(y)/v(x)
wrdata loop_v.dat tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 100meg
let ix = -i(vinj)
let ti = (1 - ix)/ix
wrdata loop_i.dat ti
.endc
.end
