* common-mode rejection in dB, as cm_rejection_db: the gain from vector cmr_diff_in to vector
* cmr_out at cmr_diff_hz over the gain from vector cmr_cm_in to cmr_out at cmr_cm_hz, both by
* the quadrature of tone_gain.sp over quad_from to quad_to
* a failed let keeps the old vector, so each input is cleared before it is set
unlet cm_rejection_db
unlet cmr_diff_db
unlet tone_out
unlet tone_in
let tone_out = cmr_out
let tone_in = cmr_diff_in
let tone_hz = cmr_diff_hz
.include tone_gain.sp
let cmr_diff_db = tone_gain_db

unlet tone_in
let tone_in = cmr_cm_in
let tone_hz = cmr_cm_hz
.include tone_gain.sp
let cm_rejection_db = cmr_diff_db - tone_gain_db
