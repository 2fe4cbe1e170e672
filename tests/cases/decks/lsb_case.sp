lsb deck's measurement lines on a behavioural amplifier with a known LSB at each temperature
* offset at code c: shift - (c - 32)*lsb(T), lsb(T) = lsb0*(1 + tclsb*(T - 27)); out - dio = 100*(inp - 0.6 - offset);
* hotshift adds to the offset above 100 C only.
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=0
.param lsb0=0.5m tclsb=2m shift=0 hotshift=0
.param code={b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5}
vinp inp 0 0.6
vdio dio 0 1.5
bout out 0 v = 1.5 + 100*(v(inp) - 0.6 - shift - (temper > 100 ? hotshift : 0) + ({code} - 32)*lsb0*(1 + tclsb*(temper - 27)))
.control
.include ../../../benches/inc/lsb_meas.sp
.endc
.end
