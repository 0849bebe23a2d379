// alrslope model conversion driver

`timescale 1ns/1ps

module alr_model_run;

  localparam real C_REF  = 2.0e-12;
  localparam real V_CM   = 0.6;
  localparam int  CYCLES = 200;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  real        cx = C_REF, cr = C_REF, vr = 0.3, vcm = V_CM;
  logic [5:0] code;
  logic       ovf, done;

  alr_model dut (.*);

  always #500 clk = ~clk;

  initial begin
    string inputs_path, output_path, line, dc_text, vr_text, extra;
    int    inputs, results, line_number, count, conversions;
    real   dc, vr_in;

    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model: no +inputs=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model: no +output=FILE");
    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) $fatal(1, "model: cannot open %s", inputs_path);
    results = $fopen(output_path, "w");
    if (results == 0) $fatal(1, "model: cannot write %s", output_path);

    line_number = 0;
    conversions = 0;
    while ($fgets(line, inputs)) begin
      line_number++;
      line = dut.strip_comment(line);
      count = $sscanf(line, "%s %s %s", dc_text, vr_text, extra);
      if (count <= 0) continue;
      if (count != 2 || !dut.is_number(dc_text) || !dut.is_number(vr_text))
        $fatal(1, "model: %s line %0d: expected 'dc vr': %s", inputs_path, line_number, line);
      void'($sscanf(dc_text, "%f", dc));
      void'($sscanf(vr_text, "%f", vr_in));

      convert(dc, vr_in);
      $fdisplay(results, "%s %s %0d %0d", dc_text, vr_text, code, ovf);
      conversions++;
    end
    $fclose(inputs);
    $fclose(results);
    if (conversions == 0) $fatal(1, "model: %s holds no inputs", inputs_path);
    $display("model: %0d conversions written to %s", conversions, output_path);
    $finish;
  end

  // Power up, wake and convert once
  task automatic convert(input real dc, input real vr_in);
    cx = C_REF + dc;
    cr = C_REF;
    vr = vr_in;
    pd = 1'b1;
    repeat (3) @(posedge clk);
    #100 pd = 1'b0;
    repeat (20) @(posedge clk);
    #200 start = 1'b1;
    repeat (4) @(posedge clk);
    #200 start = 1'b0;
    for (int i = 0; i < CYCLES && !done; i++) @(posedge clk);
    if (!done) $fatal(1, "model: no DONE within %0d cycles for dc %g, vr %g", CYCLES, dc, vr_in);
    #1;
  endtask

endmodule
