# Test inputs for flow/figures.sh

Typed out in the form of OpenROAD's logs (tests/test_meas_scripts.py): `5_2_route.log`, a detailed route whose
count falls 93, 8, 2 over its iterations; `5_route_drc.rpt`, its report with the same 2 violations; `timing.log`,
flow/report.tcl's FIGURE lines with a negative hold slack at the fast corner. The tests derive garbled copies.
