* ldo_latch: PMOS-input StrongARM on VIN with a NOR SR latch after it. clk_h high = evaluate, low = reset.
* q = 1 when inp > inn (then the inn-side PMOS conducts more and its output o2 rises first); q holds through
* reset because both StrongARM outputs return to 0 there (S = R = 0). No static current in either phase.
* Inputs sit VIN-1.9 ... VIN-1.2 V (the top at fast_hot): a PMOS pair from a PMOS tail keeps Vsg of 1.2 V or more.
.subckt ldo_latch vin vss inp inn clk_h q
* clock inverter: clkb low turns the tail on and the resets off
xckp clkb clk_h vin vin sg13_hv_pmos w=1u l=0.45u       $ clock inverter: ~10 fF of gates, ns edges
xckn clkb clk_h vss vss sg13_hv_nmos w=0.5u l=0.45u
* tail: a small switch (clocked) then a long always-on limiter, so the clock edge couples only into the node
* between them, not into t and through the pair's Cgs onto inp/inn. The limiter keeps the tail current to a few
* uA: slow integration keeps dV/dt on x1/x2 low, so the Cgd kick into inn (10 kohm) stays under a mV
xt ts clkb vin vin sg13_hv_pmos w=0.5u l=0.45u          $ clocked switch, small gate (little feedthrough)
xtl t vss ts vin sg13_hv_pmos w=0.5u l=8u               $ limiter: ~3-8 uA over corners when on
* input pair: narrow (Cgd ~1 fF, the kick on inp) and long (matching); offset of ~10 mV is allowed (/100)
xm1 x1 inp t vin sg13_hv_pmos w=1u l=1u                 $ inp side
xm2 x2 inn t vin sg13_hv_pmos w=1u l=1u                 $ inn side
* regenerative pair: PMOS cascode-like cross pair and NMOS cross pair
xm3 o1 o2 x1 vin sg13_hv_pmos w=2u l=0.45u              $ cross PMOS: matched to xm4
xm4 o2 o1 x2 vin sg13_hv_pmos w=2u l=0.45u
xm5 o1 o2 vss vss sg13_hv_nmos w=1u l=0.45u             $ cross NMOS: NMOS ~2x stronger per um, half the width
xm6 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u
* reset: all internal nodes to 0 while clk_h is low (minimum size: 10 fF nodes, 250 ns of reset)
xr1 x1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u         $ x1 to 0
xr2 x2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u         $ x2 to 0
xr3 o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u         $ o1 to 0
xr4 o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u         $ o2 to 0
* NOR SR latch: q = NOR(o1, qb), qb = NOR(o2, q); equal loads on o1 and o2 (one NOR input each)
xa1 a1 o1 vin vin sg13_hv_pmos w=1u l=0.45u             $ series PMOS of the q gate (2x a single PMOS)
xa2 q qb a1 vin sg13_hv_pmos w=1u l=0.45u
xa3 q o1 vss vss sg13_hv_nmos w=0.5u l=0.45u            $ parallel NMOS of the q gate
xa4 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u
xb1 b1 o2 vin vin sg13_hv_pmos w=1u l=0.45u             $ same for the qb gate
xb2 qb q b1 vin sg13_hv_pmos w=1u l=0.45u
xb3 qb o2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xb4 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends ldo_latch
