`timescale 1ns/1ps

// reads of row 15 at the macro bench's period, TM = 01; each read flips every Q bit
module model_read_tb;
  localparam real PERIOD_NS = 6.0;
  localparam logic [3:0] ROW = 4'd15;

  logic clk = 1'b0;
  logic cen = 1'b1;
  logic wen = 1'b1;
  logic [3:0] address = ROW;
  logic [15:0] data = 16'h0000;
  logic [1:0] tm = 2'b01;
  wire [15:0] q;

  blanktrack dut (.CLK(clk), .CEN(cen), .WEN(wen), .A(address), .D(data), .TM(tm), .Q(q));

  always #(PERIOD_NS / 2) clk = ~clk;

  realtime last_change_ns = 0.0;
  realtime worst_ns = 0.0;
  integer errors = 0;

  always @(q) last_change_ns = $realtime;

  // inputs change at the falling edge, half a period from either rising edge
  task automatic cycle(input logic enable, input logic write, input logic [15:0] word);
    @(negedge clk);
    cen = !enable;
    wen = !write;
    data = word;
    @(posedge clk);
  endtask

  // an idle cycle follows each read, so Q has a whole period to settle
  task automatic read(input logic [15:0] expected, input logic timed);
    realtime edge_ns;
    cycle(1'b1, 1'b0, 16'h0000);
    edge_ns = $realtime;
    cycle(1'b0, 1'b0, 16'h0000);
    if (q !== expected) begin
      errors = errors + 1;
      $display("read of row %0d gave %h, not %h", ROW, q, expected);
    end else if (timed && last_change_ns <= edge_ns) begin
      errors = errors + 1;
      $display("Q did not change on the read of %h", expected);
    end else if (timed && last_change_ns - edge_ns > worst_ns) begin
      worst_ns = last_change_ns - edge_ns;
    end
  endtask

  initial begin
    cycle(1'b1, 1'b1, 16'h0000);
    read(16'h0000, 1'b0);
    cycle(1'b1, 1'b1, 16'hffff);
    read(16'hffff, 1'b1);
    cycle(1'b1, 1'b1, 16'h0000);
    read(16'h0000, 1'b1);
    $display("model_access_ns = %.4f", worst_ns);
    $display("model_read_errors = %0d", errors);
    $finish;
  end
endmodule
