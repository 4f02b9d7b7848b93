// Self-checking testbench of the SAR control inside the real-number model.
`timescale 1ns / 1ps

module logic_bench;

  localparam int  LOAD = 6;                // cycle of valid
  localparam int  TRANSITIONS = 31;
  localparam real LSB_MV = 8.0;
  localparam real RAMP_MV = 136.0;         // one LSB past each end of the full scale
  localparam real RAMP_STEP_MV = 0.01;
  localparam real NOISE_GUARD = 3.0;       // sigmas added to each side of a transition zone
  localparam int  RANDOM_INPUTS = 400;
  localparam int  RANDOM_SEED = 2024;
  localparam int  REPEATS = 8;
  localparam int  IDLE_CYCLES = 5000;

  real        vinp = 0.9, vinn = 0.9;
  real        vr = 0.1323, vref_cm = 0.4, supply = 1.8;
  logic       clk = 1'b0, start = 1'b0, pd = 1'b1;
  logic [3:0] trim_p = '0, trim_n = '0;
  logic [4:0] data;
  logic       valid;

  joisar adc (
    .vinp, .vinn, .vrefp(vref_cm + vr / 2.0), .vrefn(vref_cm - vr / 2.0),
    .vdda(supply), .vssa(0.0), .vddd(supply), .vssd(0.0),
    .clk, .start, .pd, .trim_p, .trim_n, .data, .valid
  );

  wire       sample = adc.sar.sample;
  wire       comp_clk = adc.sar.comp_clk;
  wire [3:0] up = adc.sar.up;
  wire [3:0] dn = adc.sar.dn;

  always #50 clk = !clk;

  // FAILURES
  int    failures = 0;
  string case_name = "power-up";

  task automatic fail(string message);
    failures++;
    $display("FAIL %s: %s", case_name, message);
  endtask

  // PROTOCOL MONITOR
  // The monitor keeps its own count of edges since release and within each
  // conversion, and checks every output in the middle of each clock phase.
  int         phase = -1;              // clock edge within the conversion, -1 while idle
  int         edges_since_release = 0;
  int         comp_pulses = 0, valid_pulses = 0;
  int         comp_pulses_seen = 0, valid_pulses_seen = 0;
  int         comp_pulses_at_start = 0;
  logic [4:0] data_seen = '0;
  realtime    valid_rose = 0.0, data_changed_while_valid = -1.0;

  always @(posedge clk or posedge pd)
    if (pd) begin
      phase = -1;
      edges_since_release = 0;
    end else begin
      if (edges_since_release < 3) edges_since_release++;
      if (phase >= 0 && phase < LOAD)
        phase++;
      else if (edges_since_release >= 3 && start === 1'b1)
        phase = 0;
      else
        phase = -1;
    end

  always @(posedge comp_clk) comp_pulses++;
  always @(posedge valid) begin
    valid_pulses++;
    valid_rose = $realtime;
  end

  // A change at the same time as the fall of valid is allowed, so it is
  // judged on the fall rather than when it happens.
  always @(data)
    if (valid === 1'b1 && $realtime > valid_rose) data_changed_while_valid = $realtime;

  always @(negedge valid)
    if (data_changed_while_valid > valid_rose && data_changed_while_valid < $realtime)
      fail($sformatf("data changed at %.1f ns while valid was high", data_changed_while_valid));

  // The transient of one group switching in a single step is avoided by
  // looking 1 ps after each change.
  always @(up or dn) begin
    #0.001;
    if ((up & dn) !== 4'b0) fail($sformatf("up %b and dn %b both high in a group", up, dn));
  end

  function automatic string where();
    if (phase >= 0) return $sformatf("cycle %0d", phase);
    if (edges_since_release < 3) return "release";
    return "idle";
  endfunction

  function automatic logic [3:0] moved_groups(int count);
    moved_groups = '0;
    for (int group = 3; group > 3 - count; group--) moved_groups[group] = 1'b1;
  endfunction

  task automatic check_phase(bit high);
    bit converting, expect_valid, expect_comp_clk;
    int expect_moved;

    if (pd === 1'b1) begin
      if (data !== '0 || valid !== 1'b0 || sample !== 1'b0 || comp_clk !== 1'b0 || up !== '0 || dn !== '0)
        fail($sformatf("outputs not reset under pd: data %b valid %b sample %b comp_clk %b up %b dn %b",
                       data, valid, sample, comp_clk, up, dn));
      data_seen = data;
      comp_pulses_seen = comp_pulses;
      valid_pulses_seen = valid_pulses;
      return;
    end

    converting = phase >= 0 && phase < LOAD;
    expect_valid = phase == LOAD;
    expect_comp_clk = high && phase >= 1 && phase <= 5;

    if (valid !== expect_valid) fail($sformatf("valid %b in %s", valid, where()));
    if (comp_clk !== expect_comp_clk) fail($sformatf("comp_clk %b in %s", comp_clk, where()));
    if (edges_since_release >= 3 && sample !== !converting)
      fail($sformatf("sample %b in %s", sample, where()));

    if (data !== data_seen && !(high && phase == LOAD))
      fail($sformatf("data moved from %0d to %0d in %s", data_seen, data, where()));
    data_seen = data;

    // Group 3 moves on the falling edge of cycle 1, then one group a cycle
    // down to group 0. The low half of cycle 5 is left open.
    expect_moved = -1;
    if (!converting || phase == 0) expect_moved = 0;
    else if (high) expect_moved = phase - 1;
    else if (phase <= 4) expect_moved = phase;
    if (expect_moved >= 0 && (up ^ dn) !== moved_groups(expect_moved))
      fail($sformatf("up %b dn %b in %s, where %0d groups should have moved", up, dn, where(), expect_moved));

    // Pulses are counted over each clock period, from one middle of its high
    // half to the next, so a glitch between checks is caught too.
    if (high) begin
      if (comp_pulses - comp_pulses_seen != int'(phase >= 1 && phase <= 5))
        fail($sformatf("%0d comp_clk pulses up to %s", comp_pulses - comp_pulses_seen, where()));
      if (valid_pulses - valid_pulses_seen != int'(phase == LOAD))
        fail($sformatf("%0d valid pulses up to %s", valid_pulses - valid_pulses_seen, where()));
      comp_pulses_seen = comp_pulses;
      valid_pulses_seen = valid_pulses;
      if (phase == 0) comp_pulses_at_start = comp_pulses;
      if (phase == LOAD && comp_pulses - comp_pulses_at_start != 5)
        fail($sformatf("%0d comp_clk pulses in the conversion", comp_pulses - comp_pulses_at_start));
    end
  endtask

  always @(posedge clk) begin
    #25;
    check_phase(1'b1);
  end

  always @(negedge clk) begin
    #25;
    check_phase(1'b0);
  end

  // CONVERSIONS
  real low_mv [1:TRANSITIONS];         // lowest input that gave the higher code
  real high_mv [1:TRANSITIONS];        // highest input that gave the lower code
  bit  low_found [1:TRANSITIONS];
  bit  high_found [1:TRANSITIONS];

  task automatic set_input(real input_mv);
    vinp = 0.9 + 0.5e-3 * input_mv;
    vinn = 0.9 - 0.5e-3 * input_mv;
  endtask

  // Start is raised at a falling edge, so edge 0 is the next rising edge.
  // The code is read in the middle of cycle 6, and the task returns at the
  // falling edge before edge 10, ready for the next start.
  task automatic start_and_read(string which, output int code);
    int valids;
    @(negedge clk);
    start = 1'b1;
    valids = valid_pulses;
    @(negedge clk);
    start = 1'b0;
    repeat (LOAD) @(posedge clk);
    #25;
    code = valid === 1'b1 ? int'(data) : -1;
    repeat (3) @(negedge clk);
    if (valid_pulses - valids != 1) fail($sformatf("%0d valid pulses for %s", valid_pulses - valids, which));
  endtask

  task automatic convert(real input_mv, output int code);
    set_input(input_mv);
    start_and_read("one start", code);
  endtask

  function automatic real zone_start(int k);
    return low_mv[k] < high_mv[k] ? low_mv[k] : high_mv[k];
  endfunction

  function automatic real zone_end(int k);
    return low_mv[k] > high_mv[k] ? low_mv[k] : high_mv[k];
  endfunction

  // A ramp sees the noise tails only a few times at each transition, so a
  // later input just outside its zone can still flip. Each zone is widened by
  // a few sigmas of the model's own comparator noise to avoid false failures.
  function automatic bit allowed(real input_mv, int code);
    real guard_mv;
    guard_mv = NOISE_GUARD * adc.noise_mv;
    if (code < 0 || code > TRANSITIONS) return 1'b0;
    for (int k = 1; k <= TRANSITIONS; k++)
      if (code >= k ? input_mv < zone_start(k) - guard_mv : input_mv > zone_end(k) + guard_mv) return 1'b0;
    return 1'b1;
  endfunction

  task automatic check_code(real input_mv, int code);
    if (code < 0) fail($sformatf("no valid in cycle 6 for %.3f mV", input_mv));
    else if (!allowed(input_mv, code)) fail($sformatf("code %0d for %.3f mV", code, input_mv));
  endtask

  function automatic real centre_of(int code);
    return (zone_end(code) + zone_start(code + 1)) / 2.0;
  endfunction

  // Releases pd at a falling edge and raises start for the third rising edge after it.
  task automatic release_and_start(real input_mv, output int code);
    pd = 1'b0;
    repeat (2) @(posedge clk);
    set_input(input_mv);
    start_and_read("the first start", code);
  endtask

  initial begin
    int  code, first, valids, pulses, steps, seed, random_uv;
    real input_mv, ideal_mv, widest_mv;
    logic [4:0] held;

    // POWER-UP
    repeat (3) @(negedge clk);
    release_and_start(0.0, code);
    if (code < 0) fail("no valid after the first release");

    // RAMP
    case_name = "ramp";
    steps = int'(2.0 * RAMP_MV / RAMP_STEP_MV);
    for (int step = 0; step <= steps; step++) begin
      input_mv = -RAMP_MV + step * RAMP_STEP_MV;
      convert(input_mv, code);
      if (code < 0) begin
        fail($sformatf("no valid in cycle 6 for %.3f mV", input_mv));
        continue;
      end
      for (int k = 1; k <= TRANSITIONS; k++)
        if (code >= k) begin
          if (!low_found[k]) low_mv[k] = input_mv;
          low_found[k] = 1'b1;
        end else begin
          high_mv[k] = input_mv;
          high_found[k] = 1'b1;
        end
    end

    // TRANSFER
    case_name = "transfer";
    widest_mv = 0.0;
    for (int k = 1; k <= TRANSITIONS; k++) begin
      ideal_mv = -128.0 + LSB_MV * k;
      if (!low_found[k] || !high_found[k]) begin
        fail($sformatf("transition %0d not found on the ramp", k));
        low_mv[k] = ideal_mv;
        high_mv[k] = ideal_mv;
        continue;
      end
      if (zone_start(k) < ideal_mv - LSB_MV || zone_end(k) > ideal_mv + LSB_MV)
        fail($sformatf("transition %0d from %.2f to %.2f mV, more than 1 LSB from %.1f mV",
                       k, zone_start(k), zone_end(k), ideal_mv));
      if (k > 1 && (low_mv[k] + high_mv[k]) <= (low_mv[k - 1] + high_mv[k - 1]))
        fail($sformatf("transition %0d not above transition %0d", k, k - 1));
      if (zone_end(k) - zone_start(k) > widest_mv) widest_mv = zone_end(k) - zone_start(k);
    end
    $display("transfer: transitions from %.2f to %.2f mV, widest zone %.2f mV",
             (low_mv[1] + high_mv[1]) / 2.0, (low_mv[TRANSITIONS] + high_mv[TRANSITIONS]) / 2.0, widest_mv);

    // RANDOM CODES
    case_name = "random codes";
    seed = RANDOM_SEED;
    for (int index = 0; index < RANDOM_INPUTS; index++) begin
      random_uv = $dist_uniform(seed, -136000, 136000);
      input_mv = 1e-3 * random_uv;
      convert(input_mv, code);
      check_code(input_mv, code);
    end

    // REPEATED CODE
    case_name = "repeated code";
    input_mv = centre_of(13);
    for (int index = 0; index < REPEATS; index++) begin
      convert(input_mv, code);
      check_code(input_mv, code);
      if (index == 0) first = code;
      else if (code != first) fail($sformatf("code %0d after %0d for the same input", code, first));
    end

    // START HELD TWO CYCLES
    case_name = "long start";
    input_mv = centre_of(22);
    set_input(input_mv);
    @(negedge clk);
    start = 1'b1;
    valids = valid_pulses;
    repeat (2) @(negedge clk);
    start = 1'b0;
    repeat (LOAD - 1) @(posedge clk);
    #25;
    code = valid === 1'b1 ? int'(data) : -1;
    repeat (12) @(negedge clk);
    check_code(input_mv, code);
    if (valid_pulses - valids != 1)
      fail($sformatf("%0d valid pulses for one start held two cycles", valid_pulses - valids));

    // SECOND START
    // A second one-cycle start comes on each edge from 1 to 6 in turn.
    case_name = "second start";
    for (int edge_index = 1; edge_index <= LOAD; edge_index++) begin
      input_mv = centre_of(5 + 3 * edge_index);
      set_input(input_mv);
      @(negedge clk);
      start = 1'b1;
      valids = valid_pulses;
      @(negedge clk);
      start = 1'b0;
      repeat (edge_index - 1) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      repeat (LOAD - edge_index) @(posedge clk);
      #25;
      code = valid === 1'b1 ? int'(data) : -1;
      repeat (12) @(negedge clk);
      check_code(input_mv, code);
      if (valid_pulses - valids != 1)
        fail($sformatf("%0d valid pulses with a second start on edge %0d", valid_pulses - valids, edge_index));
      input_mv = centre_of(30 - 2 * edge_index);
      convert(input_mv, code);
      check_code(input_mv, code);
    end

    // POWER-DOWN DURING A CONVERSION
    // pd is raised 10 ns into each half of cycles 0 to 5, clear of the
    // monitor's checks in the middle of each half.
    case_name = "pd abort";
    for (int abort = 0; abort < 2 * LOAD; abort++) begin
      input_mv = centre_of(3 + 2 * abort);
      set_input(input_mv);
      @(negedge clk);
      start = 1'b1;
      valids = valid_pulses;
      fork
        #100 start = 1'b0;
        begin
          #(60 + 100 * (abort / 2) + 50 * (abort % 2));
          pd = 1'b1;
          #1;
          if (data !== '0 || valid !== 1'b0 || sample !== 1'b0 || comp_clk !== 1'b0 || up !== '0 || dn !== '0)
            fail($sformatf("not reset 1 ns after pd in cycle %0d: data %b valid %b sample %b comp_clk %b up %b dn %b",
                           abort / 2, data, valid, sample, comp_clk, up, dn));
        end
      join
      repeat (6) @(negedge clk);
      if (valid_pulses != valids) fail($sformatf("valid from a conversion stopped in cycle %0d", abort / 2));
      input_mv = centre_of(28 - abort);
      release_and_start(input_mv, code);
      check_code(input_mv, code);
    end

    // EARLY START
    // A start on the first or second edge after release comes while the
    // synchroniser still holds reset, so it must be dropped.
    case_name = "early start";
    for (int edge_index = 1; edge_index <= 2; edge_index++) begin
      @(negedge clk);
      pd = 1'b1;
      repeat (3) @(negedge clk);
      valids = valid_pulses;
      pd = 1'b0;
      repeat (edge_index - 1) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      repeat (12) @(negedge clk);
      if (valid_pulses != valids) fail($sformatf("a start on edge %0d after release was taken", edge_index));
      input_mv = centre_of(9 + edge_index);
      convert(input_mv, code);
      check_code(input_mv, code);
    end

    // LONG IDLE
    case_name = "long idle";
    held = data;
    valids = valid_pulses;
    pulses = comp_pulses;
    repeat (IDLE_CYCLES) @(negedge clk);
    if (valid_pulses != valids) fail($sformatf("%0d valid pulses with no start", valid_pulses - valids));
    if (comp_pulses != pulses) fail($sformatf("%0d comp_clk pulses with no start", comp_pulses - pulses));
    if (data !== held) fail($sformatf("data moved from %0d to %0d with no start", held, data));
    input_mv = centre_of(17);
    convert(input_mv, code);
    check_code(input_mv, code);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
