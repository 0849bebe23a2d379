// alr_ctrl stand-in with a decoded rst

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

  logic [1:0] state;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state <= 2'd0;
      hold  <= 1'b1;
      acc   <= 1'b0;
      exa   <= 1'b0;
      exb   <= 1'b0;
    end else begin
      state <= state + {1'b0, start};
      hold  <= 1'b0;
      acc   <= (state == 2'd2);
      exa   <= (state == 2'd3);
      exb   <= cmp;
    end
  end

  // Decode rst from the state, which can glitch from 01 to 10
  assign rst  = (state == 2'd1);
  assign code = '0;
  assign ovf  = 1'b0;
  assign done = 1'b0;

endmodule
