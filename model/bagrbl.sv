`timescale 1ns / 1fs

`include "bagrbl_params.svh"

// delays are computed from the stage table, and a loop-start wait can be zero
/* verilator lint_off ZERODLY */

module bagrbl_model (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        PD,
    input  logic [1:0]  TRIM,
    input  logic        TM,
    output logic [15:0] Q
);

  // stage delays (ns)
  localparam real ClkToBusy = `BAGRBL_CLK_TO_BUSY_NS;
  localparam real BusyToWordline = `BAGRBL_BUSY_TO_WL_NS;
  localparam real TripToSe = `BAGRBL_TRIP_TO_SE_NS;
  localparam real SeToQ = `BAGRBL_SE_TO_Q_NS;
  localparam real ReadDone = `BAGRBL_READ_DONE_NS;
  localparam real WriteDone = `BAGRBL_WRITE_DONE_NS;
  localparam real SleepDelay = `BAGRBL_SLEEP_NS;
  localparam real WakeDelay = `BAGRBL_WAKE_NS;
  localparam real LoopStart = `BAGRBL_LOOP_START_NS;

  // times closer than this are taken as equal
  localparam real Resolution = 1e-4;

  function automatic real larger(input real first, input real second);
    return first > second ? first : second;
  endfunction

  // an unknown code takes the heaviest load's delay
  function automatic real wordline_to_trip(input logic [1:0] code);
    case (code)
      2'd0: return `BAGRBL_WL_TO_TRIP_NS_0;
      2'd1: return `BAGRBL_WL_TO_TRIP_NS_1;
      2'd2: return `BAGRBL_WL_TO_TRIP_NS_2;
      2'd3: return `BAGRBL_WL_TO_TRIP_NS_3;
      default:
        return larger(larger(`BAGRBL_WL_TO_TRIP_NS_0, `BAGRBL_WL_TO_TRIP_NS_1),
                      larger(`BAGRBL_WL_TO_TRIP_NS_2, `BAGRBL_WL_TO_TRIP_NS_3));
    endcase
  endfunction

  function automatic real access_time(input logic [1:0] code);
    return ClkToBusy + BusyToWordline + wordline_to_trip(code) + TripToSe + SeToQ;
  endfunction

  function automatic real loop_period(input logic [1:0] code);
    case (code)
      2'd0: return `BAGRBL_LOOP_PERIOD_NS_0;
      2'd1: return `BAGRBL_LOOP_PERIOD_NS_1;
      2'd2: return `BAGRBL_LOOP_PERIOD_NS_2;
      2'd3: return `BAGRBL_LOOP_PERIOD_NS_3;
      default:
        return larger(larger(`BAGRBL_LOOP_PERIOD_NS_0, `BAGRBL_LOOP_PERIOD_NS_1),
                      larger(`BAGRBL_LOOP_PERIOD_NS_2, `BAGRBL_LOOP_PERIOD_NS_3));
    endcase
  endfunction

  // a partly unknown address may select every row that its known bits match
  function automatic bit may_select(input logic [3:0] address, input logic [3:0] row);
    for (int b = 0; b < 4; b++)
      if (address[b] !== 1'bx && address[b] !== 1'bz && address[b] !== row[b]) return 1'b0;
    return 1'b1;
  endfunction

  // array, on VDDA
  logic [15:0] words[16];

  // always-on domain
  logic sleep_latch;
  logic periphery;
  logic wake_reset;
  logic tmode;
  wire awake = sleep_latch === 1'b0 && periphery === 1'b1 && wake_reset === 1'b0;

  // access latch and output latch; busy is kept for probing
  /* verilator lint_off UNUSEDSIGNAL */
  logic busy;
  /* verilator lint_on UNUSEDSIGNAL */
  logic active;
  realtime done_at;
  realtime reset_end;
  event started;
  logic [15:0] q_latch;

  // access

  logic [3:0] address;
  logic [15:0] data;
  logic [15:0] word;
  logic write;
  logic [1:0] code;
  real done;

  // an edge at exactly the end of the wake reset or the previous access's DONE is taken;
  // PD or TM at 1 wins over a new edge
  always begin
    @(posedge CLK);
    if (CLK === 1'b1 && sleep_latch === 1'b0 && periphery === 1'b1 && PD === 1'b0 && TM === 1'b0
        && tmode === 1'b0 && $realtime > reset_end - Resolution && $realtime > done_at - Resolution) begin
      address = A;
      data = D;
      write = WE;
      code = TRIM;

      if (write === 1'b1) done = WriteDone;
      else if (write === 1'b0) done = ReadDone;
      else done = larger(ReadDone, WriteDone);
      done_at = $realtime + done;
      ->started;
      busy <= #(ClkToBusy) 1'b1;
      busy <= #(done) 1'b0;

      if (write !== 1'b0)
        for (int row = 0; row < 16; row++)
          if (may_select(address, 4'(row)))
            words[row] = write === 1'b1 && !$isunknown(address) ? data : 16'hxxxx;

      if (write !== 1'b1) begin
        word = write === 1'b0 && !$isunknown({address, code}) ? words[address] : 16'hxxxx;
        q_latch <= #(access_time(code)) word;
      end
    end
  end

  always begin
    @(started);
    active = 1'b1;
    while ($realtime < done_at - Resolution) #(done_at - $realtime);
    active = 1'b0;
  end

  // power-down and wake

  // PD is taken only while idle, so an access in flight completes first
  always begin
    wait (PD === 1'b1 && active !== 1'b1);
    sleep_latch = 1'b1;
    if (periphery === 1'b1) begin
      fork
        #(SleepDelay);
        wait (PD !== 1'b1);
      join_any
      disable fork;
    end

    // header off: what the periphery held is lost
    if (PD === 1'b1) begin
      periphery = 1'b0;
      q_latch = 16'hxxxx;
      busy = 1'bx;
    end

    wait (PD === 1'b0);
    sleep_latch = 1'b0;
    periphery = 1'b1;
    wake_reset = 1'b1;
    q_latch = '0;
    busy = 1'b0;
    active = 1'b0;
    done_at = $realtime;
    reset_end = $realtime + WakeDelay;
    fork
      #(WakeDelay);
      wait (PD !== 1'b0);
    join_any
    disable fork;
    if (PD === 1'b0) wake_reset = 1'b0;
  end

  // test mode

  realtime tmode_since;

  always begin
    tmode = 1'b0;
    wait (TM === 1'b1 && awake && active !== 1'b1);
    tmode = 1'b1;
    tmode_since = $realtime;
    q_latch = '0;
    wait (TM !== 1'b1 || !awake);
    q_latch = '0;
  end

  // replica ring and divide by four, reset while test mode is off; loop is kept for probing
  /* verilator lint_off UNUSEDSIGNAL */
  logic loop;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [1:0] divider;
  wire div_clk = tmode === 1'b1 ? divider[1] : 1'b0;

  always begin : ring
    loop = 1'b0;
    divider = 2'd0;
    wait (tmode === 1'b1);
    fork
      begin
        #(larger(0.0, tmode_since + LoopStart - $realtime));
        forever begin
          loop = 1'b1;
          divider = $isunknown(TRIM) ? 2'bxx : divider + 2'd1;
          #(loop_period(TRIM) / 2.0);
          loop = 1'b0;
          #(loop_period(TRIM) / 2.0);
        end
      end
      wait (tmode !== 1'b1);
    join_any
    disable fork;
  end

  // with the header off the counter's enable is unknown, so only the wake reset brings it back
  wire counter_enable = periphery === 1'b1 ? tmode === 1'b1 && awake : 1'bx;
  logic [15:0] count;

  bagrbl_counter counter (
      .clk(CLK),
      .div_clk(div_clk),
      .enable(counter_enable),
      .window(A),
      .count(count)
  );

  // Q select and isolation
  assign Q = periphery === 1'b0 ? 16'h0000
           : $isunknown({PD, TM}) ? 16'hxxxx
           : tmode === 1'b1 ? count : q_latch;

endmodule
