* largest distance of the shift_count values in vector shift_values from shift_reference,
* as shift_largest; a list entry past the end expands to nothing in a compose line, so the
* count is checked
unlet shift_largest
if length(shift_values) <> shift_count
  echo "Error: shift_values holds other than shift_count values"
else
  let shift_largest = vecmax(abs(shift_values - shift_reference))
end
