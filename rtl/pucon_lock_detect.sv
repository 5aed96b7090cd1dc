module pucon_lock_detect (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       early,
    input  logic       fresh,
    input  logic       clear,
    input  logic       count_windows,
    input  logic [6:0] trk_code,
    input  logic [5:0] lock_changes,
    input  logic [3:0] lock_windows,
    input  logic [5:0] margin,
    input  logic [5:0] loss_run,
    output logic       window_start,
    output logic       window_end,
    output logic [6:0] changes_total,
    output logic       good,
    output logic       lock_ready,
    output logic       one_sided,
    output logic       rail
);

  localparam logic [6:0] CODE_TOP = 7'd64;
  localparam logic [9:0] RUN_TOP  = 10'd1023;

  logic       early_last;
  logic [5:0] window, window_next;
  logic [6:0] changes, changes_next;
  logic       in_range, in_range_next;
  logic [3:0] good_windows, good_next;
  logic [9:0] run;
  logic       run_full;

  // A change of state on the last edge clears the window and the good count, through the
  // flag fresh, so that the next state's decode does not reach these registers.
  logic [5:0] window_e;
  logic [6:0] changes_e;
  logic       in_range_e;
  logic [3:0] good_e;

  assign window_e   = fresh ? '0 : window;
  assign changes_e  = fresh ? '0 : changes;
  assign in_range_e = fresh || in_range;
  assign good_e     = fresh ? '0 : good_windows;

  // window, with both outcomes of the late early input ready
  logic toggled;
  logic in_range_total;

  assign window_start   = (window_e == 6'd0);
  assign window_end     = (window_e == 6'd63);
  assign toggled        = early ^ early_last;
  assign changes_total  = changes_e + 7'(toggled);
  assign in_range_total = in_range_e && (7'(margin) <= trk_code) && (trk_code + 7'(margin) <= CODE_TOP);
  assign good = (toggled ? (changes_e + 7'd1 >= 7'(lock_changes)) : (changes_e >= 7'(lock_changes))) && in_range_total;
  assign lock_ready = window_end && good && (5'(good_e) + 5'd1 >= 5'(lock_windows));
  assign rail = (trk_code == 7'd0) || (trk_code == CODE_TOP);

  // The one-sided test counts equal decisions in a row across every state, so that a
  // detector stuck through a change of state is still caught. Its limit is compared with the
  // count of the last edge, which leaves early a single gate ahead of the loss. The sum keeps
  // its carry, because at the count's saturation (1,023) a 10-bit sum wraps to zero.
  assign run_full  = (11'(run) + 11'd1 >= 11'({loss_run, 4'd0}));
  assign one_sided = run_full && !toggled;

  always_comb begin
    if (window_end || clear) begin
      window_next   = '0;
      changes_next  = '0;
      in_range_next = 1'b1;
    end else begin
      window_next   = window_e + 6'd1;
      changes_next  = changes_total;
      in_range_next = in_range_total;
    end
    if (count_windows && window_end)
      good_next = good ? ((good_e == 4'd15) ? good_e : good_e + 4'd1) : 4'd0;
    else
      good_next = good_e;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      early_last <= 1'b0;
      window     <= '0;
      changes    <= '0;
      in_range   <= 1'b1;
      run        <= '0;
    end else begin
      early_last <= early;
      window     <= window_next;
      changes    <= changes_next;
      in_range   <= in_range_next;
      run        <= toggled ? 10'd1 : (run == RUN_TOP) ? RUN_TOP : run + 10'd1;
    end
  end

  // the good count moves only at the end of a counted window and at a change of state
  logic clk_windows;

  pucon_clock_gate gate_windows (
      .clk   (clk_ref),
      .enable((count_windows && window_end) || fresh),
      .gated (clk_windows)
  );

  always_ff @(posedge clk_windows or negedge rst_n)
    if (!rst_n) good_windows <= '0;
    else        good_windows <= good_next;

endmodule
