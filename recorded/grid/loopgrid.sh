#!/bin/bash
# loop bench over a grid of crossings, one corner after another
for c in "$@"; do
  signoff sim recorded/grid/xing.toml loop --corner $c --at temp=-40,125 --at vdd=2.5,3.6 --at iload=0,1e-4,0.01 \
    --at esr=0.01,0.1 --out build/grid/loopgrid_$c > build/grid/loopgrid_$c.log 2>&1
done
