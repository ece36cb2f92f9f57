* tightest vds - vdsat in mV over the devices in sat_devices, between sat_from and sat_to of a transient,
* as sat_margin_mv; each device needs save @{dev}[vds] and @{dev}[vdsat] before the run
* a name without its saved vectors would read the device's last state alone, so its length is checked
if sat_from < time[0] or sat_to > time[length(time) - 1] or sat_from >= sat_to
  echo "Error: the saturation window runs outside the transient"
end
unlet sat_inside
let sat_inside = (time ge sat_from) and (time le sat_to)
if mean(sat_inside)*length(time) < 2
  echo "Error: the saturation window holds fewer than two points"
end

unlet sat_margin_mv
let sat_margin_mv = 1e9
foreach device $sat_devices
  unlet sat_vds
  unlet sat_vdsat
  let sat_vds = abs(@{$device}[vds])
  let sat_vdsat = abs(@{$device}[vdsat])
  if length(sat_vds) ne length(time) or length(sat_vdsat) ne length(time)
    echo "Error: no saved vds and vdsat of $device"
  end
  unlet sat_trace
  let sat_trace = 1000*(sat_vds - sat_vdsat) + 1e12*(1 - sat_inside)
  let sat_this_mv = vecmin(sat_trace)
  if sat_this_mv < sat_margin_mv
    let sat_margin_mv = sat_this_mv
    set sat_tightest = $device
  end
end
if sat_margin_mv > 1e8
  echo "Error: no device listed for the saturation margin"
end
echo "tightest device: $sat_tightest"
