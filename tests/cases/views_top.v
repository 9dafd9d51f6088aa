// ==============================================================================
// views_top.v    Receiver top level holding one lna_core
// ==============================================================================

module views_top (
    inout VDD,
    inout VSS,
    input PD,
    inout RFIN,
    inout RFOUT
);

    wire ln1, x2, vbg, gate, src, ld, lr;

    lna_core core (
        .VDD   (VDD),
        .VSS   (VSS),
        .PD    (PD),
        .RFIN  (RFIN),
        .RFOUT (RFOUT),
        .LN1   (ln1),
        .X2    (x2),
        .VBG   (vbg),
        .GATE  (gate),
        .SRC   (src),
        .LD    (ld),
        .LR    (lr)
    );

endmodule
