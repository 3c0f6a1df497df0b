// test-mode counter: counts the divided replica loop over a window of 2**window clk cycles
module bagrbl_counter (
    input  logic        clk,
    input  logic        div_clk,
    input  logic        enable,
    input  logic [3:0]  window,
    output logic [15:0] count
);

  // clk domain

  // enable is asynchronous to clk, so its release passes two registers first
  logic armed_meta, armed;
  logic alive_meta, alive;
  logic open;
  logic [15:0] timer;
  logic timer_done;
  logic running, open_meta, counting, counting_last;

  always_ff @(posedge clk or negedge enable)
    if (!enable) {armed, armed_meta} <= 2'b00;
    else {armed, armed_meta} <= {armed_meta, 1'b1};

  // the divided clock's first edge comes back through two registers, so a window never opens
  // before the loop has started
  always_ff @(posedge clk or negedge enable)
    if (!enable) {alive, alive_meta} <= 2'b00;
    else {alive, alive_meta} <= {alive_meta, running};

  assign timer_done = timer[window];

  // one window per entry into test mode; the timer starts at 1 as it opens, so it lasts exactly
  // 2**window cycles
  always_ff @(posedge clk or negedge enable)
    if (!enable) begin
      open <= 1'b0;
      timer <= '0;
    end else if (!open && timer == '0 && armed && alive) begin
      open <= 1'b1;
      timer <= 16'd1;
    end else if (open) begin
      if (!timer_done) timer <= timer + 16'd1;
      else open <= 1'b0;
    end

  // divided-clock domain

  logic [3:0] nibble [4];
  logic [3:1] carry;
  logic overflow;
  logic start;

  always_ff @(posedge div_clk or negedge enable)
    if (!enable) {counting_last, counting, open_meta, running} <= 4'b0000;
    else {counting_last, counting, open_meta, running} <= {counting, open_meta, open, 1'b1};

  // the first edge after counting rises loads 1, so every edge that finds counting high is counted
  assign start = counting && !counting_last;

  // carries are registered every four bits, so a nibble counts one cycle after the one below wraps
  always_ff @(posedge div_clk or negedge enable)
    if (!enable) begin
      for (int i = 0; i < 4; i++) nibble[i] <= '0;
      carry <= '0;
      overflow <= 1'b0;
    end else if (start) begin
      nibble[0] <= 4'd1;
      for (int i = 1; i < 4; i++) nibble[i] <= '0;
      carry <= '0;
      overflow <= 1'b0;
    end else begin
      if (counting) nibble[0] <= nibble[0] + 4'd1;
      carry[1] <= counting && nibble[0] == 4'hf;
      for (int i = 1; i < 4; i++)
        if (carry[i]) nibble[i] <= nibble[i] + 4'd1;
      carry[2] <= carry[1] && nibble[1] == 4'hf;
      carry[3] <= carry[2] && nibble[2] == 4'hf;
      if (carry[3] && nibble[3] == 4'hf) overflow <= 1'b1;
    end

  // saturates at 65535 once the top nibble has wrapped
  assign count = overflow ? 16'hffff : {nibble[3], nibble[2], nibble[1], nibble[0]};

endmodule
