// cs_ctrl wrapper for d_cosim

`timescale 1ns / 1ps

// The SPICE instance lists the inputs, then the outputs of both output ports
// in one vector, each port from its most significant bit. Keep the ports as
// nets with descending ranges of 32 bits or fewer, because the Icarus shim
// stalls on variable ports and on wider vectors, and misreads ascending
// ranges.
module cs_ctrl_cosim (
  input  wire [4:0]  controls,
  output wire [28:0] switches,
  output wire [29:0] results
);

  logic       sel_pos, sel_neg, top_rst, top_short, cmp_clk, rail_clk, rail_rst, valid, busy, overrun;
  logic [7:0] trk, grp_off;
  logic [9:0] dacp, dacn, code;
  logic [2:0] slot;

  cs_ctrl core (
    .clk(controls[4]), .rst_n(controls[3]), .sample(controls[2]), .coef(controls[1]),
    .cmp(controls[0]),
    .sel_pos, .sel_neg, .trk, .grp_off, .dacp, .dacn, .top_rst, .top_short,
    .cmp_clk, .rail_clk, .rail_rst, .code, .valid, .busy, .slot, .overrun
  );

  assign switches = {sel_pos, sel_neg, trk, grp_off, dacp, rail_rst};
  assign results  = {dacn, top_rst, top_short, cmp_clk, rail_clk, code, valid, busy, slot, overrun};

endmodule
