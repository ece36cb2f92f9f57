* smallest of the values in vector smallest_values, as smallest_value
if length(smallest_values) < 1
  echo "Error: no values to compare"
end
let smallest_value = vecmin(smallest_values)
