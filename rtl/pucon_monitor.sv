module pucon_monitor (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic [15:0]        fb_gray,
    input  logic               fb_ref_lost,
    input  logic               lock_rise,
    output logic [15:0]        fb_sync,
    output logic               ref_phase,
    output logic signed [15:0] slip,
    output logic [16:0]        freq_err,
    output logic               mon_flag,
    output logic               ref_lost
);

  logic [15:0] gray_meta, gray_sync;
  logic [15:0] ref_count;
  logic [1:0]  lost_sync;
  logic [15:0] d0;
  logic        armed;
  logic [15:0] freq_mark;

  // each bit its own reduction, so that the conversion is a tree and not a chain of 15 gates
  function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
    logic [15:0] value;
    for (int i = 0; i < 16; i++)
      value[i] = ^(gray >> i);
    return value;
  endfunction

  assign fb_sync   = gray_to_binary(gray_sync);
  assign ref_phase = ref_count[2];
  assign slip      = $signed(fb_sync - ref_count - d0);

  // The Gray count is taken on the falling edge, half a period from the feedback edges of a
  // locked loop, so that each sample in lock is exact and a count of one is a real slip: the
  // phase moved half a period from where lock was taken. Out of lock a sample may still land on
  // a Gray step, which leaves it one count off at most.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) gray_meta <= '0;
    else        gray_meta <= fb_gray;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_sync <= '0;
      ref_count <= '0;
      lost_sync <= '0;
      mon_flag  <= 1'b0;
      ref_lost  <= 1'b0;
    end else begin
      gray_sync <= gray_meta;
      ref_count <= ref_count + 16'd1;
      lost_sync <= {lost_sync[0], fb_ref_lost};
      if (lock_rise) begin
        mon_flag <= 1'b0;
        ref_lost <= 1'b0;
      end else begin
        if ((armed && slip != 16'sd0) || lost_sync[1])
          mon_flag <= 1'b1;
        if (lost_sync[1])
          ref_lost <= 1'b1;
      end
    end
  end

  // slip reference, taken at each rise of locked
  logic clk_lock, clk_freq;

  pucon_clock_gate gate_lock (.clk(clk_ref), .enable(lock_rise), .gated(clk_lock));
  pucon_clock_gate gate_freq (.clk(clk_ref), .enable(ref_count[13:0] == 14'h3fff), .gated(clk_freq));

  always_ff @(posedge clk_lock or negedge rst_n) begin
    if (!rst_n) begin
      d0    <= '0;
      armed <= 1'b0;
    end else begin
      d0    <= fb_sync - ref_count;
      armed <= 1'b1;
    end
  end

  // frequency error over 2^14 reference cycles
  always_ff @(posedge clk_freq or negedge rst_n) begin
    if (!rst_n) begin
      freq_mark <= '0;
      freq_err  <= '0;
    end else begin
      freq_err  <= {1'b0, fb_sync - freq_mark} - 17'h4000;
      freq_mark <= fb_sync;
    end
  end

endmodule
