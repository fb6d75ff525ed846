// eras_fa28_1: behavioural model.  Written by eras/views/verilog.py ('eras views'); do not edit.
// specify delays (ns) from lib/eras_tt_1p20V_25C.lib, cell eras_fa28_1: (rise, fall) =
// (cell_rise, cell_fall) at index_1[1] = 0.1 ns input transition, index_2[1] = 0.005 pF load (corner tt_1p20V_25C, table index (1,1)).
// source: liberty=eras_tt_1p20V_25C.lib corner=tt_1p20V_25C index=1,1
`timescale 1ns/1ps
`celldefine
module eras_fa28_1 (
`ifdef USE_POWER_PINS
    inout VDDV,
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    input CI,
    output S,
    output CO
);
  assign S = ((A ^ B) ^ CI);
  assign CO = (((A & B) | (A & CI)) | (B & CI));
  specify
    if ((~B & ~CI)) (A => S) = (0.232065, 0.377309);  // positive_unate
    if ((~B & CI)) (A => S) = (0.489553, 0.394662);  // negative_unate
    if ((B & ~CI)) (A => S) = (0.468724, 0.408564);  // negative_unate
    if ((B & CI)) (A => S) = (0.27664, 0.274005);  // positive_unate
    if ((~A & ~CI)) (B => S) = (0.239366, 0.395872);  // positive_unate
    if ((~A & CI)) (B => S) = (0.485579, 0.38543);  // negative_unate
    if ((A & ~CI)) (B => S) = (0.471383, 0.402689);  // negative_unate
    if ((A & CI)) (B => S) = (0.286158, 0.288212);  // positive_unate
    if ((~A & ~B)) (CI => S) = (0.243295, 0.391755);  // positive_unate
    if ((~A & B)) (CI => S) = (0.460891, 0.382447);  // negative_unate
    if ((A & ~B)) (CI => S) = (0.469743, 0.38822);  // negative_unate
    if ((A & B)) (CI => S) = (0.287367, 0.300779);  // positive_unate
    if ((~B & CI)) (A => CO) = (0.255057, 0.34372);  // positive_unate
    if ((B & ~CI)) (A => CO) = (0.25535, 0.328369);  // positive_unate
    if ((~A & CI)) (B => CO) = (0.254462, 0.339062);  // positive_unate
    if ((A & ~CI)) (B => CO) = (0.250798, 0.332047);  // positive_unate
    if ((~A & B)) (CI => CO) = (0.247754, 0.320213);  // positive_unate
    if ((A & ~B)) (CI => CO) = (0.249007, 0.329357);  // positive_unate
  endspecify
endmodule
`endcelldefine
