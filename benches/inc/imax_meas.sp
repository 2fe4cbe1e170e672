* --- load where VOUT has fallen 2%
* A failed meas keeps its old value: the crossing starts at -1 and the figure is printed only when it was found.
dc iload 0 0.6 0.001
let v0 = v(vout)[0]
let vlow = 0.98*v0
let iamp = -1
meas dc iamp when v(vout)=vlow fall=1
if iamp ge 0
  let imax = 1000*iamp
  echo "imax_ma = $&imax"
else
  echo "imax: VOUT never falls 2% below its no-load value, no figure"
end
