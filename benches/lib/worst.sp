* smaller of worst_first and worst_second, into worst; a missing one stops the run
let worst_both = worst_first + worst_second
let worst = worst_first
if worst_second < worst_first
  let worst = worst_second
end
