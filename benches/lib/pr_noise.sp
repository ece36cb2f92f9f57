* pseudo-resistor noise referred to the input, from its conductance G = 2 pi f_hp Cf and 4kTG
* across each feedback capacitor; the transistor model leaves out most of this shot noise
* expects vectors pr_hp (Hz), pr_cin (F), pr_gain (Cin/Cf), pr_temp (C), pr_low, pr_high (Hz)
* gives vector pr_uvrms
if pr_hp <= 0 | pr_cin <= 0 | pr_gain <= 0
  echo "Error: pseudo-resistor noise needs positive pr_hp, pr_cin and pr_gain"
end
let pr_g = 2*pi*pr_hp*pr_cin/pr_gain
let pr_v2 = 2*4*1.380649e-23*(pr_temp + 273.15)*pr_g/(2*pi*pr_cin)^2*(1/pr_low - 1/pr_high)
let pr_uvrms = 1e6*sqrt(pr_v2)
