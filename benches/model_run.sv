// Converts a list of inputs on the joisar model, one conversion a microsecond.
`timescale 1ns / 1ps

module model_run;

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

  always #50 clk = !clk;

  initial begin
    string inputs_path, codes_path, line;
    int    inputs, codes, read, code_p, code_n;
    real   input_p, input_n;

    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_run: give +inputs=FILE and +codes=FILE");
    void'($value$plusargs("vdd=%f", supply));
    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) $fatal(1, "model_run: cannot open %s", inputs_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "model_run: cannot write %s", codes_path);

    // POWER-DOWN RELEASE
    repeat (2) @(negedge clk);
    pd = 1'b0;
    repeat (4) @(negedge clk);

    // CONVERSIONS
    // Each input is set as tracking starts, and start comes four cycles later.
    while ($fgets(line, inputs)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      read = $sscanf(line, "%f %f %d %d", input_p, input_n, code_p, code_n);
      if (read != 4) $fatal(1, "model_run: %s: cannot read '%s'", inputs_path, line);
      vinp = input_p;
      vinn = input_n;
      trim_p = 4'(code_p);
      trim_n = 4'(code_n);
      repeat (3) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      @(posedge valid);
      @(negedge clk);
      if ($isunknown(data)) $fatal(1, "model_run: unknown code for '%s'", line);
      $fdisplay(codes, "%0d", data);
    end
    $fclose(codes);
    $finish;
  end

endmodule
