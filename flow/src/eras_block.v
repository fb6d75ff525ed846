// eras_block: the small form of the ERAS block.  sg13g2_stdcell flops (mapped by synthesis
// from the always block: asynchronous active-low reset -> sg13g2_dfrbp_1) drive the two
// inputs of the hard macro eras_blk_inv and sample its two outputs.
module eras_block (
    input  wire clk,
    input  wire rst_n,
    input  wire d0,
    input  wire d1,
    output wire q0,
    output wire q1
);
  reg  r_in0, r_in1, r_out0, r_out1;
  wire m_out0, m_out1;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r_in0  <= 1'b0;
      r_in1  <= 1'b0;
      r_out0 <= 1'b0;
      r_out1 <= 1'b0;
    end else begin
      r_in0  <= d0;
      r_in1  <= d1;
      r_out0 <= m_out0;
      r_out1 <= m_out1;
    end
  end

  // The hard macro (LEF + GDS + Liberty without functions: a black box to synthesis).
  eras_blk_inv u_macro (
      .in0 (r_in0),
      .in1 (r_in1),
      .out0(m_out0),
      .out1(m_out1)
  );

  assign q0 = r_out0;
  assign q1 = r_out1;
endmodule
