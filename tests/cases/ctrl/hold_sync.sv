// alr_ctrl stand-in with hold set only on a clock edge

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

  always_ff @(posedge clk) begin
    hold <= pd;
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      rst <= 1'b0;
      acc <= 1'b0;
      exa <= 1'b0;
      exb <= 1'b0;
    end else begin
      rst <= start;
      acc <= ~start;
      exa <= cmp;
      exb <= cmp & start;
    end
  end

  assign code = '0;
  assign ovf  = 1'b0;
  assign done = 1'b0;

endmodule
