* wideband output noise folded into the signal band by sampling at fold_fclk, referred to the input
* expects: set fold_output, set fold_source; vectors fold_fclk, fold_kmax, fold_low, fold_high, fold_gain
* gives vector fold_uvrms in the plot that was current on entry
* each band k*fclk - high .. k*fclk - low and k*fclk + low .. k*fclk + high is one noise run
if fold_gain <= 0
  echo "Error: fold_gain must be the positive in-band gain"
end
set fold_plot = $curplot
let fold_v2 = 0
let fold_k = 1
while fold_k <= fold_kmax
  let fold_below_lo = fold_k*fold_fclk - fold_high
  let fold_below_hi = fold_k*fold_fclk - fold_low
  let fold_above_lo = fold_k*fold_fclk + fold_low
  let fold_above_hi = fold_k*fold_fclk + fold_high
  noise $fold_output $fold_source lin 21 $&fold_below_lo $&fold_below_hi
  set fold_band_plot = $curplot
  setplot $fold_plot
  let fold_v2 = fold_v2 + {$fold_band_plot}.onoise_total^2
  noise $fold_output $fold_source lin 21 $&fold_above_lo $&fold_above_hi
  set fold_band_plot = $curplot
  setplot $fold_plot
  let fold_v2 = fold_v2 + {$fold_band_plot}.onoise_total^2
  let fold_k = fold_k + 1
end
let fold_uvrms = 1e6*sqrt(fold_v2)/fold_gain
