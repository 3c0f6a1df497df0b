`timescale 1ns / 1fs

`ifndef BAGRBL_CLK_TO_BUSY_NS
`include "bagrbl_params.svh"
`endif

module tb_logic;

  localparam real ReadDone = `BAGRBL_READ_DONE_NS;
  localparam real WriteDone = `BAGRBL_WRITE_DONE_NS;
  localparam real SleepNs = `BAGRBL_SLEEP_NS;
  localparam real WakeNs = `BAGRBL_WAKE_NS;
  localparam real LoopStart = `BAGRBL_LOOP_START_NS;
  localparam real Setup = 0.2;
  localparam real Tolerance = 1e-3;

  // an unknown code reads at the slowest code's time
  function automatic real access_ns(input logic [1:0] code);
    real trip;
    case (code)
      2'd0: trip = `BAGRBL_WL_TO_TRIP_NS_0;
      2'd1: trip = `BAGRBL_WL_TO_TRIP_NS_1;
      2'd2: trip = `BAGRBL_WL_TO_TRIP_NS_2;
      2'd3: trip = `BAGRBL_WL_TO_TRIP_NS_3;
      default: begin
        trip = `BAGRBL_WL_TO_TRIP_NS_0;
        if (`BAGRBL_WL_TO_TRIP_NS_1 > trip) trip = `BAGRBL_WL_TO_TRIP_NS_1;
        if (`BAGRBL_WL_TO_TRIP_NS_2 > trip) trip = `BAGRBL_WL_TO_TRIP_NS_2;
        if (`BAGRBL_WL_TO_TRIP_NS_3 > trip) trip = `BAGRBL_WL_TO_TRIP_NS_3;
      end
    endcase
    return `BAGRBL_CLK_TO_BUSY_NS + `BAGRBL_BUSY_TO_WL_NS + trip + `BAGRBL_TRIP_TO_SE_NS
           + `BAGRBL_SE_TO_Q_NS;
  endfunction

  function automatic real loop_ns(input logic [1:0] code);
    case (code)
      2'd0: return `BAGRBL_LOOP_PERIOD_NS_0;
      2'd1: return `BAGRBL_LOOP_PERIOD_NS_1;
      2'd2: return `BAGRBL_LOOP_PERIOD_NS_2;
      default: return `BAGRBL_LOOP_PERIOD_NS_3;
    endcase
  endfunction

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

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // scoreboard: outside test mode Q must equal expect_q 2 ps after either moves
  logic [15:0] expect_q = '0;
  bit scoreboard = 1'b0;

  always begin
    @(q or expect_q or scoreboard);
    #(0.002);
    if (scoreboard) check(q === expect_q, $sformatf("Q %h, expected %h", q, expect_q));
  end

  logic [15:0] reference[16];

  function automatic bit may_select(input logic [3:0] address, input int row);
    for (int b = 0; b < 4; b++)
      if (!$isunknown(address[b]) && address[b] != row[b]) return 1'b0;
    return 1'b1;
  endfunction

  // one clock cycle: inputs, then the rising edge after Setup, CLK high for half the rest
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

  task automatic write_word(input logic [3:0] address, input logic [15:0] data,
                            input real period = WriteDone + 0.5);
    for (int row = 0; row < 16; row++)
      if (may_select(address, row)) reference[row] = $isunknown(address) ? 16'hxxxx : data;
    cycle(1'b1, address, data, period);
  endtask

  task automatic read_word(input logic [3:0] address, input real period = ReadDone + 0.5);
    expect_q <= #(Setup + access_ns(trim)) $isunknown({address, trim}) ? 16'hxxxx : reference[address];
    cycle(1'b0, address, 16'h5a5a, period);
  endtask

  // an edge that the model must ignore
  task automatic ignored_edge(input logic write, input logic [3:0] address, input logic [15:0] data,
                              input real period);
    cycle(write, address, data, period);
  endtask

  // test-mode windows

  real clk_rises[$];
  real div_rises[$];
  logic [15:0] count_at[$];
  bit recording = 1'b0;
  real first_count;

  // count_at holds Q at each CLK fall, indexed as the rises
  always @(posedge clk) if (recording) clk_rises.push_back($realtime);
  always @(negedge clk) if (recording) count_at.push_back(q);
  always @(posedge dut.div_clk) if (recording) div_rises.push_back($realtime);
  always @(q) if (recording && first_count < 0.0 && q !== 16'h0000) first_count = $realtime;

  // The window opens on the third CLK edge after test-mode entry (two-register arming), or two
  // CLK edges after the divided clock's first edge has come back if that is later, and closes
  // 2**window CLK edges after it opens. The divided domain starts counting on its second edge
  // after the window opens and shows the first count on its third.
  task automatic count_window(input int window, input logic [1:0] code, input real ratio);
    real divided, period, t_open, t_close, settle_at;
    int edges, open_index, close_index, j0, ix, expected, counted, held;
    logic [15:0] final_count;
    bit ambiguous;
    string name;

    name = $sformatf("window %0d, code %0d, CLK %0.2f divided periods", window, code, ratio);
    divided = 4.0 * loop_ns(code);
    period = ratio * divided;
    edges = 3 + ((2 ** window + 1) > $rtoi((LoopStart + 6.0 * divided) / period) + 4
                 ? 2 ** window + 1 : $rtoi((LoopStart + 6.0 * divided) / period) + 4)
            + $rtoi(14.0 * divided / period) + 6;

    scoreboard = 1'b0;
    trim = code;
    a = 4'(window);
    we = 1'b0;
    #(1.0);
    clk_rises.delete();
    div_rises.delete();
    count_at.delete();
    first_count = -1.0;
    recording = 1'b1;
    tm = 1'b1;
    #(0.01);
    check(q === 16'h0000, {name, ": count not clear at entry"});

    #(0.37 * period);
    repeat (edges) begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
    recording = 1'b0;
    final_count = q;

    ix = 0;
    while (ix < clk_rises.size() && (div_rises.size() == 0 || clk_rises[ix] <= div_rises[0])) ix++;
    open_index = ix + 2 > 2 ? ix + 2 : 2;
    if (open_index >= clk_rises.size()) begin
      check(1'b0, {name, ": run too short for the window to open"});
      return;
    end
    t_open = clk_rises[open_index];
    j0 = 0;
    while (j0 < div_rises.size() && div_rises[j0] <= t_open) j0++;
    if (j0 + 2 >= div_rises.size()) begin
      check(1'b0, {name, ": run too short for the divided domain"});
      return;
    end
    close_index = open_index + 2 ** window;
    if (close_index >= clk_rises.size()) begin
      check(1'b0, {name, ": run too short for the window"});
      return;
    end
    t_close = clk_rises[close_index];

    counted = 0;
    foreach (div_rises[i]) if (div_rises[i] > t_open && div_rises[i] < t_close) counted++;
    expected = counted > 65535 ? 65535 : counted;
    $display("%s: count %0d, %0d divided edges in the window", name, final_count, expected);
    check(!$isunknown(final_count)
          && (int'(final_count) - expected <= 1 && expected - int'(final_count) <= 1),
          $sformatf("%s: count %0d, %0d divided edges in the window", name, final_count, expected));
    if (expected == 65535)
      check(final_count === 16'hffff, $sformatf("%s: count %0d, not saturated", name, final_count));

    ambiguous = 1'b0;
    foreach (div_rises[i]) if (div_rises[i] > t_open - Tolerance && div_rises[i] < t_open + Tolerance) ambiguous = 1'b1;
    if (!ambiguous)
      check(first_count > div_rises[j0+2] - Tolerance && first_count < div_rises[j0+2] + Tolerance,
            $sformatf("%s: first count at %0.3f ns, expected on the divided edge at %0.3f ns",
                      name, first_count, div_rises[j0+2]));

    // count held once the window has closed and the carries have settled
    settle_at = t_close + 8.0 * divided;
    held = 0;
    foreach (clk_rises[k])
      if (clk_rises[k] > settle_at) begin
        held++;
        check(count_at[k] === final_count,
              $sformatf("%s: count moved to %0d after the window", name, count_at[k]));
      end
    check(held >= 3, {name, ": too few samples after the window"});
  endtask

  task automatic leave_test_mode();
    tm = 1'b0;
    expect_q = '0;
    #(0.01);
    scoreboard = 1'b1;
    #(1.0);
  endtask

  initial begin
    #(5000000.0);
    $fatal(1, "tb_logic: time-out");
  end

  real loop_check_at;
  logic [1:0] codes[4] = '{2'd0, 2'd3, 2'd1, 2'd2};

  initial begin
    // power-up asleep
    #(1.0);
    check(q === 16'h0000, "Q not 0 asleep at power-up");
    repeat (3) cycle(1'b1, 4'd1, 16'hffff, 5.0);
    #(10.0);

    pd = 1'b0;
    expect_q = '0;
    scoreboard = 1'b1;
    #(WakeNs + 1.0);

    // reads and writes
    for (int row = 0; row < 16; row++) write_word(4'(row), 16'(row * 16'h1111) ^ 16'ha5c3);
    write_word(4'd3, 16'h1234);
    write_word(4'd12, 16'hbeef);
    write_word(4'd0, 16'hffff);
    write_word(4'd15, 16'h0000);
    trim = 2'd2;
    read_word(4'd3);
    write_word(4'd4, 16'h4444);
    trim = 2'd0;
    read_word(4'd12);
    trim = 2'd3;
    read_word(4'd0);
    trim = 2'd1;
    read_word(4'd15);
    trim = 2'd2;
    read_word(4'd4);

    // edges while busy are ignored; the edge at DONE is taken
    read_word(4'd3, ReadDone / 2.0);
    ignored_edge(1'b1, 4'd5, 16'hdead, ReadDone / 2.0);
    read_word(4'd5);
    write_word(4'd6, 16'h6c6c, WriteDone / 2.0);
    ignored_edge(1'b0, 4'd7, 16'h0000, WriteDone / 2.0);
    read_word(4'd6, ReadDone);
    read_word(4'd7);

    // unknown inputs
    read_word(4'b1x00);
    read_word(4'd3);
    write_word(4'd9, 16'h12x4);
    read_word(4'd9);
    write_word(4'd9, 16'h9999);
    read_word(4'd9);
    reference[10] = 16'hxxxx;
    expect_q <= #(Setup + access_ns(trim)) 16'hxxxx;
    cycle(1'bx, 4'd10, 16'haaaa, WriteDone + 0.5);
    read_word(4'd10);
    write_word(4'd10, 16'h0a0a);
    write_word(4'b00x1, 16'h1313);
    read_word(4'd1);
    read_word(4'd3);
    read_word(4'd2);
    write_word(4'd1, 16'h0101);
    write_word(4'd3, 16'h0303);
    trim = 2'bx1;
    read_word(4'd1);
    trim = 2'd2;
    read_word(4'd3);

    // power-down with a write in flight: the write completes, then Q goes to 0
    we = 1'b1;
    a = 4'd2;
    d = 16'h5aa5;
    reference[2] = 16'h5aa5;
    #(Setup);
    clk = 1'b1;
    expect_q <= #(WriteDone + SleepNs) 16'h0000;
    #(0.5);
    pd = 1'b1;
    #(0.5);
    clk = 1'b0;
    #(WriteDone + SleepNs + 2.0);
    check(q === 16'h0000, "Q not 0 asleep");

    // asleep: CLK, TM and TRIM are ignored
    repeat (4) cycle(1'b1, 4'd2, 16'hffff, 4.0);
    tm = 1'b1;
    #(3.0);
    tm = 1'b0;
    trim = 2'd0;
    #(3.0);
    trim = 2'd2;

    // wake with CLK held high: no access starts until a fresh edge
    clk = 1'b1;
    #(2.0);
    pd = 1'b0;
    #(WakeNs + 3.0);
    check(dut.busy === 1'b0, "access started by CLK held high across the wake");
    clk = 1'b0;
    #(1.0);
    read_word(4'd2);
    read_word(4'd12);

    // an edge during the wake reset is ignored
    pd = 1'b1;
    expect_q <= #(SleepNs) 16'h0000;
    #(SleepNs + 2.0);
    pd = 1'b0;
    #(WakeNs / 2.0 - Setup);
    ignored_edge(1'b1, 4'd2, 16'h0f0f, 1.0);
    #(WakeNs / 2.0 + 1.0);
    read_word(4'd2);

    // the first edge may come exactly at the end of the wake reset
    pd = 1'b1;
    expect_q <= #(SleepNs) 16'h0000;
    #(SleepNs + 2.0);
    pd = 1'b0;
    #(WakeNs - Setup);
    read_word(4'd12);

    // the loop starts LOOP_START after entry and follows the trim code
    scoreboard = 1'b0;
    trim = 2'd0;
    tm = 1'b1;
    loop_check_at = $realtime;
    @(posedge dut.loop);
    check($realtime - loop_check_at > LoopStart - Tolerance && $realtime - loop_check_at < LoopStart + Tolerance,
          $sformatf("loop started %0.3f ns after entry", $realtime - loop_check_at));
    foreach (codes[i]) begin
      trim = codes[i];
      repeat (2) @(posedge dut.div_clk);
      loop_check_at = $realtime;
      @(posedge dut.div_clk);
      check($realtime - loop_check_at > 4.0 * loop_ns(codes[i]) - Tolerance
            && $realtime - loop_check_at < 4.0 * loop_ns(codes[i]) + Tolerance,
            $sformatf("divided period %0.3f ns at code %0d", $realtime - loop_check_at, codes[i]));
    end
    leave_test_mode();

    // test mode: windows at several codes and tester clocks
    count_window(0, 2'd2, 3.1);
    leave_test_mode();
    write_word(4'd8, 16'h8181);
    read_word(4'd8);
    count_window(1, 2'd0, 2.7);
    leave_test_mode();
    count_window(2, 2'd3, 4.3);
    leave_test_mode();
    count_window(3, 2'd1, 0.37);
    leave_test_mode();
    count_window(5, 2'd2, 1.13);
    leave_test_mode();
    count_window(8, 2'd0, 1.3);
    leave_test_mode();
    count_window(10, 2'd3, 0.83);
    leave_test_mode();
    count_window(12, 2'd1, 2.3);
    leave_test_mode();
    read_word(4'd8);

    // saturation: a long window on the fastest loop
    count_window(15, 2'd0, 2.3);
    leave_test_mode();
    write_word(4'd11, 16'hb00b);
    read_word(4'd11);
    read_word(4'd2);

    // power-down from test mode
    trim = 2'd2;
    a = 4'd4;
    scoreboard = 1'b0;
    tm = 1'b1;
    repeat (20) cycle(1'b0, 4'd4, 16'h0000, 7.0);
    pd = 1'b1;
    expect_q = 16'h0000;
    #(0.01);
    check(q === 16'h0000, "Q not 0 at power-down from test mode");
    scoreboard = 1'b1;
    #(SleepNs + 2.0);
    tm = 1'b0;
    pd = 1'b0;
    #(WakeNs + 1.0);
    read_word(4'd4);

    scoreboard = 1'b0;
    #(1.0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
