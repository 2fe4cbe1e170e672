model bench, the whole transistor regulator: VOUT over the load in RUN at code 32 (kit tie cells), as benches/imax.sp
* Filled in and run by ldomeas.model.
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @TIES@
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
vvaon vaon_s 0 {vdd_aon}
rvaon vaon_s vddaon 1
xldo vin 0 vref vout vddaon on cal ssh ssr stb cmp vok t0 t1 t2 t3 t4 t5 fb fb ldo_top
xtie vddaon 0 on cal ssh ssr stb t0 t1 t2 t3 t4 t5 run_ties
xbcmp cmpb cmp vddaon 0 sg13g2_buf_1
xbvok vokb vok vddaon 0 sg13g2_buf_1
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u
iload vout 0 0
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vout)
dc iload 0 @IMAX@ @ISTEP@
wrdata top.dat v(vout)
.endc
.end
