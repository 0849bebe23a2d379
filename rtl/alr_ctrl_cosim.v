// alr_ctrl wrapper for d_cosim
`timescale 1ns/1ps

// Bundle the ports into one vector each way because vlnggen reorders
// scalar ports. In the d_cosim instance the bits are listed MSB first.
module alr_ctrl_cosim (
  input  wire [3:0]  pins_in,
  output wire [12:0] pins_out
);

  alr_ctrl controller (
    .clk   (pins_in[3]),
    .pd    (pins_in[2]),
    .start (pins_in[1]),
    .cmp   (pins_in[0]),
    .hold  (pins_out[12]),
    .rst   (pins_out[11]),
    .acc   (pins_out[10]),
    .exa   (pins_out[9]),
    .exb   (pins_out[8]),
    .code  (pins_out[7:2]),
    .ovf   (pins_out[1]),
    .done  (pins_out[0])
  );

endmodule
