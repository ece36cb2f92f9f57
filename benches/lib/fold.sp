* wideband output noise folded into the signal band by sampling at fold_fclk, referred to the input
* expects: set fold_output, set fold_source; vectors fold_fclk, fold_kmax, fold_low, fold_high, fold_gain
* gives vector fold_uvrms in the plot that was current on entry
* each band k*fclk - high .. k*fclk - low and k*fclk + low .. k*fclk + high is one noise run
* each band's power is the trapezoid sum of its own output density, read from the spectrum plot
* before the one that the run leaves current; ngspice's integrated total (onoise_total) came out
* NaN in some bands while the density itself was finite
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
  .include fold_band.sp
  noise $fold_output $fold_source lin 21 $&fold_above_lo $&fold_above_hi
  .include fold_band.sp
  let fold_k = fold_k + 1
end
let fold_uvrms = 1e6*sqrt(fold_v2)/fold_gain
