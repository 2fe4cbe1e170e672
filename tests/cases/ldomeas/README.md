# Test inputs for ldomeas

Written by ngspice 45 from the decks beside them (generated files; their generators are these decks):
- `rc_case.sp` writes `rc_ac.dat`, `rc_tran.dat` and `rc_ac_noscale.dat` (an RC of 1 kohm and 1 nF: a known pole).
- `loop_case.sp` writes `loop_v.dat` and `loop_i.dat` (Middlebrook injection on a behavioural two-pole loop with a
  known phase margin).
Run from this folder: `ngspice -b rc_case.sp`, `ngspice -b loop_case.sp`.
