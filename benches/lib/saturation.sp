* tightest margin |vds| - |vdsat|, in mV, over the devices named in the list sat_devices
let sat_margin = 1e9
foreach device $sat_devices
  let sat_this = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
  if sat_this < sat_margin
    let sat_margin = sat_this
  end
end
if sat_margin > 1e8
  echo "Error: sat_devices names no device"
end
let sat_margin_mv = 1000*sat_margin
