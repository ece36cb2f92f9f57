// front end as its measured response: mid-band gain, one high-pass pole, one upper pole
// the poles are discretised by the bilinear transform at the tick period
module frontend_model (
  input  real  tick_s,
  input  real  vin,
  input  logic tick,
  output real  vout
);
  real gain, highpass_hz, lowpass_hz;
  real k, wh, wp;
  real vin_last, highpass, highpass_last;

  initial begin
    model_params::need("fe_gain", gain);
    model_params::need("fe_highpass_hz", highpass_hz);
    model_params::need("fe_lowpass_hz", lowpass_hz);
    wh = 2.0 * model_params::PI * highpass_hz;
    wp = 2.0 * model_params::PI * lowpass_hz;
    vin_last = 0.0;
    highpass = 0.0;
    highpass_last = 0.0;
    vout = 0.0;
  end

  // s / (s + wh), then wp / (s + wp)
  always @(posedge tick) begin
    k = 2.0 / tick_s;
    highpass = (k * (vin - vin_last) - (wh - k) * highpass_last) / (k + wh);
    vout = (gain * wp * (highpass + highpass_last) - (wp - k) * vout) / (k + wp);
    vin_last = vin;
    highpass_last = highpass;
  end
endmodule
