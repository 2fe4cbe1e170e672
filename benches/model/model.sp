model bench, the Verilog-A model (model/ldo.va through OSDI) with this corner's parameters: VOUT over the load
* Filled in and run by ldomeas.model. Same sources and output network as top.sp; then its PSRR at @IAC@ A as
* benches/psrr.sp takes it (AC on VIN), for the datasheet.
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
ac dec 20 10 100meg
let h = v(vout)/v(vin)
wrdata model_psrr.dat h
.endc
.end
