* smaller of worst_first and worst_second, into worst
let worst = worst_first
if worst_second < worst_first
  let worst = worst_second
end
