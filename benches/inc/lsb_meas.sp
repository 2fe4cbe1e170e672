* --- LSB: codes 31 and 33 swept at each temperature
* A failed meas keeps its old value: each crossing starts at 0 (outside the sweep), and the figures are printed
* only when all six were found.
let lsbs = vector(3)
let k = 0
let found = 0
foreach tc -40 27 125
  alterparam b0=1
  alterparam b5=0
  reset
  set temp = $tc
  dc vinp 0.57 0.63 0.0002
  let d = v(out) - v(dio)
  let os31 = 0
  meas dc os31 find v(inp) when d=0
  if os31 > 0
    let found = found + 1
  end
  set s31 = $&os31
  alterparam b0=1
  alterparam b1=0
  alterparam b2=0
  alterparam b3=0
  alterparam b4=0
  alterparam b5=1
  reset
  set temp = $tc
  dc vinp 0.57 0.63 0.0002
  let d = v(out) - v(dio)
  let os33 = 0
  meas dc os33 find v(inp) when d=0
  if os33 > 0
    let found = found + 1
  end
  let cur = ($s31 - os33)/2*1000
  let lsbs[k] = cur
  echo "note: LSB at $tc C is $&cur mV"
  let k = k + 1
  alterparam b1=1
  alterparam b2=1
  alterparam b3=1
  alterparam b4=1
  alterparam b5=0
end
if found eq 6
  let lmin = vecmin(lsbs)
  let lmax = vecmax(lsbs)
  let track = 100*(lmax - lmin)/(lmax + lmin)
  echo "lsb_min_mv = $&lmin"
  echo "lsb_max_mv = $&lmax"
  echo "lsb_track_pct = $&track"
else
  echo "lsb: $&found of the 6 crossings found, no figure"
end
