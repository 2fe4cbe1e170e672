# Runs at the crossings (the review of this phase's changes)

`recorded/grid/xing.toml` is a copy of the benches with corners at every process (ss, tt, ff) against every passive corner
(wcs, bcs, typical), for `signoff sim` only; VIN, temperature and VDDAON are set with `--at`. The grid scripts run
one bench over those crossings, one corner after another, into build/grid/.

- `recorded/grid/satgrid.sh CORNER...`: sat bench, temp -40/27/125 C, VIN 2.5/3.6 V, VDDAON 1.08/1.32 V
- `recorded/grid/loopgrid.sh CORNER...`: loop bench, temp -40/125 C, VIN 2.5/3.6 V, 0/0.1/10 mA, ESR 10/100 mohm
- `recorded/grid/biasgrid.sh CORNER...`: bias_start bench, temp -40/125 C, VIN 2.5/3.6 V, 10 us ramp, enabled at 0 or 60 us
- `recorded/grid/acgrid.sh CORNER...`: lsb bench (VIN 2.5/3.6 V, VDDAON 1.08/1.32 V) and psrr bench (-40/125 C, 2.5/3.6 V)

Start-up, trim, imax and load-step runs at single crossings are single `signoff sim recorded/grid/xing.toml ...` commands.
- `recorded/grid/sat_code.sp`: the sat bench with the trim code as a parameter (`--at code=N`), bench `sat_code`
