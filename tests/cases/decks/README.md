# Test decks for the benches' own measurement lines

Each deck includes a bench's measurement block from benches/inc/ and feeds it behavioural or table sources with a
known answer (tests/test_meas_scripts.py runs them, also with changed parameters, from a temporary copy):
- `lsb_case.sp` (benches/inc/lsb_meas.sp): LSB 0.5 mV at 27 C, 2000 ppm/K: 0.433, 0.5 and 0.598 mV at -40, 27 and
  125 C; `shift` moves every crossing (0.1 V: outside the sweep, no figure).
- `imax_case.sp` (benches/inc/imax_meas.sp): VOUT from a table over the load, first 2% drop at 176 mA.
- `uvlo_case.sp` (benches/inc/uvlo_meas.sp): a behavioural comparator with hysteresis, vok rising at VIN = 2.431 V
  and falling at 2.301 V, and held low while VREF is under 0.4525 V (each halfway between the sweeps' points).
- `bias_loop_stub.sp` (benches/bias_loop.sp's control lines): stand-ins for ldo_top, ldo_core and ldo_bias_lb
  around behavioural loops; the Vbe/R loop's T = 1000/(1 + jf/1 kHz) * Zp/(1 Meg + Zp), Zp = 100 kohm || 10 pF (PM
  65.53 deg at 82.27 kHz), the beta loop's gain kb = 0.48. tests/test_bias_loop.py fills the bench's template with it.
Run by hand from this folder: `ngspice -b lsb_case.sp`.
