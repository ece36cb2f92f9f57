* adds the power of the band just run to fold_v2 in plot fold_plot, from its output density
setplot previous
set fold_band_plot = $curplot
setplot $fold_plot
unlet fold_d2
let fold_d2 = {$fold_band_plot}.onoise_spectrum^2
let fold_points = length(fold_d2)
let fold_step = {$fold_band_plot}.frequency[1] - {$fold_band_plot}.frequency[0]
let fold_v2 = fold_v2 + fold_step*(mean(fold_d2)*fold_points - (fold_d2[0] + fold_d2[fold_points - 1])/2)
