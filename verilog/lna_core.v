// ==============================================================================
// lna_core.v    Black box of the drawn UWB LNA core
// ==============================================================================
// Pins in the order of spice/lna_core.spice. The core is analog hard IP, so
// the module has no body.

(* blackbox *)
module lna_core (
    inout  VDD,
    inout  VSS,
    input  PD,
    inout  RFIN,
    inout  RFOUT,
    inout  LN1,
    inout  X2,
    inout  VBG,
    inout  GATE,
    inout  SRC,
    inout  LD,
    inout  LR
);
endmodule
