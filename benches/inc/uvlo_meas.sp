* --- VIN swept up from 2.2 V and back down from 2.7 V in 2 mV steps (each point starts from the one before, so the
* sweep down follows the "good" branch to the falling threshold), then VREF from 0 to 0.6 V in 5 mV steps at the
* corner's VIN. A threshold lies within half a step of the figure.
* Thresholds where vok crosses VDDAON/2. Each sweep is a plot of its own, so the figures are kept in variables. A
* failed meas keeps its old value: each figure starts at 0 and is printed only when found.
dc vvin 2.2 2.7 2m
let half = v(vddaon)[0]/2
set half = "$&half"
let vin_up = 0
meas dc vin_up find v(vin) when v(vok)=$half rise=1
set up = "$&vin_up"
dc vvin 2.7 2.2 -2m
let vin_down = 0
meas dc vin_down find v(vin) when v(vok)=$half fall=1
set down = "$&vin_down"
dc vvref 0 0.6 5m
let vref_up = 0
meas dc vref_up find v(vref) when v(vok)=$half rise=1
let vref_off_vok = v(vok)[0]
if $up > 0
  echo "rise_v = $up"
else
  echo "uvlo: vok never rose on the VIN sweep up, no rise_v"
end
if $down > 0
  echo "fall_v = $down"
else
  echo "uvlo: vok never fell on the VIN sweep down, no fall_v"
end
if $up > 0 and $down > 0
  let hyst = 1000*($up - $down)
  echo "hyst_mv = $&hyst"
end
if vref_up > 0
  echo "vref_th_v = $&vref_up"
else
  echo "uvlo: vok never rose on the VREF sweep, no vref_th_v"
end
echo "vref_off_vok = $&vref_off_vok"
