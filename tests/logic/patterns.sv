`timescale 1ns / 1fs

`ifndef BAGRBL_CLK_TO_BUSY_NS
`include "bagrbl_params.svh"
`endif

// memory test patterns on the model at the shortest cycle: each edge comes exactly at the
// previous access's DONE, and each read's word is checked on Q just after its access time
module tb_patterns;

  localparam real ReadDone = `BAGRBL_READ_DONE_NS;
  localparam real WriteDone = `BAGRBL_WRITE_DONE_NS;
  localparam real WakeNs = `BAGRBL_WAKE_NS;
  localparam real Setup = 0.2;
  // access at the default trim code, which the patterns use
  localparam real Access = `BAGRBL_CLK_TO_BUSY_NS + `BAGRBL_BUSY_TO_WL_NS + `BAGRBL_WL_TO_TRIP_NS_2
                           + `BAGRBL_TRIP_TO_SE_NS + `BAGRBL_SE_TO_Q_NS;
  localparam real Strobe = 0.1;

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

  real next_edge;
  int errors;
  int reads;
  int total_errors = 0;

  // a read's word is on Q from its access time until the next read's access time, which comes at
  // least one READ_DONE later, so it is checked Strobe after its own access time; the checks wait
  // in a queue, in the order of the reads
  real check_at[$];
  logic [15:0] check_word[$];
  int queued = 0;

  always begin
    wait (queued > 0);
    #(check_at[0] - $realtime);
    reads++;
    if (q !== check_word[0]) begin
      errors++;
      if (errors <= 5) $display("  read %h, expected %h, at %0.3f ns", q, check_word[0], $realtime);
    end
    void'(check_at.pop_front());
    void'(check_word.pop_front());
    queued--;
  end

  real edge_at;

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    #(next_edge - Setup - $realtime);
    we = write;
    a = address;
    d = data;
    #(Setup);
    clk = 1'b1;
    edge_at = $realtime;
    next_edge = edge_at + (write ? WriteDone : ReadDone);
    #((next_edge - edge_at - Setup) / 2.0);
    clk = 1'b0;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    access(1'b1, address, data);
  endtask

  task automatic read_word(input logic [3:0] address, input logic [15:0] expected);
    access(1'b0, address, 16'h0000);
    check_at.push_back(edge_at + Access + Strobe);
    check_word.push_back(expected);
    queued++;
  endtask

  task automatic begin_pattern();
    errors = 0;
    reads = 0;
  endtask

  task automatic end_pattern(input string name);
    #(next_edge - Setup - $realtime);
    wait (queued == 0);
    next_edge = $realtime + 5.0;
    $display("%s errors = %0d (%0d reads)", name, errors, reads);
    total_errors += errors;
  endtask

  logic [15:0] image[16];

  task automatic fill(input logic [15:0] data);
    for (int row = 0; row < 16; row++) begin
      write_word(4'(row), data);
      image[row] = data;
    end
  endtask

  // every bit of every word set alone against its background, all words read after each write
  task automatic walking(input string name, input logic [15:0] background);
    begin_pattern();
    fill(background);
    for (int row = 0; row < 16; row++) begin
      for (int b = 0; b < 16; b++) begin
        image[row] = background ^ (16'd1 << b);
        write_word(4'(row), image[row]);
        for (int other = 0; other < 16; other++) read_word(4'(other), image[other]);
      end
      image[row] = background;
      write_word(4'(row), background);
    end
    end_pattern(name);
  endtask

  // March C-: up or down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); (r0)
  function automatic logic [15:0] background(input int row, input bit checkerboard);
    return checkerboard ? (row % 2 == 0 ? 16'h5555 : 16'haaaa) : 16'h0000;
  endfunction

  task automatic march_c(input string name, input bit checkerboard);
    begin_pattern();
    for (int row = 0; row < 16; row++) write_word(4'(row), background(row, checkerboard));
    for (int row = 0; row < 16; row++) begin
      read_word(4'(row), background(row, checkerboard));
      write_word(4'(row), ~background(row, checkerboard));
    end
    for (int row = 0; row < 16; row++) begin
      read_word(4'(row), ~background(row, checkerboard));
      write_word(4'(row), background(row, checkerboard));
    end
    for (int row = 15; row >= 0; row--) begin
      read_word(4'(row), background(row, checkerboard));
      write_word(4'(row), ~background(row, checkerboard));
    end
    for (int row = 15; row >= 0; row--) begin
      read_word(4'(row), ~background(row, checkerboard));
      write_word(4'(row), background(row, checkerboard));
    end
    for (int row = 0; row < 16; row++) read_word(4'(row), background(row, checkerboard));
    end_pattern(name);
  endtask

  function automatic logic [15:0] scramble(input int row, input int pass);
    return 16'(row * 16'h1357 + pass * 16'h9e3b) ^ 16'hc3a5;
  endfunction

  // each write followed at once by a read of the same word
  task automatic read_after_write_same();
    begin_pattern();
    for (int pass = 0; pass < 2; pass++)
      for (int row = 0; row < 16; row++) begin
        write_word(4'(row), scramble(row, pass));
        read_word(4'(row), scramble(row, pass));
        write_word(4'(row), ~scramble(row, pass));
        read_word(4'(row), ~scramble(row, pass));
      end
    end_pattern("read_after_write_same");
  endtask

  // each write followed at once by a read of the next word, which must still hold its old data
  task automatic read_after_write_next();
    begin_pattern();
    for (int row = 0; row < 16; row++) begin
      image[row] = scramble(row, 0);
      write_word(4'(row), image[row]);
    end
    for (int pass = 1; pass < 3; pass++) begin
      for (int row = 0; row < 16; row++) begin
        image[row] = scramble(row, pass);
        write_word(4'(row), image[row]);
        read_word(4'((row + 1) % 16), image[(row+1)%16]);
      end
      for (int row = 15; row >= 0; row--) begin
        image[row] = ~scramble(row, pass);
        write_word(4'(row), image[row]);
        read_word(4'((row + 15) % 16), image[(row+15)%16]);
      end
    end
    for (int row = 0; row < 16; row++) read_word(4'(row), image[row]);
    end_pattern("read_after_write_next");
  endtask

  initial begin
    #(5.0);
    pd = 1'b0;
    #(WakeNs + 1.0);
    next_edge = $realtime + 1.0;

    walking("walking_one", 16'h0000);
    walking("walking_zero", 16'hffff);
    march_c("march_c_zeros", 1'b0);
    march_c("march_c_checkerboard", 1'b1);
    read_after_write_same();
    read_after_write_next();
    $display("pattern_errors = %0d", total_errors);
    $finish;
  end

endmodule
