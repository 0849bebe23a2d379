// three controllers in one d_cosim instance
`timescale 1ns/1ps

// ngspice crashes with two d_cosim instances of Verilator libraries, so a bench that runs
// three converters side by side hosts their three controllers here. They share clk, pd
// and start; each has its own cmp. Bits are listed MSB first in the d_cosim instance.
module alr_ctrl_triple (
  input  wire [5:0]  pins_in,
  output wire [38:0] pins_out
);

  genvar index;
  generate
    for (index = 0; index < 3; index = index + 1) begin : converter
      alr_ctrl controller (
        .clk   (pins_in[5]),
        .pd    (pins_in[4]),
        .start (pins_in[3]),
        .cmp   (pins_in[2 - index]),
        .hold  (pins_out[38 - 13*index]),
        .rst   (pins_out[37 - 13*index]),
        .acc   (pins_out[36 - 13*index]),
        .exa   (pins_out[35 - 13*index]),
        .exb   (pins_out[34 - 13*index]),
        .code  (pins_out[33 - 13*index : 28 - 13*index]),
        .ovf   (pins_out[27 - 13*index]),
        .done  (pins_out[26 - 13*index])
      );
    end
  endgenerate

endmodule
