* smallest of the smallest_count values in vector smallest_values, as smallest_value
* a list entry past the end expands to nothing in a compose line, so the count is checked
unlet smallest_value
if length(smallest_values) <> smallest_count
  echo "Error: smallest_values holds other than smallest_count values"
else
  let smallest_value = vecmin(smallest_values)
end
