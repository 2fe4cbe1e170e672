#!/bin/bash
# bias start-up bench over a grid of crossings, one corner after another
for c in "$@"; do
  signoff sim recorded/grid/xing.toml bias_start --corner $c --at temp=-40,125 --at vdd=2.5,3.6 --at tramp=1e-5 \
    --at ton=0,60e-6 --out build/grid/biasgrid_$c > build/grid/biasgrid_$c.log 2>&1
done
