// parameters of the model, read once from the file named by +params=
package model_params;
  localparam real PI = 3.14159265358979;

  string names[$];
  real values[$];
  bit loaded = 0;

  function automatic void load();
    string path, line, name;
    real value;
    int fd;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params= file");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        names.push_back(name);
        values.push_back(value);
      end
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  // a missing parameter stops the run, so that no default stands in for a simulated value
  function automatic void need(input string name, output real value);
    load();
    foreach (names[i]) begin
      if (names[i] == name) begin
        value = values[i];
        return;
      end
    end
    $fatal(1, "parameter %s is not in the file", name);
  endfunction
endpackage
