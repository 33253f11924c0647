`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 6.0;

    logic        CLK = 0, CEN = 1, WEN = 1, RST_N = 1, BIST = 0;
    logic [3:0]  A = 0;
    logic [15:0] D = 0;
    logic [1:0]  TM = 2'b01;
    wire  [15:0] Q;
    wire         DONE, FAIL;
    wire  [7:0]  FAILCOUNT;
    wire  [15:0] FAILBITS;
    wire  [3:0]  FAILA;

    blanktrack_bist dut (.*);

    // every output bit that was unknown at any look
    logic [45:0] unknown = '0;

    function automatic logic [45:0] unknown_bits();
        logic [45:0] outputs;

        outputs = {Q, DONE, FAIL, FAILCOUNT, FAILBITS, FAILA};
        for (int i = 0; i < 46; i++)
            unknown_bits[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    endfunction

    task automatic look(input string moment);
        logic [45:0] found;

        found = unknown_bits();
        unknown |= found;
        $display("look %s: Q %b DONE %b FAIL %b FAILCOUNT %b FAILBITS %b FAILA %b, %0d unknown", moment, Q, DONE, FAIL,
                 FAILCOUNT, FAILBITS, FAILA, $countones(found));
    endtask

    task automatic clock_cycle;
        #(PERIOD_NS / 2) CLK = 1;
        #(PERIOD_NS / 2) CLK = 0;
    endtask

    // The sequencer's registers start unknown, as after power-up. The reset must clear them without a clock.
    initial begin
        #1 RST_N = 0;
        #1 look("during reset, before any clock edge");
        repeat (3) clock_cycle();
        look("during reset, after three edges");
        RST_N = 1;
        clock_cycle();
        look("one edge after reset");
        repeat (3) clock_cycle();
        look("four edges after reset");
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
