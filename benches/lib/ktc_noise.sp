* sampling noise of the notch stages, referred to the channel input, as ktc_uvrms
* each stage samples the front-end output onto ktc_cap on each side in phi1 and empties it in
* phi2, so every clock period leaves 2kT/C a side and 4kT/C differential, spread evenly from 0 to
* fclk/2; the whole of it is counted as noise on the front-end output, although the band-pass
* path passes only its own band
* expects vectors ktc_cap (F), ktc_stages, ktc_fclk (Hz), ktc_temp (C), ktc_low, ktc_high (Hz),
* ktc_gain (front-end gain, V/V)
unlet ktc_uvrms
if ktc_cap <= 0 or ktc_stages < 1 or ktc_fclk <= 0 or ktc_gain <= 0 or ktc_low < 0 or ktc_high <= ktc_low or ktc_high > ktc_fclk/2
  echo "Error: sampling noise needs a positive capacitor, clock and gain, one stage or more and a band below fclk/2"
else
  let ktc_v2 = ktc_stages*4*1.380649e-23*(ktc_temp + 273.15)/ktc_cap*(ktc_high - ktc_low)/(ktc_fclk/2)
  let ktc_uvrms = 1e6*sqrt(ktc_v2)/ktc_gain
end
