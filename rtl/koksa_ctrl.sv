// KOKSA control logic

module koksa_ctrl #(
  parameter int DWELL = 32,
  parameter int FAST = 850
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] aux_gain,
  input  logic       settle,
  input  logic       pd,
  output logic [6:0] tap_on,
  output logic       fast,
  output logic       sleep
);

  localparam int COUNT_BITS = (DWELL > 1) ? $clog2(DWELL) : 1;
  localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(DWELL - 1);
  localparam int WINDOW_BITS = (FAST > 1) ? $clog2(FAST) : 1;
  localparam logic [WINDOW_BITS-1:0] WINDOW_LAST = WINDOW_BITS'(FAST - 1);

  logic [1:0] reset_sync, sleep_sync;
  logic       run_n;
  logic [2:0] gain_meta, gain_sync, gain_last, target;
  logic [2:0] code, next_code;
  logic [COUNT_BITS-1:0] dwell;
  logic       breaking, step;
  logic       settle_meta, settle_sync, settle_last, rise;
  logic       started;
  logic [WINDOW_BITS-1:0] remaining;

  // code k closes tap 8 - k, which is bit 7 - k; code 0 opens every tap
  function automatic logic [6:0] tap_of(input logic [2:0] k);
    tap_of = (k == 3'd0) ? 7'd0 : 7'd1 << (3'd7 - k);
  endfunction

  // assert reset at once, release it on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // enter power-down at once, leave it on the clock
  always_ff @(posedge clk or posedge pd)
    if (pd) sleep_sync <= 2'b11;
    else    sleep_sync <= {sleep_sync[0], 1'b0};

  assign sleep = sleep_sync[1];
  assign run_n = reset_sync[1] & ~sleep_sync[1];

  // synchronise the code bit by bit, and accept it when two samples agree
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      gain_meta <= 3'd0;
      gain_sync <= 3'd0;
      gain_last <= 3'd0;
      target    <= 3'd0;
    end else begin
      gain_meta <= aux_gain;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
      if (gain_sync == gain_last) target <= gain_sync;
    end

  // step one tap toward the accepted code every DWELL clocks
  assign next_code = (target > code) ? code + 3'd1 : code - 3'd1;
  assign step = !breaking && (target != code) && (dwell == LAST);

  // close the new tap one clock before the old one opens
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      code     <= 3'd0;
      tap_on   <= 7'd0;
      breaking <= 1'b0;
      dwell    <= LAST;
    end else begin
      if (step) begin
        code     <= next_code;
        tap_on   <= tap_on | tap_of(next_code);
        breaking <= 1'b1;
      end else if (breaking) begin
        tap_on   <= tap_of(code);
        breaking <= 1'b0;
      end

      if (step)              dwell <= '0;
      else if (dwell != LAST) dwell <= dwell + 1'b1;
    end

  // Sample settle without a reset, so that a level held through reset or power-down is not
  // taken for an edge at release. The first clock after release opens the window whatever
  // these flops hold, and three clocks fill them.
  always_ff @(posedge clk) begin
    settle_meta <= settle;
    settle_sync <= settle_meta;
    settle_last <= settle_sync;
  end

  assign rise = settle_sync & ~settle_last;

  // open the window on release and on each settle edge, and close it FAST clocks later
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      started   <= 1'b0;
      fast      <= 1'b0;
      remaining <= WINDOW_LAST;
    end else begin
      started <= 1'b1;
      if (!started || rise) begin
        fast      <= 1'b1;
        remaining <= WINDOW_LAST;
      end else if (fast) begin
        if (remaining == '0) fast <= 1'b0;
        else                 remaining <= remaining - 1'b1;
      end
    end

endmodule
