* Stand-ins for benches/bias_loop.sp (a test of its control lines only): ldo_top, ldo_core and ldo_bias_lb with the
* instance names and nets the deck probes, around behavioural loops with known gains.
* Vbe/R loop, opened as ldomeas.bias_loop opens it (vlb lbx qb, ilb 0 qb): T = 1000/(1 + jf/1 kHz) * Zp/(1 Meg + Zp),
* Zp = 100 kohm || cy; the loop's driven side (qb, 1 Meg) is ten times the impedance of the side it feeds (lbx).
* Beta loop (vlbb lbg pa): pa = kb * v(lbg), a gain of kb.
.param vdd=3.3 vdd_aon=1.2 cy=10p kb=0.48
.subckt ldo_bias_lb vin vss on_h pb pc nb nc iss idac
e1 n1 0 0 lbx 1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
rout n3 qb 1meg
rin lbx 0 100k
cy lbx 0 {cy}
epa pa 0 lbg 0 {kb}
rlb lbg 0 1meg
rqa qa 0 1k
rrs rs 0 1k
vlb lbx qb dc 0 ac 0
ilb 0 qb dc 0 ac 0
vlbb lbg pa dc 0 ac 0
.ends
.subckt ldo_core vin vss vddaon on_h cal_hb inp inn ss out dio pb iss t0 t1 t2 t3 t4 t5
xbias vin vss on_h pb pc nb nc iss idac ldo_bias_lb
rnb nb vss 1k
.ends
.subckt ldo_top vin vss vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fbs
xcore vin vss vddaon on cal inp vref ss out dio pb iss t0 t1 t2 t3 t4 t5 ldo_core
rout vin vout 100
.ends
.subckt run_ties vddaon vss on cal ssh ssr stb t0 t1 t2 t3 t4 t5
ron on vddaon 1k
.ends
.subckt sg13g2_buf_1 x a vdd vss
rx x vss 1meg
.ends
