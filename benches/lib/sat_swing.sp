* tightest vds - vdsat in mV over the devices in sat_devices, from operating points with the expression
* swing_output held at each level of swing_levels (mV), as sat_swing_margin_mv; each level is found by
* bisection on the dc value of voltage source swing_source between -swing_span and swing_span (V)
* every analysis opens a new plot, so the search carries its numbers in variables
set swing_worst = 1e9
set swing_tightest = none
foreach swing_level $swing_levels
  set swing_low = -$swing_span
  set swing_high = $swing_span
  alter $swing_source dc = $swing_low
  op
  let swing_error = 1000*($swing_output) - ($swing_level)
  set swing_low_error = "$&swing_error"
  alter $swing_source dc = $swing_high
  op
  let swing_error = 1000*($swing_output) - ($swing_level)
  if swing_error*($swing_low_error) > 0
    echo "Error: level $swing_level mV lies outside the reach of $swing_source"
  end

  repeat 60
    let swing_middle = ($swing_low + $swing_high)/2
    set swing_middle = "$&swing_middle"
    alter $swing_source dc = $swing_middle
    op
    let swing_error = 1000*($swing_output) - ($swing_level)
    if swing_error*($swing_low_error) > 0
      set swing_low = "$swing_middle"
    else
      set swing_high = "$swing_middle"
    end
  end
  if abs(swing_error) > 1
    echo "Error: level $swing_level mV not held within 1 mV"
  end

  .include sat_margin.sp
  if sat_margin_mv < $swing_worst
    set swing_worst = "$&sat_margin_mv"
    set swing_tightest = "$sat_tightest at $swing_level mV"
  end
end
alter $swing_source dc = 0
if $swing_worst > 1e8
  echo "Error: no level listed for the swing margin"
end
let sat_swing_margin_mv = $swing_worst
echo "tightest device over the swing: $swing_tightest"
