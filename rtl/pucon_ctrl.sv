module pucon_ctrl #(
    parameter logic [31:0] CTRL_RESET     = 32'h0000_0099,
    parameter logic [31:0] GAINS_RESET    = 32'h0800_328d,
    parameter logic [31:0] PRESET_RESET   = 32'h0020_2028,
    parameter logic [31:0] RECENTRE_RESET = 32'h7000_7000,
    parameter logic [31:0] LOCKCFG_RESET  = 32'h0804_2808,
    parameter logic [31:0] SEARCH_RESET   = 32'h0000_002e,
    parameter int          BIAS_CYCLES    = 160
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        early,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [7:0]  pvt,
    output logic [63:0] acq,
    output logic [63:0] trk,
    output logic [1:0]  ibias,
    output logic        dco_en,
    output logic        locked,
    output logic        cal_fail,
    output logic        mon_flag
);

  // states
  localparam logic [3:0] OFF       = 4'd0;
  localparam logic [3:0] SETTLE    = 4'd1;
  localparam logic [3:0] SEARCH    = 4'd2;
  localparam logic [3:0] ACQUIRE   = 4'd3;
  localparam logic [3:0] TRACK1    = 4'd4;
  localparam logic [3:0] TRACK2    = 4'd5;
  localparam logic [3:0] RECENTRE  = 4'd6;
  localparam logic [3:0] CALIBRATE = 4'd7;
  localparam logic [3:0] MANUAL    = 4'd8;
  localparam logic [3:0] FAIL      = 4'd9;

  // band search phases
  localparam logic [2:0] COUNT_A  = 3'd0;
  localparam logic [2:0] DIVIDE_A = 3'd1;
  localparam logic [2:0] COUNT_B  = 3'd2;
  localparam logic [2:0] DIVIDE_B = 3'd3;
  localparam logic [2:0] COUNT_C  = 3'd4;

  // registers
  localparam logic [5:0] ADDR_CTRL     = 6'h00;
  localparam logic [5:0] ADDR_GAINS    = 6'h04;
  localparam logic [5:0] ADDR_PRESET   = 6'h08;
  localparam logic [5:0] ADDR_RECENTRE = 6'h0c;
  localparam logic [5:0] ADDR_LOCKCFG  = 6'h10;
  localparam logic [5:0] ADDR_SEARCH   = 6'h14;

  localparam logic [6:0]  PVT_CENTRE      = 7'd40;
  localparam logic [6:0]  PVT_TOP         = 7'd79;
  localparam logic [6:0]  CODE_TOP        = 7'd64;
  localparam logic [6:0]  CODE_CENTRE     = 7'd32;
  localparam logic [15:0] INTEGRAL_CENTRE = 16'h8000;
  localparam logic [13:0] SEARCH_SETTLE   = 14'd16;
  localparam logic [13:0] ACQUIRE_LAST    = 14'd16383;
  localparam logic [6:0]  ACQUIRE_LOW     = 7'd28;
  localparam logic [6:0]  ACQUIRE_HIGH    = 7'd36;
  localparam logic [1:0]  ACQUIRE_RETRIES = 2'd2;
  localparam logic [13:0] RECENTRE_FIRST  = 14'd127;
  localparam logic [13:0] RECENTRE_LAST   = 14'd255;
  localparam logic [13:0] CAL_FIRST       = 14'd511;
  localparam logic [13:0] CAL_LAST        = 14'd767;
  localparam logic signed [17:0] CAL_LOW  = 18'sd4096;
  localparam logic signed [17:0] CAL_HIGH = 18'sd61440;
  localparam logic [17:0] RAIL_ROOM = 18'd4096;
  // LOSS_RUN, in 16 cycles: no shorter than the reset value, because no shorter test has been
  // shown to hold a locked loop at ff for the mean time between false losses that the
  // specification asks, and short enough that a stuck detector loses lock within 10 us
  localparam logic [5:0]  LOSS_RUN_LOW  = 6'd40;
  localparam logic [5:0]  LOSS_RUN_HIGH = 6'd48;

  // Steps of the band search after a count of A or B, on the phase counter: the error, the
  // magnitude with the step, the dividend, 21 quotient bits, and the new PVT code on the same
  // edge as a one-cycle computation would give it.
  localparam logic [13:0] SEARCH_ERROR     = 14'd0;
  localparam logic [13:0] SEARCH_MAGNITUDE = 14'd1;
  localparam logic [13:0] SEARCH_DIVIDEND  = 14'd2;
  localparam logic [13:0] SEARCH_DONE      = 14'd24;
  // the threshold of count C, one bit a cycle while C counts
  localparam logic [13:0] THRESHOLD_DONE   = 14'd12;

  function automatic logic [6:0] limit_code(input logic [6:0] code, input logic [6:0] top);
    return (code > top) ? top : code;
  endfunction

  function automatic logic [15:0] code_integral(input logic [6:0] code);
    return (code > 7'd63) ? 16'hfc00 : {code[5:0], 10'd0};
  endfunction

  // KP is 2^KP times 1.25 when its quarter bit is set, a shift and an add
  function automatic logic [12:0] kp_value(input logic [2:0] field, input logic quarter);
    logic [12:0] value;
    value = 13'd64 << (($signed(field) > 3'sd2) ? 3'd6 : 3'(field + 3'd4));
    return value + (quarter ? (value >> 2) : 13'd0);
  endfunction

  function automatic logic [10:0] ki_value(input logic [3:0] field);
    return 11'd1024 >> ((field > 4'd10) ? 4'd10 : field);
  endfunction

  function automatic logic [63:0] therm_cells(input logic [6:0] code);
    return ~({64{1'b1}} << code);
  endfunction

  function automatic logic [7:0] pvt_map(input logic [6:0] code);
    logic [6:0] limited;
    limited = limit_code(code, PVT_TOP);
    return {~(4'b1111 << limited[6:4]), limited[3:0]};
  endfunction

  // acquisition bank code one step past the whole part of the integral moved a quarter code up or
  // down, from its upper byte, the same as the saturating add and the floor
  function automatic logic [6:0] code_above(input logic [7:0] upper);
    return (upper == 8'hff) ? CODE_TOP : 7'((9'(upper) + 9'd5) >> 2);
  endfunction

  function automatic logic [6:0] code_below(input logic [7:0] upper);
    return (upper < 8'd5) ? 7'd0 : 7'((upper - 8'd5) >> 2);
  endfunction

  localparam logic [6:0] PRESET_PVT_RESET = limit_code(PRESET_RESET[6:0], PVT_TOP);
  localparam logic [6:0] PRESET_ACQ_RESET = limit_code(PRESET_RESET[14:8], CODE_TOP);
  localparam logic [6:0] PRESET_TRK_RESET = limit_code(PRESET_RESET[22:16], CODE_TOP);
  localparam logic [15:0] TRK_INTEGRAL_RESET = code_integral(PRESET_TRK_RESET);
  localparam logic [15:0] ACQ_INTEGRAL_RESET = code_integral(PRESET_ACQ_RESET);

  logic       early_held;
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  // configuration
  logic [7:0]  ctrl;
  logic [27:0] gains;
  logic [12:0] kp_gear1, kp_gear2;
  logic [10:0] ki_gear1, ki_gear2;
  logic        gear2;
  logic [22:0] preset;
  logic [31:0] recentre;
  logic [29:0] lockcfg;
  logic [7:0]  search;

  // sequencer
  logic [3:0]  state, state_next;
  logic        fresh;
  logic [13:0] count, count_next;
  logic        locked_next;
  logic        cal_fail_next;
  logic        cal_done, cal_done_next;
  logic        relock, relock_next;
  logic [1:0]  retries, retries_next;
  logic [7:0]  losses, losses_next;

  // codes and filters
  logic [6:0]  pvt_code, pvt_next;
  logic [6:0]  acq_code, acq_next;
  logic [6:0]  trk_code, trk_next;
  logic [15:0] integral, integral_next;
  logic [15:0] acq_integral, acq_integral_next;
  logic [9:0]  sd_acc, sd_acc_next;

  // acquisition settling
  logic [5:0]  acq_mark, acq_mark_next;
  logic [12:0] acq_window_sum, acq_window_sum_next;
  logic        acq_strayed, acq_strayed_next;
  logic [12:0] acq_total_up, acq_total_down;
  logic [15:0] fb_last, fb_target;
  logic [15:0] fb_moved;
  logic        gap_ok;

  // band search
  logic [2:0]         phase, phase_next;
  logic [15:0]        mark;
  logic signed [15:0] error_a;
  logic signed [7:0]  jump;
  logic [5:0]         step_codes;
  logic [16:0]        step_size;
  logic [20:0]        quotient;
  logic [16:0]        remainder;
  logic               negative;

  // re-centring and calibration
  logic        direction_up;
  logic        second, second_next;
  logic        step_pending, step_pending_next;
  logic        pending_up;
  logic [15:0] i_pre;
  logic [23:0] sum;

  // monitor
  logic [15:0] fb_gray;
  logic        fb_ref_lost;
  logic [15:0] fb_sync;
  logic        ref_phase;
  logic        ref_lost;
  logic [16:0] freq_err;
  logic signed [15:0] slip;
  logic        lock_rise;

  // apb
  logic        setup;
  logic        write;
  logic        write_ctrl, write_gains, write_preset, write_recentre, write_lockcfg, write_search;
  logic        restart;
  logic        bus_error;
  logic [31:0] read_data;

  // reset synchroniser
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // configuration fields
  logic       enable, warm, manual, cal_en, recentre_en, gear1_fixed;
  logic [11:0] gear1_cycles;
  logic [15:0] ratio_up, ratio_down;
  logic [5:0]  lock_changes, loss_run, margin;
  logic [3:0]  lock_windows;
  logic [6:0]  preset_pvt, preset_acq, preset_trk;
  logic [5:0]  ratio_wide;
  logic [6:0]  window_half;

  assign enable       = ctrl[0];
  assign warm         = ctrl[1];
  assign manual       = ctrl[2];
  assign cal_en       = ctrl[3];
  assign recentre_en  = ctrl[4];
  assign gear1_fixed  = ctrl[5];
  assign ibias        = ctrl[7:6];
  assign gear1_cycles = gains[27:16];
  assign recentre     = {ratio_down, ratio_up};
  assign lock_changes = lockcfg[5:0];
  assign loss_run     = lockcfg[13:8];
  assign lock_windows = lockcfg[19:16];
  assign margin       = lockcfg[29:24];
  assign preset_pvt   = limit_code(preset[6:0], PVT_TOP);
  assign preset_acq   = limit_code(preset[14:8], CODE_TOP);
  assign preset_trk   = limit_code(preset[22:16], CODE_TOP);
  // one window half width from the larger ratio, so that a step either way lands at least
  // 8 codes inside the far edge whichever ratio is the larger
  assign ratio_wide   = (ratio_up[15:10] > ratio_down[15:10]) ? ratio_up[15:10] : ratio_down[15:10];
  assign window_half  = (7'(ratio_wide) + 7'd10) >> 1;

  // feedback counter and monitor
  pucon_fb_count feedback (
      .fb_clk    (fb_clk),
      .rst_n     (rst_n),
      .ref_phase (ref_phase),
      .count_gray(fb_gray),
      .ref_lost  (fb_ref_lost)
  );

  pucon_monitor monitor (
      .clk_ref    (clk_ref),
      .rst_n      (rst_sync_n),
      .fb_gray    (fb_gray),
      .fb_ref_lost(fb_ref_lost),
      .lock_rise  (lock_rise),
      .fb_sync    (fb_sync),
      .ref_phase  (ref_phase),
      .slip       (slip),
      .freq_err   (freq_err),
      .mon_flag   (mon_flag),
      .ref_lost   (ref_lost)
  );

  // The settling test asks that the gap between the feedback and reference counts moved by one
  // at most from the edge that started the window to the edge before its end, that is that the
  // feedback count moved by 62 to 64 over those 63 cycles. fb_target counts on from one past the
  // count of the first edge, and the test is taken a cycle ahead into gap_ok.
  assign fb_moved   = fb_sync - fb_target;

  // apb decode
  assign setup   = psel && !penable;
  assign write   = psel && penable && pready && pwrite && !pslverr;
  assign write_ctrl     = write && paddr == ADDR_CTRL;
  assign write_gains    = write && paddr == ADDR_GAINS;
  assign write_preset   = write && paddr == ADDR_PRESET;
  assign write_recentre = write && paddr == ADDR_RECENTRE;
  assign write_lockcfg  = write && paddr == ADDR_LOCKCFG;
  assign write_search   = write && paddr == ADDR_SEARCH;
  assign restart = write_ctrl && pwdata[8];
  // a LOCKCFG write with LOSS_RUN outside its range or LOCK_CHANGES of zero is refused
  logic lockcfg_refused;
  assign lockcfg_refused = (pwdata[13:8] < LOSS_RUN_LOW) || (pwdata[13:8] > LOSS_RUN_HIGH) ||
                           (pwdata[5:0] == 6'd0);
  assign bus_error = (paddr[1:0] != 2'd0) || (paddr[5:2] > 4'd10) || (pwrite && paddr[5:2] >= 4'd6) ||
                     (pwrite && paddr == ADDR_LOCKCFG && lockcfg_refused);

  always @* begin
    case (paddr[5:2])
      4'd0:    read_data = {24'd0, ctrl};
      4'd1:    read_data = {4'd0, gains};
      4'd2:    read_data = {9'd0, preset};
      4'd3:    read_data = recentre;
      4'd4:    read_data = {2'd0, lockcfg};
      4'd5:    read_data = {24'd0, search};
      4'd6:    read_data = {8'd0, losses, 4'd0, retries, relock, ref_lost, cal_done, mon_flag, cal_fail,
                            locked, state};
      4'd7:    read_data = {9'd0, trk_code, 1'b0, acq_code, 1'b0, pvt_code};
      4'd8:    read_data = {{15{freq_err[16]}}, freq_err};
      4'd9:    read_data = {{16{slip[15]}}, slip};
      4'd10:   read_data = {acq_integral, integral};
      default: read_data = '0;
    endcase
  end

  // A change of state clears the counters and windows of the state it enters. The clear is
  // taken from the flag fresh on the next cycle rather than from the next state, which comes
  // last in the cycle and would otherwise reach every one of those registers.
  logic [13:0] count_e;
  logic [5:0]  acq_mark_e;
  logic [12:0] acq_sum_e;
  logic        acq_strayed_e;
  logic [2:0]  phase_e;

  assign count_e       = fresh ? '0 : count;
  assign acq_mark_e    = (fresh && state == ACQUIRE) ? acq_integral[15:10] : acq_mark;
  assign acq_sum_e     = fresh ? '0 : acq_window_sum;
  assign acq_strayed_e = fresh ? 1'b0 : acq_strayed;
  assign phase_e       = (fresh && state == SEARCH) ? COUNT_A : phase;

  // lock detector
  logic       window_start, window_end;
  logic [6:0] changes_total;
  logic       good, lock_ready, one_sided, rail;
  logic       window_clear, windows_counted;

  pucon_lock_detect lock_detect (
      .clk_ref      (clk_ref),
      .rst_n        (rst_sync_n),
      .early        (early_held),
      .fresh        (fresh),
      .clear        (window_clear),
      .count_windows(windows_counted),
      .trk_code     (trk_code),
      .lock_changes (lock_changes),
      .lock_windows (lock_windows),
      .margin       (margin),
      .loss_run     (loss_run),
      .window_start (window_start),
      .window_end   (window_end),
      .changes_total(changes_total),
      .good         (good),
      .lock_ready   (lock_ready),
      .one_sided    (one_sided),
      .rail         (rail)
  );

  // windows count toward lock only in tracking gear 2, and a restart holds them
  assign windows_counted = state == TRACK2 && enable && !manual && !restart;

  // tracking filter
  logic [15:0] kp, ki;
  logic [18:0] kp_term, ki_term, moved_term;
  logic        kp_carry, ki_carry, moved_carry;
  logic signed [18:0] integral_sum;
  logic signed [18:0] y_inside, y_low, y_high, y;
  logic [15:0] integral_filter;
  logic signed [8:0] code_sum;
  logic [6:0]  code_filter;

  // Both gears' gains are decoded when GAINS is written, and gear2, which is state == TRACK2
  // kept in a flop of its own, picks one at the head of the filter.
  assign kp = gear2 ? 16'(kp_gear2) : 16'(kp_gear1);
  assign ki = gear2 ? 16'(ki_gear2) : 16'(ki_gear1);

  // A step decided on the last edge moves I by its ratio on this edge, in the same sum as KI
  // and under one saturation. Each subtrahend enters the sums inverted with a carry of one, so
  // that no negation waits ahead of them.
  assign kp_term     = early_held ? 19'(kp) : ~19'(kp);
  assign kp_carry    = !early_held;
  assign ki_term     = early_held ? 19'(ki) : ~19'(ki);
  assign ki_carry    = !early_held;
  // I moves by the ratio only when the bank code moves, and not for a step at a rail
  logic step_moves;
  assign step_moves  = step_pending && (pending_up ? (acq_code != CODE_TOP) : (acq_code != 7'd0));
  assign moved_term  = !step_moves ? 19'd0 : pending_up ? ~19'(ratio_up) : 19'(ratio_down);
  assign moved_carry = step_moves && pending_up;

  // Calibration steps only in a direction in which I, moved by that ratio, stays within 0 to 64.
  // The test takes I before this edge, so that it waits on no adder of the filter. A step away
  // from an acquisition rail must also leave I four codes clear of its own rail, because the
  // ratio register may still hold its reset value, a code or more below the DCO's own ratio at
  // the ends of the bank.
  logic cal_up_fits, cal_down_fits;
  logic [17:0] cal_up_need, cal_down_sum;
  assign cal_up_need   = 18'(ratio_up) + ((acq_code == 7'd0) ? RAIL_ROOM : 18'd0);
  assign cal_down_sum  = 18'(integral) + 18'(ratio_down) + ((acq_code == CODE_TOP) ? RAIL_ROOM : 18'd0);
  assign cal_up_fits   = (acq_code != CODE_TOP) && (18'(integral) >= cal_up_need);
  assign cal_down_fits = (acq_code != 7'd0) && (cal_down_sum < 18'h10000);

  // The filter output is the saturated integral plus KP and the sigma-delta accumulator. It is
  // summed for the integral inside its range and at either rail at once, and the integral's own
  // sum picks one.
  assign integral_sum = 19'(integral) + ki_term + moved_term + 19'(ki_carry) + 19'(moved_carry);
  assign y_inside     = 19'(integral) + ki_term + moved_term + kp_term + 19'(sd_acc) + 19'(ki_carry) +
                        19'(moved_carry) + 19'(kp_carry);
  assign y_low        = kp_term + 19'(sd_acc) + 19'(kp_carry);
  assign y_high       = 19'd65535 + kp_term + 19'(sd_acc) + 19'(kp_carry);
  assign y            = (integral_sum < 0) ? y_low : (integral_sum > 19'sd65535) ? y_high : y_inside;
  assign integral_filter = (integral_sum < 0) ? 16'd0 : (integral_sum > 19'sd65535) ? 16'hffff
                                              : integral_sum[15:0];

  // the accumulator is the low ten bits of the sum, and its carry lands in the code
  assign code_sum    = 9'(y >>> 10);
  assign code_filter = (code_sum < 0) ? 7'd0 : (code_sum > 9'sd64) ? CODE_TOP : 7'(code_sum);

  // acquisition gear, both decisions
  logic [7:0]  acq_upper;
  logic [15:0] acq_integral_up, acq_integral_down;
  logic [5:0]  whole_up, whole_down;
  logic [6:0]  acq_up, acq_down;
  logic [12:0] code_total_up, code_total_down;
  logic        strayed_up, strayed_down;
  logic [12:0] acq_total_up_next, acq_total_down_next;

  assign acq_upper         = acq_integral[15:8];
  assign acq_integral_up   = (acq_upper == 8'hff) ? 16'hffff : acq_integral + 16'd256;
  assign acq_integral_down = (acq_upper == 8'h00) ? 16'h0000 : acq_integral - 16'd256;
  assign whole_up          = acq_integral_up[15:10];
  assign whole_down        = acq_integral_down[15:10];
  assign acq_up            = code_above(acq_upper);
  assign acq_down          = code_below(acq_upper);
  assign code_total_up     = acq_sum_e + 13'(acq_up);
  assign code_total_down   = acq_sum_e + 13'(acq_down);
  assign strayed_up   = acq_strayed_e || ((whole_up > acq_mark_e) ? (whole_up - acq_mark_e > 6'd1)
                                                                  : (acq_mark_e - whole_up > 6'd1));
  assign strayed_down = acq_strayed_e || ((whole_down > acq_mark_e) ? (whole_down - acq_mark_e > 6'd1)
                                                                    : (acq_mark_e - whole_down > 6'd1));

  // The window totals of the next cycle for both of its decisions, plus half a code, as an
  // ordinary cycle of the gear leaves them. They are used only at a window end or a time-out,
  // which an ordinary cycle of the gear always precedes, and they keep the rounding and the
  // hand-over product off the adders.

  logic [5:0]  fraction_up, fraction_down;
  logic [15:0] factor_wide;
  logic signed [6:0]  factor_narrow;
  logic signed [22:0] product, product_down;

  // The rounded code is the upper bits of the biased total, and the total less 64 times that
  // code is its low six bits with bit 5 inverted, taken as signed, -32 to 31. The product with
  // the ratio of its sign is made for both decisions, so that early picks the product.
  assign fraction_up   = {~acq_total_up[5], acq_total_up[4:0]};
  assign fraction_down = {~acq_total_down[5], acq_total_down[4:0]};
  assign product_down  = $signed({1'b0, fraction_down[5] ? ratio_down : ratio_up}) *
                         $signed({fraction_down[5], fraction_down});

  // the other product's multiplier also makes the band search's dividend
  assign factor_wide   = (state == SEARCH) ? quotient[15:0] : (fraction_up[5] ? ratio_down : ratio_up);
  assign factor_narrow = (state == SEARCH) ? $signed({1'b0, step_codes}) : $signed({fraction_up[5], fraction_up});
  assign product       = $signed({1'b0, factor_wide}) * factor_narrow;

  // band search datapath
  logic [16:0]        search_doubled;
  logic signed [17:0] search_limit, search_offset;
  logic signed [15:0] search_error;
  logic [15:0]        search_magnitude;
  logic signed [17:0] difference;
  logic               measured;
  logic [20:0]        dividend;
  logic [16:0]        divisor;
  logic [17:0]        remainder_shift;
  logic               quotient_bit;
  logic [16:0]        remainder_bit;
  logic [15:0]        counted;
  logic [11:0]        threshold;
  logic               move_up, move_down;
  logic [6:0]         divided;
  logic signed [8:0]  pvt_moved;
  logic [6:0]         pvt_divided;

  // A's error (count - 256, limited to 511, times 64) is B's formula on twice the count with
  // the limit 1,022: (2 count - 512, limited, times 32)
  assign search_doubled   = (phase == DIVIDE_A) ? {mark, 1'b0} : {1'b0, mark};
  assign search_limit     = (phase == DIVIDE_A) ? 18'sd1022 : 18'sd1023;
  assign search_offset    = $signed({1'b0, search_doubled}) - 18'sd512;
  assign search_error     = 16'(((search_offset > search_limit) ? search_limit :
                                 (search_offset < -search_limit) ? -search_limit : search_offset) <<< 5);
  assign search_magnitude = mark[15] ? 16'(-$signed(mark)) : mark;
  assign difference       = 18'(error_a) - 18'($signed(mark));
  assign measured         = (jump >= 8'sd16 || jump <= -8'sd16) && difference != 0 &&
                            ((difference > 0) == (jump > 0));
  // A jump is at most 40 codes from the centre and an error at most 32,736 u, so the dividend
  // stays below 2^21 and 21 quotient bits are exact.
  assign dividend         = 21'(product + 23'(step_size[16:1]));
  // C's threshold is divided by the step codes and A and B's jumps by the step size
  assign divisor          = (phase == COUNT_C) ? 17'(step_codes) : step_size;
  assign remainder_shift  = {remainder, quotient[20]};
  assign quotient_bit     = (remainder_shift >= 18'(divisor));
  assign remainder_bit    = quotient_bit ? 17'(remainder_shift - 18'(divisor)) : remainder_shift[16:0];
  assign divided          = (quotient > 21'd127) ? 7'd127 : quotient[6:0];
  assign pvt_moved        = negative ? $signed({2'b00, pvt_code}) - $signed({2'b00, divided})
                                     : $signed({2'b00, pvt_code}) + $signed({2'b00, divided});
  assign pvt_divided      = (pvt_moved < 0) ? 7'd0 : (pvt_moved > 9'sd79) ? PVT_TOP : 7'(pvt_moved);

  // Count C moves the PVT code when twice its error times the step codes exceeds the step
  // size, that is when the count lies more than floor(size / 32 codes) counts from 1,024.
  // That threshold is divided out while C counts.
  assign counted   = fb_sync - mark;
  assign threshold = quotient[11:0];
  assign move_up   = (threshold < 12'd2047) && (counted > 16'(12'd1024 + threshold));
  assign move_down = (threshold < 12'd1024) && (counted < 16'(12'd1024 - threshold));

  // Steps of the search, which clock only the registers that they load. No register loads on
  // the first cycle of a search, where phase_e differs from phase, so the data take phase.
  logic searching, counting, dividing, at_settle, count_end, count_end_c, divide_done;
  logic load_mark, load_divider, load_steps, load_error, load_jump;

  assign searching   = state == SEARCH && enable && !manual && !restart;
  assign counting    = phase_e == COUNT_A || phase_e == COUNT_B || phase_e == COUNT_C;
  assign dividing    = phase_e == DIVIDE_A || phase_e == DIVIDE_B;
  assign at_settle   = counting && count_e == SEARCH_SETTLE;
  assign count_end   = (phase_e == COUNT_A && count_e == SEARCH_SETTLE + 14'd256) ||
                       (phase_e == COUNT_B && count_e == SEARCH_SETTLE + 14'd512);
  assign count_end_c = phase_e == COUNT_C && count_e == SEARCH_SETTLE + 14'd1024;
  assign divide_done = dividing && count_e == SEARCH_DONE;

  assign load_mark    = searching && (at_settle || count_end || (dividing && count_e == SEARCH_ERROR));
  assign load_divider = searching && ((phase_e == COUNT_C && count_e <= THRESHOLD_DONE) ||
                                      (dividing && count_e >= SEARCH_MAGNITUDE && count_e < SEARCH_DONE));
  assign load_steps   = searching && (count_end || (phase_e == DIVIDE_B && count_e == SEARCH_MAGNITUDE && measured));
  assign load_error   = searching && phase_e == DIVIDE_A && count_e == SEARCH_MAGNITUDE;
  assign load_jump    = searching && phase_e == DIVIDE_A && count_e == SEARCH_DONE;

  // re-centring and calibration measurements, from the sum of the averaged cycles
  logic [15:0]        mean;
  logic [15:0]        ratio_measured;
  logic [15:0]        level_high, level_low;
  logic signed [16:0] change;
  logic               below_half, above_double, below_low, below_high;
  logic               accept_recentre, accept_cal;
  logic               averaged;

  // The mean of 128 cycles in RECENTRE and of 256 in CALIBRATE, and its change from I before the
  // step, positive the way the step went. Each bound is one sum with the change's own terms, so
  // that no comparison waits for the change.
  assign mean            = (state == RECENTRE) ? sum[22:7] : sum[23:8];
  assign ratio_measured  = direction_up ? ratio_up : ratio_down;
  assign level_high      = direction_up ? i_pre : mean;
  assign level_low       = direction_up ? mean : i_pre;
  assign change          = $signed({1'b0, level_high}) - $signed({1'b0, level_low});
  // each the sign bit of one sum
  assign below_half      = 1'((20'(2 * 20'(level_high)) - 20'(2 * 20'(level_low)) - 20'(ratio_measured)) >> 19);
  assign above_double    = 1'((20'(2 * 20'(ratio_measured)) - 20'(level_high) + 20'(level_low)) >> 19);
  assign below_low       = 1'((20'(level_high) - 20'(level_low) - 20'(CAL_LOW)) >> 19);
  assign below_high      = 1'((20'(level_high) - 20'(level_low) - 20'(CAL_HIGH)) >> 19);
  assign accept_recentre = !change[16] && !below_half && !above_double;
  assign accept_cal      = !below_low && below_high;
  assign averaged        = (state == RECENTRE) ? (count_e >= RECENTRE_FIRST && count_e < RECENTRE_LAST)
                                               : (count_e >= CAL_FIRST && count_e < CAL_LAST);

  // Gear 1 sums I over the last eight cycles of each window, and gear 2 starts from their mean
  // rather than from wherever gear 1's limit cycle left I. The windows restart with the state,
  // so the count gives the place in the window.
  logic        mean_start;
  logic [15:0] gear1_mean;

  assign mean_start = state == TRACK1 && count_e[5:0] == 6'd56;
  assign gear1_mean = 16'((19'(sum[18:0]) + 19'(integral_filter)) >> 3);

  // sequencer, filters and band search
  logic accumulate;
  logic [15:0] base;
  logic lose;
  logic ratio_store;
  logic step_up;

  // The sequencer is built once for each outcome of early, which then picks one next state, so
  // that early meets the registers through a multiplexer. The detector's latch passes its
  // decision half a period after the rising edge, which leaves too little time for the
  // sequencer's own depth.
  /* verilator lint_off VARHIDDEN */
  for (genvar outcome = 0; outcome < 2; outcome++) begin : decided
    localparam logic sampled = 1'(outcome);

    logic accumulate;
    logic [15:0] acq_integral_next;
    logic [5:0] acq_mark_next;
    logic [6:0] acq_next;
    logic acq_strayed_next;
    logic [12:0] acq_total_down_next;
    logic [12:0] acq_total_up_next;
    logic [7:0] acq_upper_next;
    logic [12:0] acq_window_sum_next;
    logic [15:0] base;
    logic cal_done_next;
    logic cal_fail_next;
    logic [12:0] code_total;
    logic [13:0] count_next;
    logic filter_on;
    logic handover;
    logic [15:0] handover_integral;
    logic [15:0] handover_scaled;
    logic [15:0] integral_next;
    logic load_trk;
    logic locked_next;
    logic lose;
    logic [7:0] losses_next;
    logic miss;
    logic [2:0] phase_next;
    logic [6:0] pvt_next;
    logic ratio_store;
    logic relock_next;
    logic [1:0] retries_next;
    logic [6:0] rounded;
    logic [9:0] sd_acc_next;
    logic search_start;
    logic second_next;
    logic settled;
    logic start;
    logic [3:0] state_next;
    logic step;
    logic step_pending_next;
    logic step_up;
    logic strayed;
    logic timeout;
    logic [12:0] total_ordinary;
    logic [6:0] trk_load;
    logic [6:0] trk_next;
    logic up;
    logic [5:0] whole;
    logic window_clear;

    assign code_total        = sampled ? code_total_up : code_total_down;
    assign acq_upper_next      = sampled ? acq_integral_up[15:8] : acq_integral_down[15:8];
    assign total_ordinary      = window_end ? 13'd0 : code_total;
    assign acq_total_up_next   = total_ordinary + 13'(code_above(acq_upper_next)) + 13'd32;
    assign acq_total_down_next = total_ordinary + 13'(code_below(acq_upper_next)) + 13'd32;
    assign rounded       = sampled ? acq_total_up[12:6] : acq_total_down[12:6];
    assign handover_scaled   = sampled ? 16'(product >>> 6) : 16'(product_down >>> 6);
    assign handover_integral = INTEGRAL_CENTRE + handover_scaled;

    always @* begin
      state_next        = state;
      count_next        = count_e;
      locked_next       = locked;
      cal_fail_next     = cal_fail;
      cal_done_next     = cal_done;
      relock_next       = relock;
      retries_next      = retries;
      losses_next       = losses;
      pvt_next          = pvt_code;
      acq_next          = acq_code;
      trk_next          = trk_code;
      integral_next     = integral;
      acq_integral_next = acq_integral;
      sd_acc_next       = '0;
      acq_mark_next     = acq_mark_e;
      acq_window_sum_next = '0;
      acq_strayed_next  = 1'b0;
      window_clear      = 1'b0;
      phase_next        = phase_e;
      second_next       = second;
      step_pending_next = 1'b0;

      start        = 1'b0;
      search_start = 1'b0;
      lose         = 1'b0;
      filter_on    = 1'b0;
      load_trk     = 1'b0;
      trk_load     = '0;
      handover     = 1'b0;
      step         = 1'b0;
      accumulate   = 1'b0;
      ratio_store  = 1'b0;
      step_up      = 1'b0;
      timeout      = 1'b0;
      strayed      = 1'b0;
      settled      = 1'b0;
      miss         = 1'b0;
      up           = 1'b0;
      base         = integral_filter;
      whole        = integral_filter[15:10];

      if (!enable) begin
        state_next  = OFF;
        locked_next = 1'b0;
      end else if (manual) begin
        state_next        = MANUAL;
        locked_next       = 1'b0;
        pvt_next          = preset_pvt;
        acq_next          = preset_acq;
        load_trk          = 1'b1;
        trk_load          = preset_trk;
        integral_next     = code_integral(preset_trk);
        acq_integral_next = code_integral(preset_acq);
      end else begin
        case (state)
          OFF: begin
            state_next = SETTLE;
            count_next = '0;
          end

          SETTLE: begin
            count_next = count_e + 14'd1;
            if (32'(count_e) >= BIAS_CYCLES - 1)
              start = 1'b1;
          end

          MANUAL: start = 1'b1;

          TRACK1, TRACK2, RECENTRE, CALIBRATE: begin
            filter_on     = 1'b1;
            integral_next = integral_filter;

            case (state)
              TRACK2: begin
                count_next = locked ? 14'd0 : count_e + 14'd1;
                if (rail || (!locked && count_e == ACQUIRE_LAST) || (locked && (one_sided || mon_flag))) begin
                  lose = 1'b1;
                end else if (lock_ready && !locked) begin
                  locked_next = 1'b1;
                end else if (locked && cal_en && !cal_done && (cal_up_fits || cal_down_fits)) begin
                  // Up first from floor(I) of 32 or more, unless only the other way fits. Where
                  // neither fits, at an acquisition rail, calibration waits here with re-centring
                  // live until drift has brought I to where a step fits.
                  state_next  = CALIBRATE;
                  second_next = 1'b0;
                  step        = 1'b1;
                  step_up     = cal_up_fits && (whole >= 6'd32 || !cal_down_fits);
                end else if (recentre_en && 7'(whole) > 7'd32 + window_half && acq_code < CODE_TOP) begin
                  state_next = RECENTRE;
                  step       = 1'b1;
                  step_up    = 1'b1;
                end else if (recentre_en && window_half < 7'd32 && 7'(whole) < 7'd32 - window_half && acq_code > 7'd0) begin
                  state_next = RECENTRE;
                  step       = 1'b1;
                  step_up    = 1'b0;
                end
              end

              TRACK1: begin
                count_next = count_e + 14'd1;
                accumulate = 1'b1;
                if (window_end && good && !gear1_fixed) begin
                  state_next    = TRACK2;
                  integral_next = gear1_mean;
                end else if (15'(count_e) + 15'd1 >= 15'(gear1_cycles)) begin
                  state_next = TRACK2;
                end
              end

              RECENTRE: begin
                count_next = count_e + 14'd1;
                accumulate = averaged;
                if (rail || (locked && (one_sided || mon_flag))) begin
                  lose = 1'b1;
                end else if (count_e == RECENTRE_LAST) begin
                  ratio_store = accept_recentre;
                  state_next  = TRACK2;
                end
              end

              default: begin
                count_next = count_e + 14'd1;
                accumulate = averaged;
                if (locked && (one_sided || mon_flag)) begin
                  lose = 1'b1;
                end else if (count_e == CAL_LAST) begin
                  ratio_store = accept_cal;
                  if (second) begin
                    state_next    = TRACK2;
                    cal_done_next = 1'b1;
                  end else begin
                    second_next = 1'b1;
                    step        = 1'b1;
                    step_up     = !direction_up;
                  end
                end
              end
            endcase

            // An acquisition step is decided here and taken on the next edge, where the bank
            // code and I move together.
            if (step && !lose) begin
              count_next        = '0;
              step_pending_next = 1'b1;
            end
            if (step_pending && !lose) begin
              if (pending_up)
                acq_next = (acq_code == CODE_TOP) ? CODE_TOP : acq_code + 7'd1;
              else
                acq_next = (acq_code == 7'd0) ? 7'd0 : acq_code - 7'd1;
            end
          end

          ACQUIRE: begin
            count_next        = count_e + 14'd1;
            acq_integral_next = sampled ? acq_integral_up : acq_integral_down;
            whole             = sampled ? whole_up : whole_down;
            acq_next          = sampled ? acq_up : acq_down;
            acq_window_sum_next = window_end ? 13'd0 : code_total;
            strayed           = sampled ? strayed_up : strayed_down;
            acq_strayed_next  = window_end ? 1'b0 : strayed;

            timeout = (count_e == ACQUIRE_LAST);
            if (window_end) begin
              settled = (changes_total >= 7'(lock_changes)) && !strayed && gap_ok;
              acq_mark_next = whole;
            end

            // the bank code averaged over the window, because the integral's own mean sits
            // about 3/8 code above the centring code (floor plus quarter-code steps)
            if (settled || timeout) begin
              up   = (rounded > CODE_CENTRE);
              miss = timeout || (rounded < ACQUIRE_LOW) || (rounded > ACQUIRE_HIGH);
              if (relock) begin
                if (timeout)
                  search_start = 1'b1;
                else
                  handover = 1'b1;
              end else if (!miss) begin
                handover = 1'b1;
              end else if ((up && pvt_code == PVT_TOP) || (!up && pvt_code == 7'd0)) begin
                state_next    = FAIL;
                cal_fail_next = 1'b1;
              end else if (retries < ACQUIRE_RETRIES) begin
                pvt_next          = up ? pvt_code + 7'd1 : pvt_code - 7'd1;
                retries_next      = retries + 2'd1;
                acq_integral_next = INTEGRAL_CENTRE;
                acq_next          = CODE_CENTRE;
                acq_mark_next     = 6'd32;
                acq_window_sum_next = '0;
                acq_strayed_next  = 1'b0;
                count_next        = '0;
                window_clear      = 1'b1;
              end else if (timeout) begin
                state_next    = FAIL;
                cal_fail_next = 1'b1;
              end else begin
                handover = 1'b1;
              end

              // hand-over to tracking
              if (handover) begin
                integral_next = handover_integral;
                acq_next      = rounded;
                load_trk      = 1'b1;
                trk_load      = {1'b0, handover_integral[15:10]};
                state_next    = (gear1_cycles != 12'd0) ? TRACK1 : TRACK2;
                count_next    = '0;
              end
            end
          end

          SEARCH: begin
            count_next = count_e + 14'd1;
            if (count_end || divide_done) begin
              phase_next = phase_e + 3'd1;
              count_next = '0;
            end
            if (divide_done)
              pvt_next = pvt_divided;
            if (count_end_c) begin
              if (move_down)
                pvt_next = (pvt_code == 7'd0) ? 7'd0 : pvt_code - 7'd1;
              else if (move_up)
                pvt_next = (pvt_code == PVT_TOP) ? PVT_TOP : pvt_code + 7'd1;
              state_next        = ACQUIRE;
              acq_integral_next = INTEGRAL_CENTRE;
              acq_next          = CODE_CENTRE;
            end
          end

          default: cal_fail_next = 1'b1;
        endcase
      end

      // losses and starts
      if (lose) begin
        locked_next = 1'b0;
        losses_next = (losses == 8'hff) ? losses : losses + 8'd1;
        if (relock) begin
          search_start = 1'b1;
        end else begin
          state_next        = ACQUIRE;
          relock_next       = 1'b1;
          count_next        = '0;
          acq_next          = acq_code;
          acq_integral_next = code_integral(acq_code);
          integral_next     = INTEGRAL_CENTRE;
          load_trk          = 1'b1;
          trk_load          = CODE_CENTRE;
        end
      end

      if (start) begin
        locked_next   = 1'b0;
        cal_fail_next = 1'b0;
        cal_done_next = 1'b0;
        relock_next   = 1'b0;
        retries_next  = '0;
        count_next    = '0;
        if (warm) begin
          pvt_next          = preset_pvt;
          acq_next          = preset_acq;
          load_trk          = 1'b1;
          trk_load          = preset_trk;
          integral_next     = code_integral(preset_trk);
          acq_integral_next = code_integral(preset_acq);
          state_next        = (gear1_cycles != 12'd0) ? TRACK1 : TRACK2;
        end else begin
          search_start = 1'b1;
        end
      end

      if (search_start) begin
        state_next        = SEARCH;
        count_next        = '0;
        locked_next       = 1'b0;
        relock_next       = 1'b0;
        retries_next      = '0;
        pvt_next          = PVT_CENTRE;
        acq_next          = CODE_CENTRE;
        acq_integral_next = INTEGRAL_CENTRE;
        integral_next     = INTEGRAL_CENTRE;
        load_trk          = 1'b1;
        trk_load          = CODE_CENTRE;
      end

      if (locked_next)
        relock_next = 1'b0;

      // tracking code through the sigma-delta
      if (load_trk) begin
        trk_next = trk_load;
      end else if (filter_on) begin
        sd_acc_next = y[9:0];
        trk_next    = code_filter;
      end

      // A restart write is applied last, over the whole next state, because the bus arrives
      // late in the cycle: the state goes to SETTLE and everything else holds. Every register that
      // holds does so by its clock gate, which a restart turns off.
      if (restart) begin
        state_next        = SETTLE;
        count_next        = '0;
        locked_next       = 1'b0;
        sd_acc_next       = '0;
        step_pending_next = 1'b0;
        // the window goes on in SETTLE, and the change of state clears it in the lock detector
        window_clear      = 1'b0;
      end
    end

    // bank cells decoded before the choice, so that early meets the bank registers
    logic [63:0] acq_cells, trk_cells;
    logic [7:0]  pvt_cells;

    assign acq_cells = therm_cells(acq_next);
    assign trk_cells = therm_cells(trk_next);
    assign pvt_cells = pvt_map(pvt_next);
  end
  /* verilator lint_on VARHIDDEN */

  logic [63:0] acq_cells_next, trk_cells_next;
  logic [7:0]  pvt_cells_next;

  assign acq_cells_next = early ? decided[1].acq_cells : decided[0].acq_cells;
  assign trk_cells_next = early ? decided[1].trk_cells : decided[0].trk_cells;
  assign pvt_cells_next = early ? decided[1].pvt_cells : decided[0].pvt_cells;

  assign accumulate          = early ? decided[1].accumulate : decided[0].accumulate;
  assign acq_integral_next   = early ? decided[1].acq_integral_next : decided[0].acq_integral_next;
  assign acq_mark_next       = early ? decided[1].acq_mark_next : decided[0].acq_mark_next;
  assign acq_next            = early ? decided[1].acq_next : decided[0].acq_next;
  assign acq_strayed_next    = early ? decided[1].acq_strayed_next : decided[0].acq_strayed_next;
  assign acq_total_down_next = early ? decided[1].acq_total_down_next : decided[0].acq_total_down_next;
  assign acq_total_up_next   = early ? decided[1].acq_total_up_next : decided[0].acq_total_up_next;
  assign acq_window_sum_next = early ? decided[1].acq_window_sum_next : decided[0].acq_window_sum_next;
  assign base                = early ? decided[1].base : decided[0].base;
  assign cal_done_next       = early ? decided[1].cal_done_next : decided[0].cal_done_next;
  assign cal_fail_next       = early ? decided[1].cal_fail_next : decided[0].cal_fail_next;
  assign count_next          = early ? decided[1].count_next : decided[0].count_next;
  assign integral_next       = early ? decided[1].integral_next : decided[0].integral_next;
  assign locked_next         = early ? decided[1].locked_next : decided[0].locked_next;
  assign lose                = early ? decided[1].lose : decided[0].lose;
  assign losses_next         = early ? decided[1].losses_next : decided[0].losses_next;
  assign phase_next          = early ? decided[1].phase_next : decided[0].phase_next;
  assign pvt_next            = early ? decided[1].pvt_next : decided[0].pvt_next;
  assign ratio_store         = early ? decided[1].ratio_store : decided[0].ratio_store;
  assign relock_next         = early ? decided[1].relock_next : decided[0].relock_next;
  assign retries_next        = early ? decided[1].retries_next : decided[0].retries_next;
  assign sd_acc_next         = early ? decided[1].sd_acc_next : decided[0].sd_acc_next;
  assign second_next         = early ? decided[1].second_next : decided[0].second_next;
  assign state_next          = early ? decided[1].state_next : decided[0].state_next;
  assign step_pending_next   = early ? decided[1].step_pending_next : decided[0].step_pending_next;
  assign step_up             = early ? decided[1].step_up : decided[0].step_up;
  assign trk_next            = early ? decided[1].trk_next : decided[0].trk_next;
  assign window_clear        = early ? decided[1].window_clear : decided[0].window_clear;

  assign lock_rise = locked_next && !locked;

  // Clock gates. Each enable covers every cycle in which a register of its group can change,
  // and the group holds otherwise, so that most registers need no hold multiplexer.
  logic clk_hold, clk_ctrl, clk_gains, clk_preset, clk_lockcfg, clk_search, clk_ratio_up, clk_ratio_down;
  logic clk_phase, clk_mark, clk_divider, clk_steps, clk_error, clk_jump;
  logic clk_acquire, clk_step, clk_sum, clk_bus;
  logic acquire_enable;

  assign acquire_enable = (state == SETTLE || state == SEARCH || state == ACQUIRE || state == MANUAL ||
                           (enable && manual) || lose || step_pending) && !restart;

  pucon_clock_gate gate_hold (.clk(clk_ref), .enable(!restart), .gated(clk_hold));
  pucon_clock_gate gate_ctrl (.clk(clk_ref), .enable(write_ctrl), .gated(clk_ctrl));
  pucon_clock_gate gate_gains (.clk(clk_ref), .enable(write_gains), .gated(clk_gains));
  pucon_clock_gate gate_preset (.clk(clk_ref), .enable(write_preset), .gated(clk_preset));
  pucon_clock_gate gate_lockcfg (.clk(clk_ref), .enable(write_lockcfg), .gated(clk_lockcfg));
  pucon_clock_gate gate_search (.clk(clk_ref), .enable(write_search), .gated(clk_search));
  pucon_clock_gate gate_ratio_up (
      .clk   (clk_ref),
      .enable(write_recentre || (ratio_store && direction_up && !restart)),
      .gated (clk_ratio_up)
  );
  pucon_clock_gate gate_ratio_down (
      .clk   (clk_ref),
      .enable(write_recentre || (ratio_store && !direction_up && !restart)),
      .gated (clk_ratio_down)
  );
  pucon_clock_gate gate_phase (.clk(clk_ref), .enable(searching), .gated(clk_phase));
  pucon_clock_gate gate_mark (.clk(clk_ref), .enable(load_mark), .gated(clk_mark));
  pucon_clock_gate gate_divider (.clk(clk_ref), .enable(load_divider), .gated(clk_divider));
  pucon_clock_gate gate_steps (.clk(clk_ref), .enable(load_steps), .gated(clk_steps));
  pucon_clock_gate gate_error (.clk(clk_ref), .enable(load_error), .gated(clk_error));
  pucon_clock_gate gate_jump (.clk(clk_ref), .enable(load_jump), .gated(clk_jump));
  pucon_clock_gate gate_acquire (.clk(clk_ref), .enable(acquire_enable), .gated(clk_acquire));
  // The step's direction and I before it are kept on the edge that takes the step, from flops
  // that the decision loads, so that these gates wait on no decision.
  pucon_clock_gate gate_step (.clk(clk_ref), .enable(step_pending && !restart), .gated(clk_step));
  pucon_clock_gate gate_sum (.clk(clk_ref), .enable((accumulate || step_pending) && !restart), .gated(clk_sum));
  pucon_clock_gate gate_bus (.clk(clk_ref), .enable(setup || pready), .gated(clk_bus));

  // registers on the running clock
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state        <= OFF;
      gear2        <= 1'b0;
      fresh        <= 1'b0;
      count        <= '0;
      locked       <= 1'b0;
      dco_en       <= 1'b0;
      sd_acc       <= '0;
      step_pending <= 1'b0;
      pending_up   <= 1'b0;
      second       <= 1'b0;
      fb_last      <= '0;
      early_held   <= 1'b0;
    end else begin
      state        <= state_next;
      gear2        <= (state_next == TRACK2);
      fresh        <= (state_next != state);
      count        <= count_next;
      locked       <= locked_next;
      dco_en       <= (state_next != OFF);
      sd_acc       <= sd_acc_next;
      step_pending <= step_pending_next;
      pending_up   <= step_up;
      second       <= second_next;
      fb_last      <= fb_sync;
      early_held   <= early;
    end
  end

  // tracking code and sequencer flags, held through a restart
  always_ff @(posedge clk_hold or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cal_fail <= 1'b0;
      cal_done <= 1'b0;
      relock   <= 1'b0;
      losses   <= '0;
      trk_code <= PRESET_TRK_RESET;
      integral <= TRK_INTEGRAL_RESET;
      trk      <= therm_cells(PRESET_TRK_RESET);
    end else begin
      cal_fail <= cal_fail_next;
      cal_done <= cal_done_next;
      relock   <= relock_next;
      losses   <= losses_next;
      trk_code <= trk_next;
      integral <= integral_next;
      trk      <= trk_cells_next;
    end
  end

  // configuration, each register clocked by a write to it
  always_ff @(posedge clk_ctrl or negedge rst_sync_n)
    if (!rst_sync_n) ctrl <= CTRL_RESET[7:0];
    else             ctrl <= pwdata[7:0];

  always_ff @(posedge clk_gains or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      gains    <= GAINS_RESET[27:0];
      kp_gear2 <= kp_value(GAINS_RESET[2:0], GAINS_RESET[3]);
      ki_gear2 <= ki_value(GAINS_RESET[7:4]);
      kp_gear1 <= kp_value(GAINS_RESET[10:8], GAINS_RESET[11]);
      ki_gear1 <= ki_value(GAINS_RESET[15:12]);
    end else begin
      gains    <= pwdata[27:0];
      kp_gear2 <= kp_value(pwdata[2:0], pwdata[3]);
      ki_gear2 <= ki_value(pwdata[7:4]);
      kp_gear1 <= kp_value(pwdata[10:8], pwdata[11]);
      ki_gear1 <= ki_value(pwdata[15:12]);
    end
  end

  always_ff @(posedge clk_preset or negedge rst_sync_n)
    if (!rst_sync_n) preset <= PRESET_RESET[22:0] & 23'h7f7f7f;
    else             preset <= pwdata[22:0] & 23'h7f7f7f;

  always_ff @(posedge clk_lockcfg or negedge rst_sync_n)
    if (!rst_sync_n) lockcfg <= LOCKCFG_RESET[29:0] & 30'h3f0f3f3f;
    else             lockcfg <= pwdata[29:0] & 30'h3f0f3f3f;

  always_ff @(posedge clk_search or negedge rst_sync_n)
    if (!rst_sync_n) search <= SEARCH_RESET[7:0];
    else             search <= pwdata[7:0];

  // ratios, written by the bus, which takes precedence, and by the measurements
  always_ff @(posedge clk_ratio_up or negedge rst_sync_n)
    if (!rst_sync_n) ratio_up <= RECENTRE_RESET[15:0];
    else             ratio_up <= write_recentre ? pwdata[15:0] : change[15:0];

  always_ff @(posedge clk_ratio_down or negedge rst_sync_n)
    if (!rst_sync_n) ratio_down <= RECENTRE_RESET[31:16];
    else             ratio_down <= write_recentre ? pwdata[31:16] : change[15:0];

  // band search
  always_ff @(posedge clk_phase or negedge rst_sync_n)
    if (!rst_sync_n) phase <= COUNT_A;
    else             phase <= phase_next;

  // the first sample of a count, the count, and its error
  always_ff @(posedge clk_mark or negedge rst_sync_n)
    if (!rst_sync_n) mark <= '0;
    else             mark <= (phase == DIVIDE_A || phase == DIVIDE_B) ? search_error
                                : (count_e == SEARCH_SETTLE) ? fb_sync : counted;

  // while C counts its threshold, and after A and B the magnitude, the dividend and one
  // quotient bit a cycle
  always_ff @(posedge clk_divider or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      quotient  <= '0;
      remainder <= '0;
      negative  <= 1'b0;
    end else if (phase == COUNT_C) begin
      quotient  <= (count_e == 14'd0) ? {step_size[16:5], 9'd0} : {quotient[19:0], quotient_bit};
      remainder <= (count_e == 14'd0) ? 17'd0 : remainder_bit;
    end else if (count_e == SEARCH_MAGNITUDE) begin
      quotient  <= 21'(search_magnitude);
      remainder <= '0;
      negative  <= mark[15];
    end else if (count_e == SEARCH_DIVIDEND) begin
      quotient  <= dividend;
      remainder <= '0;
    end else begin
      quotient  <= {quotient[19:0], quotient_bit};
      remainder <= remainder_bit;
    end
  end

  // the default step at the end of counts A and B, and the measured one after B
  always_ff @(posedge clk_steps or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      step_codes <= 6'd1;
      step_size  <= '0;
    end else if (phase == DIVIDE_B) begin
      step_codes <= 6'(jump[7] ? -jump : jump);
      step_size  <= 17'(difference[17] ? -difference : difference);
    end else begin
      step_codes <= 6'd1;
      step_size  <= 17'(search);
    end
  end

  always_ff @(posedge clk_error or negedge rst_sync_n)
    if (!rst_sync_n) error_a <= '0;
    else             error_a <= $signed(mark);

  always_ff @(posedge clk_jump or negedge rst_sync_n)
    if (!rst_sync_n) jump <= '0;
    else             jump <= 8'($signed({1'b0, pvt_divided}) - $signed({1'b0, pvt_code}));

  // band codes and the acquisition gear
  always_ff @(posedge clk_acquire or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      retries        <= '0;
      pvt_code       <= PRESET_PVT_RESET;
      acq_code       <= PRESET_ACQ_RESET;
      acq_integral   <= ACQ_INTEGRAL_RESET;
      pvt            <= pvt_map(PRESET_PVT_RESET);
      acq            <= therm_cells(PRESET_ACQ_RESET);
      acq_mark       <= '0;
      acq_window_sum <= '0;
      acq_strayed    <= 1'b0;
      acq_total_up   <= '0;
      acq_total_down <= '0;
      fb_target      <= '0;
      gap_ok         <= 1'b0;
    end else begin
      retries        <= retries_next;
      pvt_code       <= pvt_next;
      acq_code       <= acq_next;
      acq_integral   <= acq_integral_next;
      pvt            <= pvt_cells_next;
      acq            <= acq_cells_next;
      acq_mark       <= acq_mark_next;
      acq_window_sum <= acq_window_sum_next;
      acq_strayed    <= acq_strayed_next;
      acq_total_up   <= acq_total_up_next;
      acq_total_down <= acq_total_down_next;
      fb_target      <= (window_start ? fb_last : fb_target) + 16'd1;
      gap_ok         <= (fb_moved < 16'd3);
    end
  end

  // re-centring and calibration: the step's direction and I before it, and the sum of I
  always_ff @(posedge clk_step or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      direction_up <= 1'b0;
      i_pre        <= '0;
    end else begin
      direction_up <= pending_up;
      i_pre        <= integral;
    end
  end

  always_ff @(posedge clk_sum or negedge rst_sync_n)
    if (!rst_sync_n) sum <= '0;
    else             sum <= step_pending ? 24'd0 : mean_start ? 24'(base) : sum + 24'(base);

  // apb, clocked in the setup phase and the cycle after it
  always_ff @(posedge clk_bus or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      prdata  <= '0;
      pready  <= 1'b0;
      pslverr <= 1'b0;
    end else begin
      prdata  <= (setup && !pwrite && !bus_error) ? read_data : '0;
      pready  <= setup;
      pslverr <= setup && bus_error;
    end
  end

endmodule
