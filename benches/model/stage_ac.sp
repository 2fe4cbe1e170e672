model bench, block run 4: the output stage at the comparison's load, AC: its gain from in and from VIN
* Filled in and run by ldomeas.model. As stage.sp with VOUT held at 1.2 V and in held where the stage carries the
* load (@VDRV@ V): AC on VIN, then AC on in. Each moves both in and the VIN node (through their source resistances),
* so the stage's two gains (from in: gm, with the pass gate's pole; from VIN) are solved from the two runs.
.include @HEADER@
.include @NETLIST@
vvin vin_s 0 dc {vdd} ac 0
rvin vin_s vin 0.1
von on_s 0 {vdd}
ron on_s on_h 1k
xbias vin 0 on_h pb pc nb nc iss idac ldo_bias
vdrv in_s 0 dc @VDRV@ ac 0
rdrv in_s in 1k
xbuf vin 0 in gate pb 0 vin vin ldo_buffer
xpass vin gate vout ldo_pass
xbleed vin vout 0 pb ldo_bleed
xdiv vout fb 0 ldo_divider
cw_gate gate 0 60f
vfix vout 0 1.2
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vfix) v(in) v(vin)
alter vvin acmag=1
ac dec 20 10 100meg
let ia = i(vfix)
let ina = v(in)
let vva = v(vin)
wrdata stage_acvin.dat ia ina vva
alter vvin acmag=0
alter vdrv acmag=1
ac dec 20 10 100meg
let ib = i(vfix)
let inb = v(in)
let vvb = v(vin)
wrdata stage_acin.dat ib inb vvb
.endc
.end
