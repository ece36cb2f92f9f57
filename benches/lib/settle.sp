* worst settling error of vector settle_signal at the end of phi1, in percent of the kick that
* phi1's rising edge gave it, from the kick's own decay
* set settle_phase (on while any switch device conducts), settle_hold (on while both conduct),
* settle_supply (vdd as a vector) and settle_starts (times before the phi1 edges, made with compose)
* the error is kick*exp(-t/tau) at the instant t after the edge when the first device starts to open,
* with tau the time the kick takes to fall to 1/e of its peak; a level that the output holds in phi1
* but not in phi2 is not an error, since both notch paths sample it alike
unlet settle_pct
let settle_early = 0.1*settle_supply[0]
let settle_late = 0.9*settle_supply[0]
let settle_count = length(settle_starts)
let settle_index = 0
let settle_done = 0
let settle_worst = 0
repeat $&settle_count
  let settle_from = settle_starts[settle_index]
  unlet settle_rise
  unlet settle_fall
  unlet settle_end
  unlet settle_kick
  unlet settle_decay
  unlet settle_error
  meas tran settle_rise when settle_phase=$&settle_early rise=1 td=$&settle_from
  meas tran settle_fall when settle_hold=$&settle_late fall=1 td=$&settle_rise
  meas tran settle_end find settle_signal at=$&settle_fall
  let settle_deviation = abs(settle_signal - settle_end)
  meas tran settle_kick max settle_deviation from=$&settle_rise to=$&settle_fall
  let settle_level = settle_kick/exp(1)
  meas tran settle_decay when settle_deviation=$&settle_level fall=1 td=$&settle_rise
  let settle_error = 100*exp(-(settle_fall - settle_rise)/(settle_decay - settle_rise))
  let settle_worst = (settle_worst + settle_error + abs(settle_worst - settle_error))/2
  let settle_done = settle_done + 1 + 0*settle_error
  let settle_index = settle_index + 1
end

* a window that gave no figure leaves no figure
if settle_done < settle_count
  echo "Error: settling taken in $&settle_done of $&settle_count windows"
else
  let settle_pct = settle_worst
end
