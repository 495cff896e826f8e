`timescale 1ns/10ps

// ctrl with one input and one output vector, as d_cosim passes them
module ctrl_io (
  input  wire [1:0] i,   // clk en
  output wire [1:0] o    // run ready
);

  ctrl dut (.clk(i[1]), .en(i[0]), .run(o[1]), .ready(o[0]));

endmodule
