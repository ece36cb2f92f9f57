* phase margin of the return ratio held in vector loop_gain
* loop_gain must be positive at the lowest frequency, as a negative-feedback return ratio is
* a failed meas keeps its old value, so the figures of an earlier loop are cleared first
unlet margin_hz
unlet margin_at
unlet margin_deg
let margin_db = db(loop_gain)
meas ac margin_hz when margin_db=0 fall=1
let margin_phase = cph(loop_gain)*180/pi
if real(loop_gain[0]) <= 0
  echo "Error: loop_gain is not positive at the lowest frequency, so it is no return ratio"
end
let margin_phase = margin_phase - 360*floor((margin_phase[0] + 180)/360)
meas ac margin_at find margin_phase at=margin_hz
let margin_deg = 180 + margin_at
