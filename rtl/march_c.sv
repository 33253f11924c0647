module march_c (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BIST,
    input  logic [15:0] Q,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        WEN,
    output logic        CEN,
    output logic        DONE,
    output logic        FAIL,
    output logic [7:0]  FAILCOUNT,
    output logic [15:0] FAILBITS,
    output logic [3:0]  FAILA
);

    // elements: 0 up(w0), 1 up(r0 w1), 2 up(r1 w0), 3 down(r0 w1), 4 down(r1 w0), 5 up(r0)
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic       bist_last;
    logic       running;
    logic [2:0] element;
    logic       step;
    logic [3:0] address;
    logic       last_command;

    logic        check;
    logic        check_last;
    logic [15:0] expected;
    logic [3:0]  check_address;

    logic        mismatch_valid;
    logic        mismatch_last;
    logic [15:0] mismatch;
    logic [3:0]  mismatch_address;

    // position of the command launched at this edge
    logic       start;
    logic [2:0] element_now;
    logic       step_now;
    logic [3:0] address_now;

    assign start = BIST && !bist_last;
    assign element_now = start ? 3'd0 : element;
    assign step_now = start ? 1'b0 : step;
    assign address_now = start ? 4'd0 : address;

    // element table
    function automatic logic descends(input logic [2:0] number);
        return number == 3'd3 || number == 3'd4;
    endfunction

    logic descending, two_steps, read_now, value_now;

    always_comb begin
        descending = descends(element_now);
        two_steps = element_now != 3'd0 && element_now != LAST_ELEMENT;
        read_now = element_now != 3'd0 && !step_now;
        case (element_now)
            3'd1, 3'd3: value_now = step_now;
            3'd2, 3'd4: value_now = !step_now;
            default:    value_now = 1'b0;
        endcase
    end

    logic last_step, last_address, last_now, launching;

    assign last_step = !two_steps || step_now;
    assign last_address = descending ? address_now == 4'd0 : address_now == 4'd15;
    assign last_now = last_step && last_address && element_now == LAST_ELEMENT;
    assign launching = BIST && (start || running);

    // position of the next command
    logic [2:0] element_next;
    logic       step_next;
    logic [3:0] address_next;

    always_comb begin
        element_next = element_now;
        step_next = 1'b0;
        address_next = address_now;
        if (!last_step) begin
            step_next = 1'b1;
        end else if (!last_address) begin
            address_next = descending ? address_now - 4'd1 : address_now + 4'd1;
        end else begin
            element_next = element_now + 3'd1;
            address_next = descends(element_now + 3'd1) ? 4'd15 : 4'd0;
        end
    end

    // sequence and commands
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            bist_last <= 1'b0;
            running <= 1'b0;
            element <= 3'd0;
            step <= 1'b0;
            address <= 4'd0;
            last_command <= 1'b0;
            A <= 4'd0;
            D <= 16'd0;
            WEN <= 1'b1;
            CEN <= 1'b1;
        end else begin
            bist_last <= BIST;
            if (launching) begin
                A <= address_now;
                D <= {16{value_now}};
                WEN <= read_now;
                CEN <= 1'b0;
                last_command <= last_now;
                element <= element_next;
                step <= step_next;
                address <= address_next;
                running <= !last_now;
            end else begin
                CEN <= 1'b1;
                WEN <= 1'b1;
                last_command <= 1'b0;
                running <= 1'b0;
            end
        end
    end

    // A read taken by the macro at one edge is compared at the next, when Q has settled.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            check <= 1'b0;
            check_last <= 1'b0;
            expected <= 16'd0;
            check_address <= 4'd0;
        end else begin
            check <= BIST && !CEN && WEN;
            check_last <= BIST && last_command;
            expected <= D;
            check_address <= A;
        end
    end

    // Q settles late in the cycle after the read, so its compare is registered here and the results take
    // it one edge later.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            mismatch_valid <= 1'b0;
            mismatch_last <= 1'b0;
            mismatch <= 16'd0;
            mismatch_address <= 4'd0;
        end else begin
            mismatch_valid <= BIST && check;
            mismatch_last <= BIST && check_last;
            mismatch <= Q ^ expected;
            mismatch_address <= check_address;
        end
    end

    // results
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            DONE <= 1'b0;
            FAIL <= 1'b0;
            FAILCOUNT <= 8'd0;
            FAILBITS <= 16'd0;
            FAILA <= 4'd0;
        end else if (start) begin
            DONE <= 1'b0;
            FAIL <= 1'b0;
            FAILCOUNT <= 8'd0;
            FAILBITS <= 16'd0;
            FAILA <= 4'd0;
        end else begin
            if (mismatch_valid && mismatch != 16'd0) begin
                FAIL <= 1'b1;
                if (FAILCOUNT != 8'd255)
                    FAILCOUNT <= FAILCOUNT + 8'd1;
                FAILBITS <= FAILBITS | mismatch;
                if (!FAIL)
                    FAILA <= mismatch_address;
            end
            if (mismatch_last)
                DONE <= 1'b1;
        end
    end

endmodule
