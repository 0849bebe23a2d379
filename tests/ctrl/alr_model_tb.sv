// alrslope controller testbench around the model

`timescale 1ns/1ps

module alr_model_tb;

  localparam real C1    = 250e-15;
  localparam real C_REF = 2.0e-12;

  // Rising edges from a START edge to DONE, for code 0
  // 3 through the synchroniser to the first reset cycle, 2 reset, 64
  // accumulate, 1 half step, and 1 for the decision after the extra
  // extraction. Every further code adds one full step.
  localparam int DONE_EDGES = 71;

  // Rising edges from PD's fall to the first accumulation
  // 2 in pd's synchroniser, 16 wake, 2 reset, and 1 to register acc.
  localparam int WAKE_EDGES = 21;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  real        cx = C_REF, cr = C_REF, vr = 0.3, vcm = 0.6;
  logic [5:0] code;
  logic       ovf, done;

  int failures = 0;
  int checks = 0;
  int edges = 0;
  int acc_runs = 0;
  int acc_cycles = 0;
  int half_cycles = 0;
  logic acc_last = 1'b0;

  alr_model dut (.*);

  always #500 clk = ~clk;

  // Count edges, accumulation runs and half steps
  always @(posedge clk) begin
    edges++;
    if (dut.acc && !acc_last) acc_runs++;
    if (dut.acc) acc_cycles++;
    if (dut.exa && !dut.exb) half_cycles++;
    acc_last = dut.acc;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  // Code and OVF the converter must give for x = 64 (Cx - Cr)/C1
  function automatic int expected_code(input real x);
    if (x < 0.5)  return 0;
    if (x >= 63.5) return 63;
    return $rtoi(x + 0.5);
  endfunction

  function automatic bit expected_ovf(input real x);
    return x >= 63.5;
  endfunction

  task automatic set_input(input real x);
    cx = C_REF + x * C1 / 64.0;
  endtask

  // Move inputs 200 ns after a rising edge, clear of both clock edges
  task automatic after_edges(input int count);
    repeat (count) @(posedge clk);
    #200;
  endtask

  task automatic power_down();
    after_edges(1);
    pd = 1'b1;
    start = 1'b0;
    after_edges(3);
  endtask

  task automatic wake();
    pd = 1'b0;
    after_edges(WAKE_EDGES + 2);
  endtask

  // Start one conversion and check its timing and result
  task automatic convert(input real x, input string label);
    int first, code_want;
    bit ovf_want, done_seen, done_cleared;

    code_want = expected_code(x);
    ovf_want  = expected_ovf(x);
    set_input(x);
    acc_runs   = 0;
    acc_cycles = 0;
    half_cycles = 0;
    start = 1'b1;
    first = edges;
    done_seen = 1'b0;
    done_cleared = 1'b0;
    repeat (DONE_EDGES + 70) begin
      @(posedge clk);
      #10;
      if (edges - first == 2) start = 1'b0;
      if (edges - first == 3) check(!done, {label, ": DONE low once the conversion starts"});
      if (!done) done_cleared = 1'b1;
      if (done && done_cleared && !done_seen) begin
        done_seen = 1'b1;
        check(edges - first == DONE_EDGES + code_want,
              $sformatf("%s: DONE after %0d edges, expected %0d", label, edges - first,
                        DONE_EDGES + code_want));
      end
    end
    $display("ctrl_bench: %s: code %0d ovf %0d", label, code, ovf);
    check(done_seen, {label, ": DONE rises"});
    check(code == code_want && ovf == ovf_want,
          $sformatf("%s: x = %.2f gave code %0d ovf %0d, expected %0d %0d", label, x, code, ovf,
                    code_want, ovf_want));
    check(acc_runs == 1 && acc_cycles == 64 && half_cycles == 1,
          $sformatf("%s: %0d accumulation runs, %0d cycles, %0d half steps", label, acc_runs,
                    acc_cycles, half_cycles));
    #200;
  endtask

  initial begin
    int    first;
    string path;

    if ($value$plusargs("params=%s", path)) $display("ctrl_bench: model parameters from %s", path);

    // Ramp in whole codes, over range included
    $display("ctrl_bench: ramp from x = -2 to 66, then 80");
    power_down();
    wake();
    for (int k = -2; k <= 66; k++) convert(real'(k), $sformatf("ramp %0d", k));
    convert(80.0, "over-range 1.25 C1");
    check(code == 63 && ovf, "over-range result held while DONE is high");
    after_edges(20);
    check(done && code == 63 && ovf, "result held until the next START");

    // START during wake-up, served when wake-up ends
    $display("ctrl_bench: START during wake-up");
    for (int delay = 1; delay <= 15; delay += 7) begin
      power_down();
      set_input(48.0);
      pd = 1'b0;
      first = edges;
      after_edges(delay);
      start = 1'b1;
      after_edges(2);
      start = 1'b0;
      acc_runs = 0;
      while (!dut.acc && edges - first < 100) begin
        @(posedge clk);
        #10;
      end
      check(edges - first == WAKE_EDGES,
            $sformatf("START %0d cycles into wake-up: accumulation from edge %0d, expected %0d",
                      delay, edges - first, WAKE_EDGES));
      while (!done && edges - first < 300) @(posedge clk);
      #10;
      check(done && code == 48 && !ovf,
            $sformatf("START %0d cycles into wake-up: code %0d ovf %0d done %0d", delay, code,
                      ovf, done));
    end

    // No START during wake-up, no conversion
    $display("ctrl_bench: wake-up without START");
    power_down();
    pd = 1'b0;
    acc_runs = 0;
    after_edges(200);
    check(acc_runs == 0 && !done, "no conversion without START");

    // START during a conversion, ignored
    $display("ctrl_bench: START during accumulation and extraction");
    set_input(40.0);
    fork
      convert(40.0, "repeated START");
      begin
        after_edges(30);
        start = 1'b1;
        after_edges(3);
        start = 1'b0;
        after_edges(50);
        start = 1'b1;
        after_edges(3);
        start = 1'b0;
      end
    join
    acc_runs = 0;
    after_edges(150);
    check(acc_runs == 0 && done && code == 40, "no second conversion after the ignored STARTs");

    // START held high, one conversion
    $display("ctrl_bench: START held high");
    set_input(20.0);
    start = 1'b1;
    acc_runs = 0;
    after_edges(400);
    check(acc_runs == 1 && done && code == 20 && !ovf,
          $sformatf("START held: %0d conversions, code %0d", acc_runs, code));
    start = 1'b0;
    after_edges(2);

    // PD raised mid-conversion, abort
    $display("ctrl_bench: PD during accumulation and extraction");
    for (int stage = 0; stage < 2; stage++) begin
      set_input(60.0);
      start = 1'b1;
      after_edges(stage == 0 ? 40 : 100);
      start = 1'b0;
      check(!done && (stage == 0 ? dut.acc : dut.exb), "conversion under way before PD");
      check(dut.y < vcm - 0.05, $sformatf("Y %.3f V in phi1 before PD", dut.y));
      #100 pd = 1'b1;
      #1;
      check(!done && code == 0 && !ovf,
            $sformatf("PD: code %0d ovf %0d done %0d", code, ovf, done));
      check(dut.hold && !dut.acc && !dut.exa && !dut.exb, "PD: hold at once");
      check(dut.out == vcm && dut.y == vcm, $sformatf("PD: OUT %.4f V, Y %.4f V", dut.out, dut.y));
      after_edges(5);
      #400;
      check(dut.out == vcm && dut.y == vcm && !done, "PD: OUT and Y stay at VCM in phi2");
      wake();
      convert(12.0, "after an aborted conversion");
    end

    // PD after DONE clears the result
    pd = 1'b1;
    #1 check(!done && code == 0 && !ovf, "PD after DONE clears the result");

    $display("ctrl_bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #100ms;
    $display("ctrl_bench: time-out");
    $fatal(1, "ctrl_bench: time-out");
  end

endmodule
