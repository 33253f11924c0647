module bist_fatal_tb;
    initial begin
        $display("checks = 1");
        $display("pass nothing: none");
        $fatal(1, "stopped");
        $display("failures = 0");
    end
endmodule
