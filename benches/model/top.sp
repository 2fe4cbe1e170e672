model bench, the whole transistor regulator in RUN at code 32 (kit tie cells): VOUT over the load, PSRR and Zout
* Filled in and run by ldomeas.model. VOUT over the load as benches/imax.sp takes it; then at @IAC@ A the ripple
* transfer VIN -> VOUT (as benches/psrr.sp) and Zout, with the output capacitor and without it, as model.sp.
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @TIES@
vvin vin_s 0 dc {vdd} ac 1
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
izac 0 vout dc 0 ac 0
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vout) v(vin)
dc iload 0 @IMAX@ @ISTEP@
wrdata top_dc.dat v(vout)
alter iload dc=@IAC@
ac dec 20 @FMIN@ @FMAX@
let h = v(vout)/v(vin)
wrdata top_psrr.dat h
alter vvin acmag=0
alter izac acmag=1
ac dec 20 @FMIN@ @FMAX@
let z = v(vout)
wrdata top_zout.dat z
* the output capacitor's branch opened (1 Gohm): the macro's own Zout
alter resr resistance=1e9
ac dec 20 @FMIN@ @FMAX@
let z = v(vout)
wrdata top_zopen.dat z
.endc
.end
