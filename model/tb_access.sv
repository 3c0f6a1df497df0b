`timescale 1ns / 1fs

`ifndef BAGRBL_CLK_TO_BUSY_NS
`include "bagrbl_params.svh"
`endif

`ifndef BAGRBL_TRIM_CODE
`define BAGRBL_TRIM_CODE 2
`endif

// read access of the model: CLK edge to the last Q bit changing, over reads that toggle every bit
module tb_access;

  localparam real ReadDone = `BAGRBL_READ_DONE_NS;
  localparam real WriteDone = `BAGRBL_WRITE_DONE_NS;
  localparam real WakeNs = `BAGRBL_WAKE_NS;
  localparam real Setup = 0.2;

  logic clk = 1'b0;
  logic [3:0] a = '0;
  logic [15:0] d = '0;
  logic we = 1'b0;
  logic pd = 1'b1;
  logic [1:0] trim = 2'd2;
  logic tm = 1'b0;
  wire [15:0] q;

  bagrbl_model dut (
      .CLK(clk),
      .A(a),
      .D(d),
      .WE(we),
      .PD(pd),
      .TRIM(trim),
      .TM(tm),
      .Q(q)
  );

  // time of each Q bit's last change
  real changed_at[16];
  logic [15:0] q_before = '0;

  always @(q) begin
    for (int b = 0; b < 16; b++) if (q[b] !== q_before[b]) changed_at[b] = $realtime;
    q_before = q;
  end

  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data,
                       input real period);
    we = write;
    a = address;
    d = data;
    #(Setup);
    clk = 1'b1;
    #((period - Setup) / 2.0);
    clk = 1'b0;
    #((period - Setup) / 2.0);
  endtask

  // a read whose word differs from Q in every bit; no event, no figure
  task automatic timed_read(input logic [3:0] address, input logic [15:0] expected, input real period,
                            inout real worst);
    real edge_at, last;
    if ((q ^ expected) !== 16'hffff) $fatal(1, "read of %h does not toggle every bit of Q %h", expected, q);
    for (int b = 0; b < 16; b++) changed_at[b] = -1.0;
    edge_at = $realtime + Setup;
    cycle(1'b0, address, 16'h0000, period);
    last = edge_at;
    for (int b = 0; b < 16; b++) begin
      if (changed_at[b] <= edge_at) $fatal(1, "Q%0d did not switch after the read at %0.3f ns", b, edge_at);
      if (changed_at[b] > last) last = changed_at[b];
    end
    if (q !== expected) $fatal(1, "read %h, expected %h", q, expected);
    if (last - edge_at > worst) worst = last - edge_at;
  endtask

  initial begin
    int code;
    real period, worst;

    if (!$value$plusargs("code=%d", code)) code = `BAGRBL_TRIM_CODE;
    if (code < 0 || code > 3) $fatal(1, "trim code %0d is not 0 to 3", code);
    trim = 2'(code);
    period = ReadDone > WriteDone ? ReadDone : WriteDone;
    period = period + 10.0;

    #(5.0);
    pd = 1'b0;
    #(WakeNs + 1.0);

    cycle(1'b1, 4'd6, 16'h5555, period);
    cycle(1'b1, 4'd9, 16'haaaa, period);
    cycle(1'b0, 4'd6, 16'h0000, period);
    if (q !== 16'h5555) $fatal(1, "read %h, expected 5555", q);

    worst = -1.0;
    timed_read(4'd9, 16'haaaa, period, worst);
    timed_read(4'd6, 16'h5555, period, worst);
    $display("code = %0d", code);
    $display("access_ns = %0.6f", worst);
    $finish;
  end

endmodule
