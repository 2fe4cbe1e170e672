# Test inputs for benches/logic_figures.sh

Typed out in the form of the two Icarus benches' logs (tests/test_meas_scripts.py): `tb_ldo_cal.log` with two
failed checks, 1532 checks and its timing lines, `tb_reset.log` with 3 unknown outputs. The tests derive garbled
copies (a figure missing, printed twice, not an integer, no checks) in a temporary folder.
