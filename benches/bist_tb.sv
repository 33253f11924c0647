`timescale 1ns/1ps

module bist_tb;

    localparam real PERIOD_NS = 6.0;
    localparam int EDGE_LIMIT = 400;

    // one cell fails at most three reads of March C-, those of the value it cannot hold or sense
    localparam int FEW = 3;

    logic        CLK = 0, CEN = 1, WEN = 1, RST_N = 0, BIST = 0;
    logic [3:0]  A = 0;
    logic [15:0] D = 0;
    logic [1:0]  TM = 2'b01;
    wire  [15:0] Q;
    wire         DONE, FAIL;
    wire  [7:0]  FAILCOUNT;
    wire  [15:0] FAILBITS;
    wire  [3:0]  FAILA;

    blanktrack_bist dut (.*);

    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("%s %s: %s", passed ? "pass" : "fail", name, detail);
    endtask

    function automatic string setting_name(input int setting);
        return $sformatf("tm=%0d%0d", setting[1], setting[0]);
    endfunction

    // a period from one falling edge to the next, so that inputs set between calls change mid-cycle
    task automatic clock_cycle;
        #(PERIOD_NS / 2) CLK = 1;
        #(PERIOD_NS / 2) CLK = 0;
    endtask

    // March C- reference
    localparam int UP = 0, DOWN = 1;
    localparam int NONE = -1, W0 = 0, W1 = 1, R0 = 2, R1 = 3;

    int reference_count = 0;
    bit reference_write [0:255];
    bit reference_value [0:255];
    logic [3:0] reference_address [0:255];

    task automatic add_element(input int direction, input int first, input int second);
        for (int step = 0; step < 16; step++) begin
            int address;
            address = direction == UP ? step : 15 - step;
            add_operation(address, first);
            add_operation(address, second);
        end
    endtask

    task automatic add_operation(input int address, input int operation);
        if (operation == NONE)
            return;
        reference_write[reference_count] = operation == W0 || operation == W1;
        reference_value[reference_count] = operation == W1 || operation == R1;
        reference_address[reference_count] = address;
        reference_count++;
    endtask

    initial begin
        add_element(UP, W0, NONE);
        add_element(UP, R0, W1);
        add_element(UP, R1, W0);
        add_element(DOWN, R0, W1);
        add_element(DOWN, R1, W0);
        add_element(UP, R0, NONE);
    end

    // commands that reach the macro during a run
    bit recording = 0;
    int recorded = 0;
    int order_errors = 0;
    int unknown_q = 0;

    always @(posedge CLK) begin
        if (recording && dut.macro_cen === 1'b0) begin
            if (recorded >= reference_count
                || dut.macro_wen !== !reference_write[recorded]
                || dut.macro_a !== reference_address[recorded]
                || reference_write[recorded] && dut.macro_d !== {16{reference_value[recorded]}})
                order_errors++;
            recorded++;
        end
        if (recording && $isunknown(Q))
            unknown_q++;
    end

    // one March C- run at one TM setting
    int result_count [0:3];
    logic [15:0] result_bits [0:3];
    logic [3:0] result_address [0:3];
    logic result_fail [0:3];

    task automatic run_march(input string name, input int setting);
        int edges;
        string label;

        label = {name, " ", setting_name(setting)};
        TM = setting;
        clock_cycle();
        recorded = 0;
        order_errors = 0;
        unknown_q = 0;
        recording = 1;
        BIST = 1;
        edges = 0;
        do begin
            clock_cycle();
            edges++;
        end while (DONE !== 1'b1 && edges < EDGE_LIMIT);
        recording = 0;
        BIST = 0;
        clock_cycle();

        // The first edge sees BIST rise. The last read is compared one edge after the macro takes it, and the
        // results take the registered compare at the next.
        check({label, " DONE"}, edges - 1 == reference_count + 2,
              $sformatf("DONE %0d edges after the start edge, expected %0d", edges - 1, reference_count + 2));
        check({label, " order"}, recorded == reference_count && order_errors == 0,
              $sformatf("%0d macro cycles, %0d out of March C- order, expected %0d and 0", recorded, order_errors,
                        reference_count));
        check({label, " Q known"}, unknown_q == 0, $sformatf("Q unknown at %0d edges, expected 0", unknown_q));
        check({label, " results known"}, ^{DONE, FAIL, FAILCOUNT, FAILBITS, FAILA} !== 1'bx,
              $sformatf("DONE %b FAIL %b FAILCOUNT %0d FAILBITS %h FAILA %0d", DONE, FAIL, FAILCOUNT, FAILBITS, FAILA));

        result_count[setting] = FAILCOUNT;
        result_bits[setting] = FAILBITS;
        result_address[setting] = FAILA;
        result_fail[setting] = FAIL;
    endtask

    task automatic run_settings(input string name);
        for (int setting = 0; setting < 4; setting++)
            run_march(name, setting);
    endtask

    task automatic expect_result(input string name, input int setting, input int count, input logic [15:0] bits,
                                 input logic [3:0] address);
        string label;

        label = {name, " ", setting_name(setting)};
        check({label, " FAIL"}, result_fail[setting] === (count != 0),
              $sformatf("%b, expected %b", result_fail[setting], count != 0));
        check({label, " FAILCOUNT"}, result_count[setting] == count,
              $sformatf("%0d, expected %0d", result_count[setting], count));
        check({label, " FAILBITS"}, result_bits[setting] === bits,
              $sformatf("%h, expected %h", result_bits[setting], bits));
        check({label, " FAILA"}, result_address[setting] === address,
                  $sformatf("%0d, expected %0d", result_address[setting], address));
    endtask

    // diagnosis rule of the datasheet, from the four settings' results
    function automatic string diagnose();
        bit any, every, same_few, prefix, falling;
        int first;

        any = 0;
        every = 1;
        first = -1;
        for (int setting = 0; setting < 4; setting++) begin
            if (result_count[setting] != 0) begin
                any = 1;
                if (first < 0)
                    first = setting;
            end else begin
                every = 0;
            end
        end
        if (!any)
            return "pass";

        same_few = 1;
        for (int setting = 0; setting < 4; setting++)
            if (result_count[setting] != 0)
                same_few &= result_count[setting] <= FEW && $countones(result_bits[setting]) == 1
                            && result_bits[setting] == result_bits[first]
                            && result_address[setting] == result_address[first];

        prefix = result_count[0] != 0 && result_count[3] == 0;
        for (int setting = 1; setting < 4; setting++)
            if (result_count[setting] != 0 && result_count[setting - 1] == 0)
                prefix = 0;

        falling = result_count[3] < result_count[0];
        for (int setting = 1; setting < 4; setting++)
            if (result_count[setting] > result_count[setting - 1])
                falling = 0;

        if (every && same_few && result_count[0] == result_count[1] && result_count[1] == result_count[2]
            && result_count[2] == result_count[3])
            return "bad cell";
        if (prefix && same_few)
            return "weak cell";
        if (result_count[0] > FEW && falling)
            return "timing margin";
        return "unclassified";
    endfunction

    task automatic expect_diagnosis(input string name, input string diagnosis);
        string found;

        found = diagnose();
        check({name, " diagnosis"}, found == diagnosis,
              $sformatf("%s from FAILCOUNT %0d %0d %0d %0d, expected %s", found, result_count[0], result_count[1],
                        result_count[2], result_count[3], diagnosis));
    endtask

    // A cell of strength fraction f fails at a setting where f times the full split lies below its column's
    // offset. between(s) lies midway, on a log scale, between the thresholds of settings s and s + 1, so a
    // cell of that strength fails at TM = 00 up to s and passes above.
    function automatic real threshold(input int column, input int setting);
        return dut.macro.offset_magnitude_mv(column) / (1000.0 * dut.macro.full_split_v(setting));
    endfunction

    function automatic real between(input int column, input int setting);
        return $sqrt(threshold(column, setting) * threshold(column, setting + 1));
    endfunction

    // the reads of the value that a column's offset does not favour
    function automatic int failing_reads(input int column);
        return dut.macro.offset_mv[column] > 0.0 ? 3 : 2;
    endfunction

    // macro through the pins, BIST low
    task automatic pin_cycle(input logic enable_n, input logic write_n, input logic [3:0] address,
                             input logic [15:0] data);
        CEN = enable_n;
        WEN = write_n;
        A = address;
        D = data;
        clock_cycle();
    endtask

    task automatic test_pins;
        real rise_ns, changed_ns, expected_ns, window_ns;
        logic [15:0] held;

        TM = 2'b01;
        pin_cycle(0, 0, 4'd3, 16'h1234);
        pin_cycle(0, 0, 4'd12, 16'hedcb);
        pin_cycle(0, 1, 4'd3, 16'h0000);
        pin_cycle(1, 1, 4'd0, 16'h0000);
        check("pins read", Q === 16'h1234, $sformatf("Q %h, expected 1234", Q));

        // Q moves access after the edge and not before
        CEN = 0;
        WEN = 1;
        A = 4'd12;
        #(PERIOD_NS / 2) CLK = 1;
        rise_ns = $realtime;
        @(Q);
        changed_ns = $realtime;
        expected_ns = dut.macro.clk_wl_ns + dut.macro.wl_se_ns[1] + dut.macro.se_q_ns;
        check("pins access", changed_ns - rise_ns > expected_ns - 0.001 && changed_ns - rise_ns < expected_ns + 0.001,
              $sformatf("Q %h %.3f ns after CLK, expected edcb %.3f ns", Q, changed_ns - rise_ns, expected_ns));
        check("pins access word", Q === 16'hedcb, $sformatf("Q %h, expected edcb", Q));
        #(PERIOD_NS / 2 - (changed_ns - rise_ns)) CLK = 0;

        held = Q;
        pin_cycle(0, 0, 4'd5, 16'h5a5a);
        pin_cycle(1, 1, 4'd5, 16'h0000);
        check("pins Q holds", Q === held, $sformatf("Q %h after a write and an idle cycle, expected %h", Q, held));

        // setup of A violated: A moves half its setup before the edge
        window_ns = dut.macro.setup_a_ns;
        CEN = 0;
        WEN = 1;
        A = 4'd3;
        #(PERIOD_NS / 2 - window_ns / 2) A = 4'd12;
        #(window_ns / 2) CLK = 1;
        #(PERIOD_NS / 2) CLK = 0;
        check("pins A setup", window_ns > 0.0 && $isunknown(Q) && Q === 16'hxxxx,
              $sformatf("Q %h with A %.3f ns before CLK, setup %.3f ns, expected xxxx", Q, window_ns / 2, window_ns));
        pin_cycle(0, 1, 4'd3, 16'h0000);
        pin_cycle(1, 1, 4'd0, 16'h0000);
        check("pins known again", Q === 16'h1234, $sformatf("Q %h, expected 1234", Q));

        // hold of CEN violated: CEN rises half its hold after the edge
        window_ns = dut.macro.hold_cen_ns;
        CEN = 0;
        WEN = 1;
        A = 4'd12;
        #(PERIOD_NS / 2) CLK = 1;
        #(window_ns / 2) CEN = 1;
        #(PERIOD_NS / 2 - window_ns / 2) CLK = 0;
        check("pins CEN hold", window_ns > 0.0 && Q === 16'hxxxx,
              $sformatf("Q %h with CEN %.3f ns after CLK, hold %.3f ns, expected xxxx", Q, window_ns / 2, window_ns));
        pin_cycle(0, 1, 4'd3, 16'h0000);
        pin_cycle(1, 1, 4'd0, 16'h0000);

        // a second cycle half cycle_ns after the first
        window_ns = dut.macro.cycle_ns;
        CEN = 0;
        WEN = 1;
        A = 4'd12;
        #(PERIOD_NS / 2) CLK = 1;
        #(window_ns / 4) CLK = 0;
        #(window_ns / 4) CLK = 1;
        #(PERIOD_NS / 2) CLK = 0;
        check("pins cycle", Q === 16'hxxxx,
              $sformatf("Q %h after edges %.3f ns apart, cycle_ns %.3f, expected xxxx", Q, window_ns / 2, window_ns));
        pin_cycle(0, 1, 4'd3, 16'h0000);
        pin_cycle(1, 1, 4'd0, 16'h0000);
        CEN = 1;
    endtask

    // reset during a run
    task automatic test_reset;
        dut.macro.inject_stuck(4'd5, 9, 1'b1);
        TM = 2'b01;
        BIST = 1;
        for (int edge_index = 0; edge_index < 60; edge_index++)
            clock_cycle();
        check("reset run failing", FAIL === 1'b1 && FAILCOUNT !== 8'd0,
              $sformatf("FAIL %b FAILCOUNT %0d after 60 edges, expected 1 and more than 0", FAIL, FAILCOUNT));
        #(PERIOD_NS / 4) RST_N = 0;
        #(1.0);
        check("reset clears", {DONE, FAIL, FAILCOUNT, FAILBITS, FAILA} === '0,
              $sformatf("DONE %b FAIL %b FAILCOUNT %0d FAILBITS %h FAILA %0d before any edge, expected 0",
                        DONE, FAIL, FAILCOUNT, FAILBITS, FAILA));
        check("reset idles the macro", dut.macro_cen === 1'b1, $sformatf("CEN %b, expected 1", dut.macro_cen));
        clock_cycle();
        BIST = 0;
        clock_cycle();
        RST_N = 1;
        clock_cycle();
        dut.macro.clear_faults();
    endtask

    initial begin
        int column, reads;
        real strength;

        RST_N = 0;
        repeat (2) clock_cycle();
        RST_N = 1;
        clock_cycle();

        test_pins();
        test_reset();

        // the column whose sense amplifier has the largest offset
        column = 0;
        for (int bit_index = 1; bit_index < 16; bit_index++)
            if (dut.macro.offset_magnitude_mv(bit_index) > dut.macro.offset_magnitude_mv(column))
                column = bit_index;
        reads = failing_reads(column);
        $display("note: column %0d, offset %.3f mV, full split %.1f %.1f %.1f %.1f mV", column,
                 dut.macro.offset_mv[column], 1000.0 * dut.macro.full_split_v(0), 1000.0 * dut.macro.full_split_v(1),
                 1000.0 * dut.macro.full_split_v(2), 1000.0 * dut.macro.full_split_v(3));

        // cell 5 of column 9 stuck at 1 fails the three r0 reads
        dut.macro.inject_stuck(4'd5, 9, 1'b1);
        run_settings("stuck at 1");
        for (int setting = 0; setting < 4; setting++)
            expect_result("stuck at 1", setting, 3, 16'h0200, 4'd5);
        expect_diagnosis("stuck at 1", "bad cell");
        dut.macro.clear_faults();

        // cell 10 of column 2 stuck at 0 fails the two r1 reads
        dut.macro.inject_stuck(4'd10, 2, 1'b0);
        run_settings("stuck at 0");
        for (int setting = 0; setting < 4; setting++)
            expect_result("stuck at 0", setting, 2, 16'h0004, 4'd10);
        expect_diagnosis("stuck at 0", "bad cell");
        dut.macro.clear_faults();

        // weak column, weakest at the top: 16 cells fail at TM = 00, 10 at 01, 4 at 10, none at 11
        dut.macro.inject_weak_column(column, between(column, 0));
        for (int address = 6; address < 16; address++) begin
            strength = address >= 12 ? between(column, 2) : between(column, 1);
            dut.macro.inject_weak_cell(address, column, strength / between(column, 0));
        end
        run_settings("weak column");
        expect_result("weak column", 0, 16 * reads, 16'h0001 << column, 4'd0);
        expect_result("weak column", 1, 10 * reads, 16'h0001 << column, 4'd6);
        expect_result("weak column", 2, 4 * reads, 16'h0001 << column, 4'd12);
        expect_result("weak column", 3, 0, 16'h0000, 4'd0);
        expect_diagnosis("weak column", "timing margin");
        dut.macro.clear_faults();

        // weak cell that fails at TM = 00 and 01
        dut.macro.inject_weak_cell(4'd6, column, between(column, 1));
        run_settings("weak cell");
        expect_result("weak cell", 0, reads, 16'h0001 << column, 4'd6);
        expect_result("weak cell", 1, reads, 16'h0001 << column, 4'd6);
        expect_result("weak cell", 2, 0, 16'h0000, 4'd0);
        expect_result("weak cell", 3, 0, 16'h0000, 4'd0);
        expect_diagnosis("weak cell", "weak cell");
        dut.macro.clear_faults();

        // clean, after failing runs, so BIST's clear is tested too
        run_settings("clean");
        for (int setting = 0; setting < 4; setting++)
            expect_result("clean", setting, 0, 16'h0000, 4'd0);
        expect_diagnosis("clean", "pass");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
