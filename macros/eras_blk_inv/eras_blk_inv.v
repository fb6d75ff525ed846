// eras_blk_inv: structural netlist of its slices.  Written by eras/macro.py ('python -m eras.macro'); do not edit.
`timescale 1ns/1ps
module eras_blk_inv (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input in0,
    input in1,
    output out0,
    output out1
);
  wire mid0;
  wire mid1;
  eras_tap X0_0 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
    .VSS(VSS)
`endif
  );
  eras_inv_1 X0_1 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
    .VSS(VSS),
`endif
    .A(in0),
    .Y(mid0)
  );
  eras_inv_1 X0_2 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
    .VSS(VSS),
`endif
    .A(mid0),
    .Y(out0)
  );
  eras_tap X1_0 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
    .VSS(VSS)
`endif
  );
  eras_inv_1 X1_1 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
    .VSS(VSS),
`endif
    .A(in1),
    .Y(mid1)
  );
  eras_inv_1 X1_2 (
`ifdef USE_POWER_PINS
    .VDD(VDD),
    .VSS(VSS),
`endif
    .A(mid1),
    .Y(out1)
  );
endmodule
