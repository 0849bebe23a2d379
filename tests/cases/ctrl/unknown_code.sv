// alr_ctrl stand-in that leaves two code bits unknown

module alr_ctrl (
  input  logic       clk,
  input  logic       pd,
  input  logic       start,
  input  logic       cmp,
  output logic       hold,
  output logic       rst,
  output logic       acc,
  output logic       exa,
  output logic       exb,
  output logic [5:0] code,
  output logic       ovf,
  output logic       done
);

  logic [1:0] low_bits;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      hold <= 1'b1;
      rst  <= 1'b0;
      acc  <= 1'b0;
      exa  <= 1'b0;
      exb  <= 1'b0;
      ovf  <= 1'b0;
      done <= 1'b0;
    end else begin
      hold <= 1'b0;
      rst  <= 1'b1;
      acc  <= start;
      exa  <= cmp;
      exb  <= cmp;
      ovf  <= 1'b0;
      done <= start;
    end
  end

  // Load the low bits without a reset, and never while the test runs
  always_ff @(posedge clk) begin
    if (ovf) low_bits <= {cmp, start};
  end

  assign code = {4'b0101, low_bits};

endmodule
