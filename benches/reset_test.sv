// Reset test of the SAR control and the model for unknown or floating outputs.
`timescale 1ns / 1ps

module reset_test;

  localparam int  OUTPUT_BITS = 22;    // 16 of joisar_sar, then 6 of joisar
  localparam real VR = 0.1323;

  logic       clk = 1'b0;
  logic       pd, start, comp_p, comp_n;
  logic [3:0] trim_p, trim_n;

  logic       sample, comp_clk, valid, model_valid;
  logic [3:0] up, dn;
  logic [4:0] data, model_data;

  joisar_sar sar (
    .clk, .pd, .start, .comp_p, .comp_n, .sample, .comp_clk, .up, .dn, .data, .valid
  );

  joisar adc (
    .vinp(0.9), .vinn(0.9), .vrefp(0.4 + VR / 2.0), .vrefn(0.4 - VR / 2.0),
    .vdda(1.8), .vssa(0.0), .vddd(1.8), .vssd(0.0),
    .clk, .start, .pd, .trim_p, .trim_n, .data(model_data), .valid(model_valid)
  );

  always #50 clk = !clk;

  // CHECKS
  bit unknown [OUTPUT_BITS];

  function automatic string bit_name(int index);
    if (index == 21) return "sar.sample";
    if (index == 20) return "sar.comp_clk";
    if (index >= 16) return $sformatf("sar.up[%0d]", index - 16);
    if (index >= 12) return $sformatf("sar.dn[%0d]", index - 12);
    if (index >= 7)  return $sformatf("sar.data[%0d]", index - 7);
    if (index == 6)  return "sar.valid";
    if (index >= 1)  return $sformatf("adc.data[%0d]", index - 1);
    return "adc.valid";
  endfunction

  // Bits are compared one at a time, because a reduction over a
  // concatenation does not always report an unknown in Icarus.
  task automatic check(string when);
    logic [OUTPUT_BITS - 1:0] outputs;
    outputs = {sample, comp_clk, up, dn, data, valid, model_data, model_valid};
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        $display("UNKNOWN %s is %b %s", bit_name(index), outputs[index], when);
        unknown[index] = 1'b1;
      end
  endtask

  initial begin
    int count;

    // UNKNOWN INPUTS
    repeat (3) @(negedge clk);

    // POWER-DOWN
    pd = 1'b1;
    repeat (3) @(negedge clk);
    #25 check("with pd high, clk low");
    @(posedge clk);
    #25 check("with pd high, clk high");

    // RELEASE AND IDLE
    // Only start is driven, so that the comparator and trim inputs stay unknown.
    @(negedge clk);
    pd = 1'b0;
    start = 1'b0;
    repeat (6) @(negedge clk);
    #25 check("after release, clk low");
    @(posedge clk);
    #25 check("after release, clk high");

    count = 0;
    foreach (unknown[index]) count += unknown[index];
    $display("reset_unknowns = %0d", count);
    $finish(0);
  end

endmodule
