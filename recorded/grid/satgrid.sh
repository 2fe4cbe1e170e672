#!/bin/bash
# sat bench over a grid of crossings, one corner after another
for c in "$@"; do
  signoff sim recorded/grid/xing.toml sat --corner $c --at temp=-40,27,125 --at vdd=2.5,3.6 --at vdd_aon=1.08,1.32 \
    --out build/grid/satgrid_$c > build/grid/satgrid_$c.log 2>&1
done
