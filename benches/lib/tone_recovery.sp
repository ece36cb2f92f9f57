* time from recovery_from until the tone_hz gain from vector tone_in to vector tone_out stays
* within recovery_db of recovery_reference, as recovery_s: the end of the last window outside
* the band, or 0; the recovery_count windows of recovery_window each hold two or more whole periods
unlet recovery_s
let recovery_last = 0
let recovery_done = 0
let recovery_index = 0
while recovery_index < recovery_count
  let quad_from = recovery_from + recovery_index*recovery_window
  let quad_to = quad_from + recovery_window
  .include tone_gain.sp
  if abs(tone_gain_db - recovery_reference) > recovery_db
    let recovery_last = quad_to - recovery_from
  end
  let recovery_done = recovery_done + 1 + 0*tone_gain_db
  let recovery_index = recovery_index + 1
end

* a window that gave no gain leaves no figure, and so does a gain that never came back
if recovery_done < recovery_count
  echo "Error: tone gain taken in $&recovery_done of $&recovery_count windows"
else
  if recovery_last >= recovery_count*recovery_window
    echo "Error: the tone gain is still outside the band in the last window"
  else
    let recovery_s = recovery_last
  end
end
