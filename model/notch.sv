// notch core as charge conservation on its half circuit, solved once a phase
//
// every voltage is referred to vcm and is half of the differential one. The capacitance matrix
// comes from the netlist that is simulated: the unit counts, the unit's value at the corner and
// the extracted couplings, lumped onto the nodes below. The op-amps have the finite gain of
// their own AC run, so each output is -gain times its input.
module notch_model (
  input  real  x,
  input  logic phi1_end,
  input  logic phi2_end,
  output real  out,
  output real  bandpass
);
  typedef enum int {X, IB, SW, FL, VG, LT, LB, BP, BX, TOP, VS, BB, BD, OUT, NODES} node_t;
  localparam int GROUPS = 3;

  real charge_matrix[NODES][NODES];
  real v[NODES];
  real opamp_gain;

  // per phase: a node is set (base), or is a floating group's voltage times coef
  real base[NODES];
  real coef[NODES][GROUPS];
  int  group[NODES];

  function automatic int node_index(input string name);
    case (name)
      "x": return X;
      "ib": return IB;
      "sw": return SW;
      "fl": return FL;
      "vg": return VG;
      "lt": return LT;
      "lb": return LB;
      "bp": return BP;
      "bx": return BX;
      "top": return TOP;
      "vs": return VS;
      "bb": return BB;
      "bd": return BD;
      "out": return OUT;
      default: $fatal(1, "unknown model node %s", name);
    endcase
    return -1;
  endfunction

  // cap.A.B is a capacitor between A and B (B may be gnd); cross.A.B joins A to B of the other
  // half, so its charge at A is C (vA + vB)
  task automatic load_capacitors();
    string kind, first, second;
    int a, b, count;
    real c;
    for (int i = 0; i < NODES; i++)
      for (int j = 0; j < NODES; j++)
        charge_matrix[i][j] = 0.0;
    count = 0;
    model_params::load();
    foreach (model_params::names[n]) begin
      kind = model_params::names[n];
      if (kind.len() < 6) continue;
      if (kind.substr(0, 3) != "cap." && kind.substr(0, 5) != "cross.") continue;
      split_name(kind, kind, first, second);
      c = model_params::values[n];
      a = node_index(first);
      if (second == "gnd") begin
        if (kind != "cap") $fatal(1, "%s to gnd", kind);
        charge_matrix[a][a] += c;
      end else begin
        b = node_index(second);
        if (kind == "cap") begin
          charge_matrix[a][a] += c;
          charge_matrix[b][b] += c;
          charge_matrix[a][b] -= c;
          charge_matrix[b][a] -= c;
        end else begin
          charge_matrix[a][a] += c;
          charge_matrix[b][b] += c;
          charge_matrix[a][b] += c;
          charge_matrix[b][a] += c;
        end
      end
      count++;
    end
    if (count == 0) $fatal(1, "no capacitor in the parameter file");
  endtask

  task automatic split_name(input string name, output string kind, output string first,
                            output string second);
    int dots[2];
    int found = 0;
    for (int i = 0; i < name.len(); i++) begin
      if (name[i] == ".") begin
        if (found == 2) $fatal(1, "bad capacitor name %s", name);
        dots[found] = i;
        found++;
      end
    end
    if (found != 2) $fatal(1, "bad capacitor name %s", name);
    kind = name.substr(0, dots[0] - 1);
    first = name.substr(dots[0] + 1, dots[1] - 1);
    second = name.substr(dots[1] + 1, name.len() - 1);
  endtask

  function automatic void clear_roles();
    for (int i = 0; i < NODES; i++) begin
      base[i] = 0.0;
      group[i] = -1;
      for (int k = 0; k < GROUPS; k++) coef[i][k] = 0.0;
    end
  endfunction

  function automatic void floating(input int node, input int k);
    group[node] = k;
    coef[node][k] = 1.0;
  endfunction

  function automatic void follows_output(input int node, input int input_group);
    coef[node][input_group] = -opamp_gain;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // each floating group keeps its charge from the end of the last phase
  function automatic void conserve_charge();
    real a[GROUPS][GROUPS];
    real rhs[GROUPS];
    real u[GROUPS];
    real factor, q_old, q_base;
    for (int k = 0; k < GROUPS; k++) begin
      rhs[k] = 0.0;
      for (int m = 0; m < GROUPS; m++) a[k][m] = 0.0;
    end
    for (int i = 0; i < NODES; i++) begin
      if (group[i] < 0) continue;
      q_old = 0.0;
      q_base = 0.0;
      for (int j = 0; j < NODES; j++) begin
        q_old += charge_matrix[i][j] * v[j];
        q_base += charge_matrix[i][j] * base[j];
        for (int m = 0; m < GROUPS; m++)
          a[group[i]][m] += charge_matrix[i][j] * coef[j][m];
      end
      rhs[group[i]] += q_old - q_base;
    end

    // gaussian elimination with partial pivoting
    for (int col = 0; col < GROUPS; col++) begin
      int pivot = col;
      for (int r = col + 1; r < GROUPS; r++)
        if (magnitude(a[r][col]) > magnitude(a[pivot][col])) pivot = r;
      if (a[pivot][col] == 0.0) $fatal(1, "singular charge equations");
      if (pivot != col) begin
        for (int m = 0; m < GROUPS; m++) begin
          factor = a[col][m];
          a[col][m] = a[pivot][m];
          a[pivot][m] = factor;
        end
        factor = rhs[col];
        rhs[col] = rhs[pivot];
        rhs[pivot] = factor;
      end
      for (int r = col + 1; r < GROUPS; r++) begin
        factor = a[r][col] / a[col][col];
        for (int m = col; m < GROUPS; m++) a[r][m] -= factor * a[col][m];
        rhs[r] -= factor * rhs[col];
      end
    end
    for (int col = GROUPS - 1; col >= 0; col--) begin
      u[col] = rhs[col];
      for (int m = col + 1; m < GROUPS; m++) u[col] -= a[col][m] * u[m];
      u[col] /= a[col][col];
    end

    for (int i = 0; i < NODES; i++) begin
      v[i] = base[i];
      for (int m = 0; m < GROUPS; m++) v[i] += coef[i][m] * u[m];
    end
  endfunction

  initial begin
    model_params::need("opamp_gain", opamp_gain);
    load_capacitors();
    for (int i = 0; i < NODES; i++) v[i] = 0.0;
    out = 0.0;
    bandpass = 0.0;
  end

  // end of phi1: the input capacitors hold x, the rest sit on vcm, the op-amps hold
  always @(posedge phi1_end) begin
    clear_roles();
    base[X] = x;
    base[IB] = x;
    base[BX] = x;
    floating(FL, 0);
    floating(VG, 1);
    floating(VS, 2);
    follows_output(BP, 1);
    follows_output(OUT, 2);
    conserve_charge();
    out = v[OUT];
    bandpass = v[BP];
  end

  // end of phi2: Cdamp joins the floating node, Cloop lies across the band-pass op-amp, and the
  // summer takes x, the band-pass output and its own output through one top-plate node
  always @(posedge phi2_end) begin
    clear_roles();
    base[X] = x;
    floating(FL, 0);
    floating(SW, 0);
    floating(VG, 1);
    floating(LT, 1);
    floating(VS, 2);
    floating(TOP, 2);
    follows_output(BP, 1);
    follows_output(LB, 1);
    follows_output(BB, 1);
    follows_output(OUT, 2);
    follows_output(BD, 2);
    conserve_charge();
    out = v[OUT];
    bandpass = v[BP];
  end
endmodule
