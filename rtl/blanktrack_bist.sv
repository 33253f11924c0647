`timescale 1ns/1ps

module blanktrack_bist (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [1:0]  TM,
    output logic [15:0] Q,
    input  logic        RST_N,
    input  logic        BIST,
    output logic        DONE,
    output logic        FAIL,
    output logic [7:0]  FAILCOUNT,
    output logic [15:0] FAILBITS,
    output logic [3:0]  FAILA
);

    logic [3:0]  bist_a;
    logic [15:0] bist_d;
    logic        bist_wen, bist_cen;

    march_c sequencer (
        .CLK(CLK),
        .RST_N(RST_N),
        .BIST(BIST),
        .Q(Q),
        .A(bist_a),
        .D(bist_d),
        .WEN(bist_wen),
        .CEN(bist_cen),
        .DONE(DONE),
        .FAIL(FAIL),
        .FAILCOUNT(FAILCOUNT),
        .FAILBITS(FAILBITS),
        .FAILA(FAILA)
    );

    // The sequencer launches on the edge that the macro samples. In the zero-delay simulation 0.1 ns stands
    // for its flip-flops' clock-to-output delay, which the macro's hold needs. Synthesis ignores the delays
    // (read_slang --ignore-timing).
    localparam real LAUNCH_NS = 0.1;

    logic [3:0]  launched_a;
    logic [15:0] launched_d;
    logic        launched_wen, launched_cen;

    assign #(LAUNCH_NS) launched_a = bist_a;
    assign #(LAUNCH_NS) launched_d = bist_d;
    assign #(LAUNCH_NS) launched_wen = bist_wen;
    assign #(LAUNCH_NS) launched_cen = bist_cen;

    // test mode takes the macro's inputs, TM aside
    logic [3:0]  macro_a;
    logic [15:0] macro_d;
    logic        macro_wen, macro_cen;

    assign macro_a = BIST ? launched_a : A;
    assign macro_d = BIST ? launched_d : D;
    assign macro_wen = BIST ? launched_wen : WEN;
    assign macro_cen = BIST ? launched_cen : CEN;

    blanktrack macro (
        .CLK(CLK),
        .CEN(macro_cen),
        .WEN(macro_wen),
        .A(macro_a),
        .D(macro_d),
        .TM(TM),
        .Q(Q)
    );

endmodule
