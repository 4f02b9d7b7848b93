// Real-number model of the joisar SAR ADC around its own SAR control.
`timescale 1ns / 1ps

module joisar (
  input  real        vinp,
  input  real        vinn,
  input  real        vrefp,
  input  real        vrefn,
  input  real        vdda,
  input  real        vssa,
  input  real        vddd,
  input  real        vssd,
  input  logic       clk,
  input  logic       start,
  input  logic       cal,
  input  logic       pd,
  input  logic [3:0] trim_p,
  input  logic [3:0] trim_n,
  output logic [4:0] data,
  output logic       valid,
  output logic       cal_busy
);

  localparam real SUPPLY_MIN = 1.62;
  localparam real SUPPLY_MAX = 1.98;
  localparam int  MAX_KICK_POINTS = 16;
  localparam int  P = 0;
  localparam int  N = 1;

  // PARAMETERS
  // Written by block simulations at one corner and one mismatch sample and
  // named by +joisar_params=FILE; +joisar_seed=N seeds the comparator noise,
  // and +joisar_noiseless sets that noise to zero.
  real offset_mv;                      // trip point, both banks at code 0
  real trim_p_step_mv;                 // trip point rise per code of trim_p
  real trim_n_step_mv;                 // trip point fall per code of trim_n
  real half_p_step_mv;                 // trip point rise with half_p on
  real half_n_step_mv;                 // trip point fall with half_n on
  real noise_mv;                       // input-referred rms, estimate from .noise
  real c_group_ff [2][4];              // switched groups 0 to 3 of each half
  real c_fixed_ff [2];                 // the unit that stays on VCM
  real c_parasitic_ff;                 // top plate, not MIM, once the comparator has run
  real pedestal_mv [2];                // top plate less input after the sampling edge
  int  kick_points;
  real kick_vd_mv [MAX_KICK_POINTS];   // differential top-plate voltage at an evaluation
  real kick_mv [MAX_KICK_POINTS];      // its change over that comparator cycle

  string names [$];                    // as read from the parameter file
  real   values [$];

  function automatic real lookup(string path, string name);
    foreach (names[i]) if (names[i] == name) return values[i];
    $fatal(1, "joisar: %s: %s missing", path, name);
    return 0.0;
  endfunction

  function automatic bit is_number(string text);
    bit  digit = 1'b0;
    byte letter;
    for (int i = 0; i < text.len(); i++) begin
      letter = text[i];
      if (letter >= "0" && letter <= "9") digit = 1'b1;
      else if (letter != "+" && letter != "-" && letter != "." && letter != "e" && letter != "E") return 1'b0;
    end
    return digit;
  endfunction

  task automatic read_parameters(string path);
    int    file;
    string line, name, text;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "joisar: cannot open parameter file '%s'", path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s = %s", name, text) != 2 || !is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "joisar: %s: cannot read '%s'", path, line);
      foreach (names[i]) if (names[i] == name) $fatal(1, "joisar: %s: %s given twice", path, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);

    offset_mv = lookup(path, "offset_mv");
    trim_p_step_mv = lookup(path, "trim_p_step_mv");
    trim_n_step_mv = lookup(path, "trim_n_step_mv");
    half_p_step_mv = lookup(path, "half_p_step_mv");
    half_n_step_mv = lookup(path, "half_n_step_mv");
    noise_mv = lookup(path, "noise_mv");
    for (int group = 0; group < 4; group++) begin
      c_group_ff[P][group] = lookup(path, $sformatf("c_p%0d_ff", group));
      c_group_ff[N][group] = lookup(path, $sformatf("c_n%0d_ff", group));
    end
    c_fixed_ff[P] = lookup(path, "c_fixed_p_ff");
    c_fixed_ff[N] = lookup(path, "c_fixed_n_ff");
    c_parasitic_ff = lookup(path, "c_parasitic_ff");
    pedestal_mv[P] = lookup(path, "pedestal_p_mv");
    pedestal_mv[N] = lookup(path, "pedestal_n_mv");
    kick_points = int'(lookup(path, "kick_points"));
    if (kick_points < 2 || kick_points > MAX_KICK_POINTS)
      $fatal(1, "joisar: %s: kick_points must lie from 2 to %0d", path, MAX_KICK_POINTS);
    for (int point = 0; point < kick_points; point++) begin
      kick_vd_mv[point] = lookup(path, $sformatf("kick_vd_mv_%0d", point));
      kick_mv[point] = lookup(path, $sformatf("kick_mv_%0d", point));
      if (point > 0 && kick_vd_mv[point] <= kick_vd_mv[point - 1])
        $fatal(1, "joisar: %s: kick points not in rising order", path);
    end

    // Every name read was one of those above.
    if (names.size() != 20 + 2 * kick_points)
      $fatal(1, "joisar: %s: %0d parameters where %0d were expected", path, names.size(), 20 + 2 * kick_points);
    if (noise_mv < 0.0 || c_parasitic_ff < 0.0) $fatal(1, "joisar: %s: negative noise or parasitic", path);
    if (half_p_step_mv <= 0.0 || half_n_step_mv <= 0.0) $fatal(1, "joisar: %s: half steps must be positive", path);
  endtask

  longint unsigned noise_state;

  initial begin
    string path;
    longint unsigned seed;
    if (!$value$plusargs("joisar_params=%s", path)) $fatal(1, "joisar: no +joisar_params=FILE");
    read_parameters(path);
    if ($test$plusargs("joisar_noiseless")) noise_mv = 0.0;
    if (!$value$plusargs("joisar_seed=%d", seed)) seed = 1;
    noise_state = 64'h9e37_79b9_7f4a_7c15 ^ seed;
  end

  // NOISE
  // Box-Muller on a xorshift generator, so that a seed gives the same draws
  // in every simulator.
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.141592653589793 * uniform();
    return radius * $cos(angle);
  endfunction

  // SAR CONTROL
  logic       sample, comp_clk, comp_p, comp_n;
  logic [3:0] up, dn;
  logic       cal_short;
  logic [3:0] bank_p, bank_n;
  logic       half_p, half_n;

  joisar_sar sar (
    .clk, .pd, .start, .cal, .comp_p, .comp_n, .trim_p, .trim_n,
    .sample, .comp_clk, .up, .dn, .cal_short, .bank_p, .bank_n, .half_p, .half_n,
    .data, .valid, .cal_busy
  );

  // TOP PLATES
  real top [2];                        // volts
  real bottom [2][4];                  // bottom plate of each switched group

  function automatic real plate_target(int side, int group);
    real vcm, high, low;
    vcm = pd ? vssa : (vrefp + vrefn) / 2.0;
    high = side == P ? vrefp : vrefn;
    low = side == P ? vrefn : vrefp;
    if (up[group] === 1'b1 && dn[group] !== 1'b1) return high;
    if (dn[group] === 1'b1 && up[group] !== 1'b1) return low;
    return vcm;
  endfunction

  function automatic real total_ff(int side);
    return c_group_ff[side][3] + c_group_ff[side][2] + c_group_ff[side][1] + c_group_ff[side][0]
         + c_fixed_ff[side] + c_parasitic_ff;
  endfunction

  // Sampling: each top plate holds its input and the switch's pedestal.
  logic first_evaluation;              // none yet since the sampling edge

  always @(negedge sample) begin
    first_evaluation = 1'b1;
    top[P] = vinp + 1e-3 * pedestal_mv[P];
    top[N] = vinn + 1e-3 * pedestal_mv[N];
  end

  // Trim search: the closed short leaves both plates at their mean.
  task automatic short_plates();
    real mean;
    mean = (top[P] + top[N]) / 2.0;
    top[P] = mean;
    top[N] = mean;
  endtask

  always @(posedge cal_short) short_plates();

  // Charge sharing: a bottom plate that moves by dV moves its top plate by
  // dV C_group / C_total while the switch is open.
  always @(up, dn, pd, vrefp, vrefn, sample) begin
    real target;
    for (int side = P; side <= N; side++)
      for (int group = 0; group < 4; group++) begin
        target = plate_target(side, group);
        if (!sample) top[side] += (target - bottom[side][group]) * c_group_ff[side][group] / total_ff(side);
        bottom[side][group] = target;
      end
    if (cal_short) short_plates();
  end

  // COMPARATOR
  // Decides on the rising edge of comp_clk and holds through precharge, as
  // the NOR latch does. The trip point follows the codes on the banks and the
  // half units. The first evaluation after the sampling edge then moves the
  // top plates by the kickback measured at that differential voltage, with
  // the DAC move that follows its decision. Later ones kick nothing, because
  // the comparator's tail, which floats while its clock is low, has settled
  // by then and moves no net charge.
  function automatic real kick_at(real vd_mv);
    int low;
    low = 0;
    while (low < kick_points - 2 && vd_mv > kick_vd_mv[low + 1]) low++;
    return kick_mv[low] + (kick_mv[low + 1] - kick_mv[low])
         * (vd_mv - kick_vd_mv[low]) / (kick_vd_mv[low + 1] - kick_vd_mv[low]);
  endfunction

  function automatic bit powered(real supply, real ground);
    return supply - ground >= SUPPLY_MIN - 1e-9 && supply - ground <= SUPPLY_MAX + 1e-9;
  endfunction

  initial begin
    comp_p = 1'b0;
    comp_n = 1'b0;
    first_evaluation = 1'b1;
  end

  always @(posedge comp_clk) if (comp_clk === 1'b1) begin
    real vd_mv, trip_mv, kick;
    vd_mv = 1e3 * (top[P] - top[N]);
    trip_mv = offset_mv + trim_p_step_mv * bank_p - trim_n_step_mv * bank_n
            + half_p_step_mv * half_p - half_n_step_mv * half_n;
    if (!powered(vdda, vssa) || !powered(vddd, vssd) || (^{bank_p, bank_n, half_p, half_n}) === 1'bx) begin
      comp_p = 1'bx;
      comp_n = 1'bx;
    end else begin
      comp_p = vd_mv + noise_mv * gaussian() > trip_mv;
      comp_n = !comp_p;
    end
    kick = first_evaluation ? 1e-3 * kick_at(vd_mv) : 0.0;
    first_evaluation = 1'b0;
    top[P] += kick / 2.0;
    top[N] -= kick / 2.0;

    // The bootstrapped short settles a kick within the cycle.
    if (cal_short) short_plates();
  end

endmodule
