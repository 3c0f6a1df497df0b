`timescale 1ns / 1fs

`ifndef BAGRBL_CLK_TO_BUSY_NS
`include "bagrbl_params.svh"
`endif

// one power-up: PD at 1 with every input driven, then the wake and ordinary use, with every
// output and probe sampled after the wake reset
module reset_run #(
    parameter int Variant = 0
) (
    output int unknown_bits
);

  localparam real ReadDone = `BAGRBL_READ_DONE_NS;
  localparam real WriteDone = `BAGRBL_WRITE_DONE_NS;
  localparam real WakeNs = `BAGRBL_WAKE_NS;
  localparam real Release = 60.0;
  localparam real Sample = 0.1;

  logic clk = 1'b0;
  logic [3:0] a = 4'd5;
  logic [15:0] d = 16'h3c3c;
  logic we = 1'b1;
  logic pd = 1'b1;
  logic [1:0] trim = 2'd1;
  logic tm = Variant == 1;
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

  wire [35:0] observed = {q, dut.count, dut.busy, dut.tmode, dut.counter_enable, dut.div_clk};
  logic [35:0] unknown = '0;
  bit sampling = 1'b0;

  always begin
    #(Sample);
    if (sampling)
      for (int bit_index = 0; bit_index < 36; bit_index++)
        if ($isunknown(observed[bit_index])) unknown[bit_index] = 1'b1;
  end

  assign unknown_bits = $countones(unknown);

  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data,
                       input real period);
    we = write;
    a = address;
    d = data;
    #(0.2);
    clk = 1'b1;
    #((period - 0.2) / 2.0);
    clk = 1'b0;
    #((period - 0.2) / 2.0);
  endtask

  // asleep: every input moves, CLK held high across the release in variant 2
  initial begin
    for (int step = 1; step <= 8; step++) begin
      cycle(1'(step), 4'(step * 7 + Variant), 16'(step * 16'h9e37), 7.0);
      trim = 2'(step + Variant);
      if (Variant != 0) tm = ~tm;
    end
    if (Variant == 1) tm = 1'b1;
    if (Variant == 2) begin
      tm = 1'b0;
      clk = 1'b1;
    end
    we = 1'b1;
    a = 4'd0;
    d = 16'h0000;
    #(Release - $realtime);
    pd = 1'b0;
    #(WakeNs);
    sampling = 1'b1;
    #(2.0);
    clk = 1'b0;

    // variant 1 wakes into test mode and counts a window before its first access
    if (Variant == 1) begin
      a = 4'd2;
      repeat (16) cycle(1'b0, 4'd2, 16'h0000, 11.0);
      tm = 1'b0;
      #(2.0);
    end

    for (int row = 0; row < 16; row++) cycle(1'b1, 4'(row), 16'(row * 16'h0f0f), WriteDone + 0.5);
    for (int row = 15; row >= 0; row--) cycle(1'b0, 4'(row), 16'h0000, ReadDone + 0.5);

    // variant 2 pulses TM with CLK idle, then counts
    if (Variant == 2) begin
      tm = 1'b1;
      #(20.0);
      tm = 1'b0;
      #(2.0);
      a = 4'd1;
      tm = 1'b1;
      repeat (12) cycle(1'b0, 4'd1, 16'h0000, 9.0);
      tm = 1'b0;
      #(2.0);
      cycle(1'b0, 4'd7, 16'h0000, ReadDone + 0.5);
    end
    #(5.0);
    sampling = 1'b0;
  end

endmodule

module tb_reset;

  int unknown[3];

  reset_run #(.Variant(0)) inputs_driven (.unknown_bits(unknown[0]));
  reset_run #(.Variant(1)) test_mode_across (.unknown_bits(unknown[1]));
  reset_run #(.Variant(2)) clock_high_across (.unknown_bits(unknown[2]));

  initial begin
    #(2000.0);
    $display("inputs driven: %0d unknown bits", unknown[0]);
    $display("test mode across the release: %0d unknown bits", unknown[1]);
    $display("CLK high across the release: %0d unknown bits", unknown[2]);
    $display("reset_unknowns = %0d", unknown[0] + unknown[1] + unknown[2]);
    $finish;
  end

endmodule
