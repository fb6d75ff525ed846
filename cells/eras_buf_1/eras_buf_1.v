// eras_buf_1: behavioural model.  Written by eras/views/verilog.py ('eras views'); do not edit.
// specify delays (ns) from lib/eras_tt_1p20V_25C.lib, cell eras_buf_1: (rise, fall) =
// (cell_rise, cell_fall) at index_1[1] = 0.1 ns input transition, index_2[1] = 0.005 pF load (corner tt_1p20V_25C, table index (1,1)).
// source: liberty=eras_tt_1p20V_25C.lib corner=tt_1p20V_25C index=1,1
`timescale 1ns/1ps
`celldefine
module eras_buf_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output X
);
  assign X = A;
  specify
    (A => X) = (0.0999924, 0.103236);  // positive_unate
  endspecify
endmodule
`endcelldefine
