`timescale 1ns/1ps

module blanktrack (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [1:0]  TM,
    output logic [15:0] Q
);

    real clk_wl_ns, se_q_ns, cell_ua, bitline_ff, offset_sigma_mv, cycle_ns;
    real wl_se_ns [0:3];
    real setup_a_ns, hold_a_ns, setup_d_ns, hold_d_ns, setup_wen_ns, hold_wen_ns;
    real setup_cen_ns, hold_cen_ns, setup_tm_ns, hold_tm_ns;

    localparam int OFFSET_SEED = 1;

    logic [15:0] memory [0:15];
    real offset_mv [0:15];
    real column_fraction [0:15];
    real cell_fraction [0:15][0:15];
    logic stuck [0:15][0:15];
    logic stuck_value [0:15][0:15];

    real last_split_v;
    real last_access_ns;

    // parameter file
    string parameter_path;
    string parameter_names [0:63];
    real parameter_values [0:63];
    bit parameter_used [0:63];
    int parameter_count;

    task automatic read_parameters;
        string line, name, rest;
        real value;
        int file, fields, cut, number;

        if (!$value$plusargs("blanktrack_params=%s", parameter_path))
            $fatal(1, "blanktrack: +blanktrack_params=PATH is required");
        file = $fopen(parameter_path, "r");
        if (file == 0)
            $fatal(1, "blanktrack: cannot open %s", parameter_path);

        parameter_count = 0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            cut = line.len();
            for (int i = line.len() - 1; i >= 0; i--)
                if (line[i] == "#" || line[i] == "\n" || line[i] == "\r")
                    cut = i;
            line = line.substr(0, cut - 1);

            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "blanktrack: %s line %0d is not \"name value\": %s", parameter_path, number, line);
            for (int i = 0; i < parameter_count; i++)
                if (parameter_names[i] == name)
                    $fatal(1, "blanktrack: %s line %0d repeats %s", parameter_path, number, name);
            if (parameter_count == 64)
                $fatal(1, "blanktrack: %s holds too many lines", parameter_path);
            parameter_names[parameter_count] = name;
            parameter_values[parameter_count] = value;
            parameter_used[parameter_count] = 0;
            parameter_count++;
        end
        $fclose(file);
    endtask

    function automatic real take(input string name);
        for (int i = 0; i < parameter_count; i++)
            if (parameter_names[i] == name) begin
                parameter_used[i] = 1;
                return parameter_values[i];
            end
        $fatal(1, "blanktrack: %s has no %s", parameter_path, name);
        return 0.0;
    endfunction

    initial begin
        int seed;

        read_parameters();
        clk_wl_ns = take("clk_wl_ns");
        wl_se_ns[0] = take("wl_se_tm0_ns");
        wl_se_ns[1] = take("wl_se_tm1_ns");
        wl_se_ns[2] = take("wl_se_tm2_ns");
        wl_se_ns[3] = take("wl_se_tm3_ns");
        se_q_ns = take("se_q_ns");
        cell_ua = take("cell_ua");
        bitline_ff = take("bitline_ff");
        offset_sigma_mv = take("offset_sigma_mv");
        cycle_ns = take("cycle_ns");
        setup_a_ns = take("setup_a_ns");
        hold_a_ns = take("hold_a_ns");
        setup_d_ns = take("setup_d_ns");
        hold_d_ns = take("hold_d_ns");
        setup_wen_ns = take("setup_wen_ns");
        hold_wen_ns = take("hold_wen_ns");
        setup_cen_ns = take("setup_cen_ns");
        hold_cen_ns = take("hold_cen_ns");
        setup_tm_ns = take("setup_tm_ns");
        hold_tm_ns = take("hold_tm_ns");
        for (int i = 0; i < parameter_count; i++)
            if (!parameter_used[i])
                $fatal(1, "blanktrack: %s names %s, which the model does not know", parameter_path,
                       parameter_names[i]);
        if (cell_ua <= 0.0 || bitline_ff <= 0.0 || offset_sigma_mv < 0.0 || cycle_ns <= 0.0)
            $fatal(1, "blanktrack: %s: cell_ua, bitline_ff and cycle_ns must be positive, offset_sigma_mv not negative",
                   parameter_path);

        // offsets in microvolts, since $dist_normal draws integers
        seed = OFFSET_SEED;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            offset_mv[bit_index] = $dist_normal(seed, 0, $rtoi(offset_sigma_mv * 1000.0 + 0.5)) / 1000.0;

        clear_faults();
    end

    // fault injection
    task automatic clear_faults;
        for (int address = 0; address < 16; address++)
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                cell_fraction[address][bit_index] = 1.0;
                stuck[address][bit_index] = 0;
                stuck_value[address][bit_index] = 0;
            end
        for (int bit_index = 0; bit_index < 16; bit_index++)
            column_fraction[bit_index] = 1.0;
    endtask

    task automatic inject_stuck(input logic [3:0] address, input integer bit_index, input logic value);
        stuck[address][bit_index] = 1;
        stuck_value[address][bit_index] = value;
    endtask

    task automatic inject_weak_cell(input logic [3:0] address, input integer bit_index, input real fraction);
        cell_fraction[address][bit_index] = fraction;
    endtask

    task automatic inject_weak_column(input integer bit_index, input real fraction);
        column_fraction[bit_index] = fraction;
    endtask

    // access and split
    function automatic real access_ns(input logic [1:0] setting);
        return clk_wl_ns + wl_se_ns[setting] + se_q_ns;
    endfunction

    function automatic real full_split_v(input logic [1:0] setting);
        return cell_ua * wl_se_ns[setting] / bitline_ff;
    endfunction

    function automatic real split_v(input logic [1:0] setting, input logic [3:0] address, input integer bit_index);
        return full_split_v(setting) * column_fraction[bit_index] * cell_fraction[address][bit_index];
    endfunction

    function automatic real offset_magnitude_mv(input integer bit_index);
        return offset_mv[bit_index] < 0.0 ? -offset_mv[bit_index] : offset_mv[bit_index];
    endfunction

    // Below its offset a sense amplifier falls to the side that the offset favours, so only a read of the
    // other value is wrong. A positive offset favours 1.
    function automatic logic sensed_bit(input logic [1:0] setting, input logic [3:0] address, input integer bit_index);
        if (stuck[address][bit_index])
            return stuck_value[address][bit_index];
        if (split_v(setting, address, bit_index) * 1000.0 < offset_magnitude_mv(bit_index))
            return offset_mv[bit_index] > 0.0;
        return memory[address][bit_index];
    endfunction

    // input timing
    real last_edge_ns = -1.0e9;
    real last_start_ns = -1.0e9;
    real a_changed_ns = -1.0e9, d_changed_ns = -1.0e9, wen_changed_ns = -1.0e9;
    real cen_changed_ns = -1.0e9, tm_changed_ns = -1.0e9;
    logic cycle_enabled = 0, cycle_write = 0, cycle_may_write = 0;
    logic [3:0] cycle_address;
    bit cycle_spoiled = 0;
    int read_number = 0;

    function automatic bit too_close(input real changed_ns, input real window_ns);
        return $realtime - changed_ns < window_ns;
    endfunction

    // A late input leaves Q unknown and cancels a read in flight. A write that may have happened leaves its
    // word unknown, or every word where the address was late.
    task automatic spoil(input bit address_late, input string reason);
        cycle_spoiled = 1;
        read_number++;
        Q = 'x;
        if (cycle_may_write) begin
            if (address_late || $isunknown(cycle_address))
                for (int address = 0; address < 16; address++)
                    memory[address] = 'x;
            else
                memory[cycle_address] = 'x;
        end
        $display("blanktrack: %t %s, Q unknown for this cycle", $realtime, reason);
    endtask

    always @(A) begin
        a_changed_ns = $realtime;
        if (cycle_enabled !== 0 && too_close(last_edge_ns, hold_a_ns))
            spoil(1, "A hold violated");
    end

    always @(D) begin
        d_changed_ns = $realtime;
        if (cycle_may_write && too_close(last_edge_ns, hold_d_ns))
            spoil(0, "D hold violated");
    end

    always @(WEN) begin
        wen_changed_ns = $realtime;
        if (cycle_enabled !== 0 && too_close(last_edge_ns, hold_wen_ns)) begin
            cycle_may_write = 1;
            spoil(0, "WEN hold violated");
        end
    end

    always @(CEN) begin
        cen_changed_ns = $realtime;
        if (too_close(last_edge_ns, hold_cen_ns)) begin
            cycle_may_write = WEN !== 1;
            spoil(0, "CEN hold violated");
        end
    end

    always @(TM) begin
        tm_changed_ns = $realtime;
        if (cycle_enabled !== 0 && cycle_write !== 1 && too_close(last_edge_ns, hold_tm_ns))
            spoil(0, "TM hold violated");
    end

    // cycle
    task automatic deliver(input logic [15:0] word, input int number, input real delay_ns);
        #(delay_ns);
        if (number == read_number)
            Q = word;
    endtask

    always @(posedge CLK) begin : cycle
        logic [15:0] word;
        bit cen_late;

        cen_late = too_close(cen_changed_ns, setup_cen_ns);
        cycle_spoiled = 0;
        cycle_enabled = cen_late ? 1'bx : !CEN;
        cycle_write = cycle_enabled && !WEN;
        cycle_may_write = cycle_enabled !== 0 && WEN !== 1;
        cycle_address = A;
        last_edge_ns = $realtime;

        if (cycle_enabled === 1'bx)
            spoil(0, "CEN setup violated or CEN unknown");
        else if (cycle_enabled) begin
            if (too_close(last_start_ns, cycle_ns))
                spoil(1, "clock edge sooner than cycle_ns after the last cycle");
            else if (too_close(a_changed_ns, setup_a_ns) || $isunknown(A))
                spoil(1, "A setup violated or A unknown");
            else if (too_close(wen_changed_ns, setup_wen_ns) || $isunknown(WEN)) begin
                cycle_may_write = 1;
                spoil(0, "WEN setup violated or WEN unknown");
            end
            else if (cycle_write && too_close(d_changed_ns, setup_d_ns))
                spoil(0, "D setup violated");
            else if (!cycle_write && (too_close(tm_changed_ns, setup_tm_ns) || $isunknown(TM)))
                spoil(0, "TM setup violated or TM unknown");
            last_start_ns = $realtime;
        end

        if (!cycle_spoiled && cycle_write === 1)
            memory[A] = D;

        if (!cycle_spoiled && cycle_enabled === 1 && cycle_write === 0) begin
            last_split_v = full_split_v(TM);
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                word[bit_index] = sensed_bit(TM, A, bit_index);
                if (split_v(TM, A, bit_index) < last_split_v)
                    last_split_v = split_v(TM, A, bit_index);
            end
            last_access_ns = access_ns(TM);
            read_number++;
            fork
                deliver(word, read_number, last_access_ns);
            join_none
        end
    end

    // The output latch powers up in either state. The model starts it at 0, so that Q is known before the
    // first read, as on silicon, where its level is merely unpredictable.
    initial Q = '0;

endmodule
