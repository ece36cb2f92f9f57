* largest distance of shift_values from shift_reference, as shift_largest
* expects vectors shift_values (one entry a case) and shift_reference
if length(shift_values) < 1
  echo "Error: no values to compare"
end
let shift_largest = vecmax(abs(shift_values - shift_reference))
