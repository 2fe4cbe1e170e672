model bench, the Verilog-A model (model/ldo.va through OSDI) with this corner's parameters
* Filled in and run by ldomeas.model. Same sources and output network as top.sp: VOUT over the load, then at @IAC@ A
* the ripple transfer VIN -> VOUT (as benches/psrr.sp takes it) and Zout, with the output capacitor and without it.
.include @HEADER@
vvin vin_s 0 dc {vdd} ac 1
rvin vin_s vin 0.1
vvref vref_s 0 0.6
rvref vref_s vref 1k
nldo vin vref vout 0 ldo_m
.model ldo_m ldo_model @PARAMS@
lesl vout c1 0.5n
resr c1 c2 0.01
cout c2 0 1u
iload vout 0 0
izac 0 vout dc 0 ac 0
.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vout) v(vin)
dc iload 0 @IMAX@ @ISTEP@
wrdata model_dc.dat v(vout)
alter iload dc=@IAC@
ac dec 20 @FMIN@ @FMAX@
let h = v(vout)/v(vin)
wrdata model_psrr.dat h
alter vvin acmag=0
alter izac acmag=1
ac dec 20 @FMIN@ @FMAX@
let z = v(vout)
wrdata model_zout.dat z
* the output capacitor's branch opened (1 Gohm): the macro's own Zout
alter resr resistance=1e9
ac dec 20 @FMIN@ @FMAX@
let z = v(vout)
wrdata model_zopen.dat z
.endc
.end
