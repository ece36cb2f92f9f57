* time from switch_at until the rejection of settle_hz holds settle_db, as switch_settle_s
* the reference is the settle_gain_hz gain from tone_in to tone_out over settle_gain_from to
* settle_gain_to; the settle_hz gain is taken in windows of settle_length that start at switch_at
* and step by settle_step while they end by settle_end
* settle_length must hold whole periods of both tones, so that the reference tone drops out
* the figure is the end of the first window from which every later window holds, less switch_at;
* if the last window fails it lies one step past the run, a lower bound
unlet switch_settle_s
unlet settle_fail_end
unlet settle_gain_db
if settle_length <= 0 or settle_step <= 0 or settle_end < switch_at + settle_length
  echo "Error: the settling windows need a positive length and step, and room after switch_at"
end

let quad_from = settle_gain_from
let quad_to = settle_gain_to
let tone_hz = settle_gain_hz
.include tone_gain.sp
let settle_gain_db = tone_gain_db

let settle_fail_end = switch_at + settle_length - settle_step
let settle_start = switch_at
let settle_windows = 0
let settle_measured = 0
while settle_start + settle_length <= settle_end + 1e-9
  let quad_from = settle_start
  let quad_to = settle_start + settle_length
  let tone_hz = settle_hz
  .include tone_gain.sp
  unlet settle_rejection_db
  let settle_rejection_db = settle_gain_db - tone_gain_db
  let settle_measured = settle_measured + 1 + 0*settle_rejection_db
  echo "window from $&quad_from s: $&settle_rejection_db dB"
  if settle_rejection_db < settle_db
    let settle_fail_end = quad_to
  end
  let settle_windows = settle_windows + 1
  let settle_start = settle_start + settle_step
end
if settle_windows < 2 or settle_measured < settle_windows
  echo "Error: fewer than two settling windows after switch_at, or a window with no rejection"
else
  let switch_settle_s = settle_fail_end + settle_step - switch_at
end
