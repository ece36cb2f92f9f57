* number of pulses of vector pulse_signal beyond pulse_level, as pulse_count: excursions above
* it for pulse_sense 1, below it for -1, one already under way at the first point included
unlet pulse_count
unlet pulse_state
unlet pulse_entries
let pulse_state = (pulse_sense*(pulse_signal - pulse_level)) gt 0
let pulse_points = length(pulse_state)
if pulse_points < 2
  echo "Error: pulse_signal holds fewer than two points"
else
  let pulse_entries = pulse_state[1,pulse_points - 1] gt pulse_state[0,pulse_points - 2]
  let pulse_count = pulse_state[0] + mean(pulse_entries)*(pulse_points - 1)
end
