* noise of a conductance gate_g (S) from each amplifier input to a fixed level, as 4kTG, referred
* to the input through the input capacitor; BSIM4 leaves this out for devices at zero vds
* expects vectors gate_g, gate_cin (F), gate_temp (C), gate_low, gate_high (Hz); gives gate_uvrms
unlet gate_uvrms
if gate_g < 0 | gate_cin <= 0 | gate_low <= 0 | gate_high <= gate_low
  echo "Error: gate noise needs gate_g of at least 0, a positive gate_cin and a band from gate_low up to gate_high"
else
  let gate_v2 = 2*4*1.380649e-23*(gate_temp + 273.15)*gate_g/(2*pi*gate_cin)^2*(1/gate_low - 1/gate_high)
  let gate_uvrms = 1e6*sqrt(gate_v2)
end
