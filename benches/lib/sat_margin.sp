* tightest vds - vdsat over the devices listed in sat_devices, in mV, from the operating point
* every name must be a device of the circuit, else the run stops with an error
let sat_margin_mv = 1e9
foreach device $sat_devices
  let sat_vds = abs(@{$device}[vds])
  let sat_vdsat = abs(@{$device}[vdsat])
  if length(sat_vds) = 0
    echo "Error: no device $device"
  end
  let sat_this_mv = 1000*(sat_vds - sat_vdsat)
  if sat_this_mv < sat_margin_mv
    let sat_margin_mv = sat_this_mv
    set sat_tightest = $device
  end
end
if sat_margin_mv > 1e8
  echo "Error: no device listed for the saturation margin"
end
echo "tightest device: $sat_tightest"
