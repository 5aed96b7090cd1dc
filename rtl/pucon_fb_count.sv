module pucon_fb_count (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        ref_phase,
    output logic [15:0] count_gray,
    output logic        ref_lost
);

  localparam logic [5:0] LOSS_EDGES = 6'd32;

  logic [15:0] count;
  logic [15:0] count_next;
  logic [2:0]  phase_sync;
  logic [5:0]  quiet;

  assign count_next = count + 16'd1;

  // The reset is released without a synchroniser. A recovery violation can only
  // delay the first count by one edge, and every user takes counts as differences.
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

  // reference activity
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_sync <= '0;
      quiet      <= '0;
      ref_lost   <= 1'b0;
    end else begin
      phase_sync <= {phase_sync[1:0], ref_phase};
      if (phase_sync[2] != phase_sync[1])
        quiet <= '0;
      else if (quiet != LOSS_EDGES)
        quiet <= quiet + 6'd1;
      ref_lost <= (quiet == LOSS_EDGES);
    end
  end

endmodule
