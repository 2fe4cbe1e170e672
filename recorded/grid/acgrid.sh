#!/bin/bash
# lsb and psrr benches over the crossings, one corner after another
for c in "$@"; do
  signoff sim recorded/grid/xing.toml lsb --corner $c --at vdd=2.5,3.6 --at vdd_aon=1.08,1.32 \
    --out build/grid/lsbgrid_$c > build/grid/lsbgrid_$c.log 2>&1
  signoff sim recorded/grid/xing.toml psrr --corner $c --at temp=-40,125 --at vdd=2.5,3.6 \
    --out build/grid/psrrgrid_$c > build/grid/psrrgrid_$c.log 2>&1
done
