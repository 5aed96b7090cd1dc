module pucon_pi (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       load,
    input  logic       hold,
    input  logic [6:0] preset,
    input  logic [2:0] kp,
    input  logic [3:0] ki,
    output logic [6:0] code_next
);

  localparam logic [15:0] INTEGRAL_FULL = 16'hffff;
  localparam logic [6:0]  CODE_FULL = 7'd64;

  logic [15:0] integral;
  logic [15:0] integral_next;
  logic [15:0] integral_step;
  logic [16:0] integral_sum;
  logic [15:0] integral_limit;
  logic [15:0] integral_floor;
  logic [5:0]  preset_whole;
  logic [6:0]  code;
  logic [6:0]  proportional;
  logic [6:0]  code_sum;
  logic [6:0]  code_limit;
  logic [6:0]  code_floor;
  logic [6:0]  code_preset;
  logic [5:0]  whole;

  // gains, with kp above 4 and ki above 10 treated as 4 and 10
  assign integral_step = 16'd1024 >> ((ki > 4'd10) ? 4'd10 : ki);
  assign proportional  = 7'd1 << ((kp > 3'd4) ? 3'd4 : kp);

  // integral path
  assign integral_sum   = {1'b0, integral} + {1'b0, integral_step};
  assign integral_limit = integral_sum[16] ? INTEGRAL_FULL : integral_sum[15:0];
  assign integral_floor = (integral < integral_step) ? 16'd0 : integral - integral_step;
  assign preset_whole   = (preset > 7'd63) ? 6'd63 : preset[5:0];

  assign integral_next = load  ? {preset_whole, 10'd0} :
                         hold  ? integral :
                         early ? integral_limit : integral_floor;

  // The proportional step is added to the updated integral, so both paths
  // act on the sample of this cycle.
  assign whole       = integral_next[15:10];
  assign code_sum    = {1'b0, whole} + proportional;
  assign code_limit  = (code_sum > CODE_FULL) ? CODE_FULL : code_sum;
  assign code_floor  = ({1'b0, whole} < proportional) ? 7'd0 : {1'b0, whole} - proportional;
  assign code_preset = (preset > CODE_FULL) ? CODE_FULL : preset;

  assign code_next = load  ? code_preset :
                     hold  ? code :
                     early ? code_limit : code_floor;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= '0;
      code     <= '0;
    end else begin
      integral <= integral_next;
      code     <= code_next;
    end
  end

endmodule
