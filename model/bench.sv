// stimulus and record around the channel model
//   +params=FILE  model parameters
//   +out=FILE     time, input, front-end output and channel output at each phase end
//   +stop_s=S     length of the run
//   +fclk_hz=F    clock, 2 kHz unless given
//   +tone1_hz= +tone1_mv= +tone2_hz= +tone2_mv=   differential peak amplitudes
//   +input=FILE   or an input record of time and differential volts, linearly interpolated
`timescale 1ns / 1ns
module model_bench;
  localparam int TICKS_PER_PHASE = 250;

  real vin, vfe, vout;
  logic tick = 0, phi1_end = 0, phi2_end = 0;

  real tone_hz[2], tone_v[2];
  real record_t[$], record_v[$];
  int record_at = 0;
  real stop_s, fclk_hz, tick_s, t;
  string out_path, input_path;
  int out_fd, ticks;

  channel_model channel (.tick_s(tick_s), .vin(vin), .tick(tick), .phi1_end(phi1_end),
                         .phi2_end(phi2_end), .vfe(vfe), .vout(vout));

  function automatic real plusarg_real(input string name, input real fallback);
    real found;
    if ($value$plusargs({name, "=%f"}, found)) return found;
    return fallback;
  endfunction

  task automatic read_record(input string path);
    int fd;
    string line;
    real rt, rv;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%f %f", rt, rv) != 2) $fatal(1, "unreadable line in %s: %s", path, line);
      if (record_t.size() > 0 && rt <= record_t[$]) $fatal(1, "time does not increase in %s", path);
      record_t.push_back(rt);
      record_v.push_back(rv);
    end
    $fclose(fd);
    if (record_t.size() < 2) $fatal(1, "no record in %s", path);
  endtask

  function automatic real stimulus(input real time_s);
    real sum = 0.0;
    if (record_t.size() > 0) begin
      if (time_s <= record_t[0]) return record_v[0];
      while (record_at < record_t.size() - 2 && record_t[record_at + 1] < time_s) record_at++;
      if (time_s >= record_t[$]) return record_v[$];
      return record_v[record_at] + (record_v[record_at + 1] - record_v[record_at])
             * (time_s - record_t[record_at]) / (record_t[record_at + 1] - record_t[record_at]);
    end
    for (int i = 0; i < 2; i++) sum += tone_v[i] * $sin(2.0 * model_params::PI * tone_hz[i] * time_s);
    return sum;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out= file");
    stop_s = plusarg_real("stop_s", 0.0);
    if (stop_s <= 0.0) $fatal(1, "no +stop_s=");
    fclk_hz = plusarg_real("fclk_hz", 2000.0);
    if (fclk_hz <= 0.0) $fatal(1, "bad +fclk_hz=");
    tick_s = 1.0 / (2.0 * TICKS_PER_PHASE * fclk_hz);
    if ($value$plusargs("input=%s", input_path)) read_record(input_path);
    tone_hz[0] = plusarg_real("tone1_hz", 0.0);
    tone_v[0] = 1.0e-3 * plusarg_real("tone1_mv", 0.0);
    tone_hz[1] = plusarg_real("tone2_hz", 0.0);
    tone_v[1] = 1.0e-3 * plusarg_real("tone2_mv", 0.0);
    if (record_t.size() == 0 && tone_v[0] == 0.0 && tone_v[1] == 0.0) $fatal(1, "no stimulus");

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "cannot write %s", out_path);
    ticks = $rtoi(stop_s / tick_s + 0.5);
    vin = 0.0;

    // phi1 ends at the middle of each clock period and phi2 at its end; the notch takes the
    // front-end output of the same tick
    for (int n = 1; n <= ticks; n++) begin
      t = n * tick_s;
      vin = stimulus(t);
      #1 tick = 1;
      #1 tick = 0;
      if (n % TICKS_PER_PHASE == 0) begin
        if ((n / TICKS_PER_PHASE) % 2 == 1) begin
          #1 phi1_end = 1;
          #1 phi1_end = 0;
        end else begin
          #1 phi2_end = 1;
          #1 phi2_end = 0;
        end
        #1 $fwrite(out_fd, "%.9e %.9e %.9e %.9e\n", t, vin, vfe, vout);
      end
      #10;
    end
    $fclose(out_fd);
    $finish;
  end
endmodule
