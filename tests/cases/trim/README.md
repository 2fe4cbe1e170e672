# Test inputs for ldomeas.trim

Small files typed out for the trim bench's unit tests (tests/test_trim.py):
- `cal_ok.dat`: a calibration run's vectors in ngspice's wrdata form (CAL_DONE and the six trim lines), with a
  known code and CAL_DONE time; `cal_garbled.dat`: the same with a broken row, which must fail; `cal_toggle.dat`:
  the same with t3 low for one sample 0.5 us after CAL_DONE (the code at the end unchanged), which must fail.
- `listing_a.txt`, `listing_b.txt`, `listing_c.txt`: a few lines in the form of ngspice's expanded-netlist listing;
  a and b carry the same mismatch draws for the macro's devices, c differs in one, so the same-sample check must
  pass a/b and fail a/c.
