// the channel: front end, then the notch core on its sampled output
module channel_model (
  input  real  tick_s,
  input  real  vin,
  input  logic tick,
  input  logic phi1_end,
  input  logic phi2_end,
  output real  vfe,
  output real  vout
);
  real x, out, bandpass;

  frontend_model frontend (.tick_s(tick_s), .vin(vin), .tick(tick), .vout(vfe));

  assign x = vfe / 2.0;
  notch_model notch (.x(x), .phi1_end(phi1_end), .phi2_end(phi2_end), .out(out), .bandpass(bandpass));
  assign vout = 2.0 * out;
endmodule
