* worst settling error of vector settle_signal at the end of phi1, in percent of the kick that
* phi1's rising edge gave it, with the value before the edge as the settled one
* set settle_phase (phi1 or its on-envelope as a vector), settle_supply (vdd as a vector) and
* settle_starts (times before the phi1 edges to look at, made with compose)
let settle_early = 0.1*settle_supply[0]
let settle_late = 0.9*settle_supply[0]
let settle_count = length(settle_starts)
let settle_index = 0
let settle_done = 0
let settle_pct = 0
repeat $&settle_count
  let settle_from = settle_starts[settle_index]
  unlet settle_rise
  unlet settle_fall
  unlet settle_before
  unlet settle_end
  unlet settle_kick
  unlet settle_error
  meas tran settle_rise when settle_phase=$&settle_early rise=1 td=$&settle_from
  meas tran settle_fall when settle_phase=$&settle_late fall=1 td=$&settle_rise

  * the edge is taken at 10 % of vdd on the way up, before any switch conducts, and the sample
  * at 90 % on the way down, before the switches open
  meas tran settle_before find settle_signal at=$&settle_rise
  meas tran settle_end find settle_signal at=$&settle_fall

  let settle_deviation = abs(settle_signal - settle_before)
  meas tran settle_kick max settle_deviation from=$&settle_rise to=$&settle_fall
  let settle_error = 100*abs(settle_end - settle_before)/settle_kick
  let settle_pct = (settle_pct + settle_error + abs(settle_pct - settle_error))/2
  let settle_done = settle_done + 1 + 0*settle_error
  let settle_index = settle_index + 1
end

* a window that gave no figure leaves no figure
if settle_done < settle_count
  echo "Error: settling taken in $&settle_done of $&settle_count windows"
  unlet settle_pct
end
