module pucon_ctrl #(
    parameter logic [31:0] CTRL_RESET     = 32'h0000_0099,
    parameter logic [31:0] GAINS_RESET    = 32'h0800_328d,
    parameter logic [31:0] PRESET_RESET   = 32'h0020_2028,
    parameter logic [31:0] RECENTRE_RESET = 32'h7000_7000,
    parameter logic [31:0] LOCKCFG_RESET  = 32'h0834_0208,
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
  localparam logic [13:0] DIVIDE_BITS     = 14'd24;
  localparam logic [13:0] ACQUIRE_LAST    = 14'd16383;
  localparam logic [15:0] ACQUIRE_KI      = 16'd256;
  localparam logic [6:0]  ACQUIRE_LOW     = 7'd28;
  localparam logic [6:0]  ACQUIRE_HIGH    = 7'd36;
  localparam logic [1:0]  ACQUIRE_RETRIES = 2'd2;
  localparam logic [13:0] RECENTRE_AVERAGE = 14'd128;
  localparam logic [13:0] RECENTRE_LAST   = 14'd255;
  localparam logic [13:0] CAL_SETTLE      = 14'd512;
  localparam logic [13:0] CAL_LAST        = 14'd767;
  localparam logic signed [17:0] CAL_LOW  = 18'sd4096;
  localparam logic signed [17:0] CAL_HIGH = 18'sd61440;

  function automatic logic [6:0] limit_code(input logic [6:0] code, input logic [6:0] top);
    return (code > top) ? top : code;
  endfunction

  function automatic logic [15:0] code_integral(input logic [6:0] code);
    return (code > 7'd63) ? 16'hfc00 : {code[5:0], 10'd0};
  endfunction

  function automatic logic [63:0] therm_cells(input logic [6:0] code);
    return ~({64{1'b1}} << code);
  endfunction

  function automatic logic [7:0] pvt_map(input logic [6:0] code);
    logic [6:0] limited;
    limited = limit_code(code, PVT_TOP);
    return {~(4'b1111 << limited[6:4]), limited[3:0]};
  endfunction

  function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
    logic [15:0] value;
    value[15] = gray[15];
    for (int i = 14; i >= 0; i--)
      value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  function automatic logic signed [15:0] count_error(input logic [15:0] counted, input logic [11:0] cycles,
                                                     input logic [11:0] limit, input int shift);
    logic signed [17:0] error;
    error = $signed({2'b00, counted}) - $signed({6'b0, cycles});
    if (error > $signed({6'b0, limit}))
      error = $signed({6'b0, limit});
    else if (error < -$signed({6'b0, limit}))
      error = -$signed({6'b0, limit});
    return 16'(error <<< shift);
  endfunction

  function automatic logic [15:0] abs16(input logic signed [15:0] value);
    return value[15] ? 16'(-value) : value;
  endfunction

  localparam logic [6:0] PRESET_PVT_RESET = limit_code(PRESET_RESET[6:0], PVT_TOP);
  localparam logic [6:0] PRESET_ACQ_RESET = limit_code(PRESET_RESET[14:8], CODE_TOP);
  localparam logic [6:0] PRESET_TRK_RESET = limit_code(PRESET_RESET[22:16], CODE_TOP);
  localparam logic [15:0] TRK_INTEGRAL_RESET = code_integral(PRESET_TRK_RESET);
  localparam logic [15:0] ACQ_INTEGRAL_RESET = code_integral(PRESET_ACQ_RESET);

  logic [1:0] reset_sync;
  logic       rst_sync_n;

  // configuration
  logic [7:0]  ctrl, ctrl_next;
  logic [27:0] gains, gains_next;
  logic [22:0] preset, preset_next;
  logic [31:0] recentre, recentre_next;
  logic [29:0] lockcfg, lockcfg_next;
  logic [7:0]  search, search_next;

  // sequencer
  logic [3:0]  state, state_next;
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

  // lock windows
  logic        early_last;
  logic [5:0]  window, window_next;
  logic [6:0]  changes, changes_next;
  logic        in_range, in_range_next;
  logic [3:0]  good_windows, good_next;
  logic [3:0]  bad_windows, bad_next;
  logic [5:0]  acq_mark, acq_mark_next;
  logic [12:0] acq_window_sum, acq_window_sum_next;
  logic        acq_strayed, acq_strayed_next;
  logic [15:0] gap, gap_mark;
  logic signed [15:0] gap_change;

  // band search
  logic [2:0]         phase, phase_next;
  logic [15:0]        mark, mark_next;
  logic signed [15:0] error_a, error_a_next;
  logic signed [7:0]  jump, jump_next;
  logic [5:0]         step_codes, step_codes_next;
  logic [16:0]        step_size, step_size_next;
  logic [23:0]        quotient, quotient_next;
  logic [23:0]        remainder, remainder_next;
  logic [16:0]        denominator, denominator_next;
  logic               negative, negative_next;

  // re-centring and calibration
  logic        direction_up, direction_next;
  logic        second, second_next;
  logic [15:0] i_pre, i_pre_next;
  logic [23:0] sum, sum_next;

  // monitor
  logic [15:0] fb_gray;
  logic        fb_ref_lost;
  logic [15:0] gray_meta, gray_sync;
  logic [15:0] fb_sync;
  logic [15:0] ref_count;
  logic [15:0] d0;
  logic        armed;
  logic        ref_lost;
  logic [1:0]  lost_sync;
  logic [15:0] freq_mark;
  logic [16:0] freq_err;
  logic signed [15:0] slip;
  logic        lock_rise;

  // apb
  logic        setup;
  logic        write;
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
  logic [5:0]  lock_changes, loss_changes, margin;
  logic [3:0]  lock_windows, loss_windows;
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
  assign ratio_up     = recentre[15:0];
  assign ratio_down   = recentre[31:16];
  assign lock_changes = lockcfg[5:0];
  assign loss_changes = lockcfg[13:8];
  assign lock_windows = lockcfg[19:16];
  assign loss_windows = lockcfg[23:20];
  assign margin       = lockcfg[29:24];
  assign preset_pvt   = limit_code(preset[6:0], PVT_TOP);
  assign preset_acq   = limit_code(preset[14:8], CODE_TOP);
  assign preset_trk   = limit_code(preset[22:16], CODE_TOP);
  // one window half width from the larger ratio, so that a step either way lands at least
  // 8 codes inside the far edge whichever ratio is the larger
  assign ratio_wide   = (ratio_up[15:10] > ratio_down[15:10]) ? ratio_up[15:10] : ratio_down[15:10];
  assign window_half  = (7'(ratio_wide) + 7'd10) >> 1;

  // feedback counter
  pucon_fb_count feedback (
      .fb_clk    (fb_clk),
      .rst_n     (rst_n),
      .ref_phase (ref_count[2]),
      .count_gray(fb_gray),
      .ref_lost  (fb_ref_lost)
  );

  assign fb_sync = gray_to_binary(gray_sync);
  assign slip    = $signed(fb_sync - ref_count - d0);
  assign gap        = fb_sync - ref_count;
  assign gap_change = $signed(gap - gap_mark);

  // apb decode
  assign setup   = psel && !penable;
  assign write   = psel && penable && pready && pwrite && !pslverr;
  assign restart = write && (paddr == ADDR_CTRL) && pwdata[8];
  assign bus_error = (paddr[1:0] != 2'd0) || (paddr[5:2] > 4'd10) || (pwrite && paddr[5:2] >= 4'd6);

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

  // sequencer, filters and band search
  logic               window_end;
  logic [6:0]         changes_total;
  logic               in_range_total;
  logic               good, bad, rail;
  logic               start, search_start, lose, filter_on, load_trk, handover, step;
  logic               step_up, timeout, strayed, settled, miss, up, measured;
  logic [6:0]         trk_load;
  logic [15:0]        kp, ki;
  logic [15:0]        base;
  logic [5:0]         whole;
  logic [6:0]         rounded;
  logic [12:0]        code_total;
  logic signed [13:0] fraction;
  logic signed [27:0] fraction_scaled;
  logic signed [17:0] difference;
  logic signed [15:0] error;
  logic [15:0]        counted;
  logic [13:0]        cycles;
  logic [15:0]        ratio;
  logic [15:0]        mean;
  logic signed [17:0] change;
  logic [24:0]        remainder_shift;
  logic [6:0]         divided;
  logic signed [8:0]  pvt_moved;
  logic signed [17:0] y;
  logic [10:0]        sd_sum;
  logic signed [8:0]  code_sum;
  logic signed [17:0] acq_sum;
  logic signed [17:0] integral_sum;
  logic [22:0]        step_test;

  always @* begin
    state_next        = state;
    count_next        = count;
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
    acq_mark_next     = acq_mark;
    acq_window_sum_next = '0;
    acq_strayed_next  = 1'b0;
    good_next         = good_windows;
    bad_next          = bad_windows;
    phase_next        = phase;
    mark_next         = mark;
    error_a_next      = error_a;
    jump_next         = jump;
    step_codes_next   = step_codes;
    step_size_next    = step_size;
    quotient_next     = quotient;
    remainder_next    = remainder;
    denominator_next  = denominator;
    negative_next     = negative;
    direction_next    = direction_up;
    second_next       = second;
    i_pre_next        = i_pre;
    sum_next          = sum;
    recentre_next     = recentre;

    start        = 1'b0;
    search_start = 1'b0;
    lose         = 1'b0;
    filter_on    = 1'b0;
    load_trk     = 1'b0;
    trk_load     = '0;
    handover     = 1'b0;
    step         = 1'b0;
    step_up      = 1'b0;
    timeout      = 1'b0;
    strayed      = 1'b0;
    settled      = 1'b0;
    miss         = 1'b0;
    up           = 1'b0;
    measured     = 1'b0;
    kp           = '0;
    ki           = '0;
    base         = integral;
    whole        = '0;
    rounded      = '0;
    code_total   = '0;
    fraction     = '0;
    fraction_scaled = '0;
    difference   = '0;
    error        = '0;
    counted      = '0;
    cycles       = '0;
    ratio        = '0;
    mean         = '0;
    change       = '0;
    remainder_shift = '0;
    divided      = '0;
    pvt_moved    = '0;
    y            = '0;
    sd_sum       = '0;
    code_sum     = '0;
    acq_sum      = '0;
    integral_sum = '0;
    step_test    = '0;

    // lock window
    window_end    = (window == 6'd63);
    changes_total = changes + 7'(early ^ early_last);
    in_range_total  = in_range && (7'(margin) <= trk_code) && (7'(trk_code) + 7'(margin) <= CODE_TOP);
    if (window_end) begin
      window_next  = '0;
      changes_next = '0;
      in_range_next  = 1'b1;
    end else begin
      window_next  = window + 6'd1;
      changes_next = changes_total;
      in_range_next  = in_range_total;
    end
    good = (changes_total >= 7'(lock_changes)) && in_range_total;
    bad  = (changes_total < 7'(loss_changes));
    rail = (trk_code == 7'd0) || (trk_code == CODE_TOP);

    if (restart) begin
      state_next  = SETTLE;
      count_next  = '0;
      locked_next = 1'b0;
    end else if (!enable) begin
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
          count_next = count + 14'd1;
          if (32'(count) + 1 >= BIAS_CYCLES)
            start = 1'b1;
        end

        MANUAL: start = 1'b1;

        TRACK1, TRACK2, RECENTRE, CALIBRATE: begin
          filter_on = 1'b1;

          // gains: KP is 2^KP times 1.25 when its quarter bit is set, a shift and an add
          if (state == TRACK2) begin
            kp = 16'd64 << (($signed(gains[2:0]) > 3'sd2) ? 3'd6 : 3'(gains[2:0] + 3'd4));
            kp = kp + (gains[3] ? (kp >> 2) : 16'd0);
            ki = 16'd1024 >> ((gains[7:4] > 4'd10) ? 4'd10 : gains[7:4]);
          end else begin
            kp = 16'd64 << (($signed(gains[10:8]) > 3'sd2) ? 3'd6 : 3'(gains[10:8] + 3'd4));
            kp = kp + (gains[11] ? (kp >> 2) : 16'd0);
            ki = 16'd1024 >> ((gains[15:12] > 4'd10) ? 4'd10 : gains[15:12]);
          end

          // integral path
          integral_sum = early ? $signed({2'b00, integral}) + $signed({2'b00, ki})
                               : $signed({2'b00, integral}) - $signed({2'b00, ki});
          if (integral_sum < 0)
            integral_next = '0;
          else if (integral_sum > 18'sd65535)
            integral_next = 16'hffff;
          else
            integral_next = integral_sum[15:0];
          base  = integral_next;
          whole = base[15:10];

          case (state)
            TRACK2: begin
              count_next = locked ? 14'd0 : count + 14'd1;
              if (window_end) begin
                good_next = good ? ((good_windows == 4'd15) ? good_windows : good_windows + 4'd1) : 4'd0;
                bad_next  = bad ? ((bad_windows == 4'd15) ? bad_windows : bad_windows + 4'd1) : 4'd0;
              end
              if (rail || (!locked && count == ACQUIRE_LAST) ||
                  (locked && ((window_end && bad && 5'(bad_windows) + 5'd1 >= 5'(loss_windows)) || mon_flag))) begin
                lose = 1'b1;
              end else if (window_end && good && !locked && 5'(good_windows) + 5'd1 >= 5'(lock_windows)) begin
                locked_next = 1'b1;
              end else if (locked && cal_en && !cal_done) begin
                state_next  = CALIBRATE;
                second_next = 1'b0;
                step        = 1'b1;
                step_up     = (whole >= 6'd32);
              end else if (recentre_en && 7'(whole) > 7'd32 + window_half && acq_code < CODE_TOP) begin
                state_next = RECENTRE;
                step       = 1'b1;
                step_up    = 1'b1;
              end else if (recentre_en && 8'(whole) + 8'(window_half) < 8'd32 && acq_code > 7'd0) begin
                state_next = RECENTRE;
                step       = 1'b1;
                step_up    = 1'b0;
              end
            end

            TRACK1: begin
              count_next = count + 14'd1;
              if ((window_end && good && !gear1_fixed) || 15'(count) + 15'd1 >= 15'(gear1_cycles))
                state_next = TRACK2;
            end

            RECENTRE: begin
              count_next = count + 14'd1;
              if (count >= RECENTRE_AVERAGE)
                sum_next = sum + 24'(base);
              if (rail || (locked && mon_flag)) begin
                lose = 1'b1;
              end else if (count == RECENTRE_LAST) begin
                mean   = sum_next[22:7];
                ratio  = direction_up ? ratio_up : ratio_down;
                change = direction_up ? $signed({2'b00, i_pre}) - $signed({2'b00, mean})
                                      : $signed({2'b00, mean}) - $signed({2'b00, i_pre});
                if (change >= 0 && 19'(change) * 2 >= 19'(ratio) && 19'(change) <= 19'(ratio) * 2) begin
                  if (direction_up)
                    recentre_next[15:0] = change[15:0];
                  else
                    recentre_next[31:16] = change[15:0];
                end
                state_next = TRACK2;
              end
            end

            default: begin
              count_next = count + 14'd1;
              if (count >= CAL_SETTLE)
                sum_next = sum + 24'(base);
              if (locked && mon_flag) begin
                lose = 1'b1;
              end else if (count == CAL_LAST) begin
                mean   = sum_next[23:8];
                change = direction_up ? $signed({2'b00, i_pre}) - $signed({2'b00, mean})
                                      : $signed({2'b00, mean}) - $signed({2'b00, i_pre});
                if (change >= CAL_LOW && change < CAL_HIGH) begin
                  if (direction_up)
                    recentre_next[15:0] = change[15:0];
                  else
                    recentre_next[31:16] = change[15:0];
                end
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

          // acquisition step, with I moved back in the same cycle
          if (step && !lose) begin
            direction_next = step_up;
            i_pre_next     = base;
            sum_next       = '0;
            count_next     = '0;
            if (step_up) begin
              acq_next      = (acq_code == CODE_TOP) ? CODE_TOP : acq_code + 7'd1;
              integral_next = (base < ratio_up) ? 16'd0 : base - ratio_up;
            end else begin
              acq_next      = (acq_code == 7'd0) ? 7'd0 : acq_code - 7'd1;
              integral_next = (17'(base) + 17'(ratio_down) > 17'hffff) ? 16'hffff : base + ratio_down;
            end
          end
        end

        ACQUIRE: begin
          count_next = count + 14'd1;
          acq_sum = early ? $signed({2'b00, acq_integral}) + $signed({2'b00, ACQUIRE_KI})
                          : $signed({2'b00, acq_integral}) - $signed({2'b00, ACQUIRE_KI});
          if (acq_sum < 0)
            acq_integral_next = '0;
          else if (acq_sum > 18'sd65535)
            acq_integral_next = 16'hffff;
          else
            acq_integral_next = acq_sum[15:0];
          whole = acq_integral_next[15:10];
          code_sum = early ? $signed({3'b000, whole}) + 9'sd1 : $signed({3'b000, whole}) - 9'sd1;
          acq_next = (code_sum < 0) ? 7'd0 : (code_sum > 9'sd64) ? CODE_TOP : 7'(code_sum);
          code_total = acq_window_sum + 13'(acq_next);
          acq_window_sum_next = window_end ? 13'd0 : code_total;
          strayed = acq_strayed || ((whole > acq_mark) ? (whole - acq_mark > 6'd1) : (acq_mark - whole > 6'd1));
          acq_strayed_next = window_end ? 1'b0 : strayed;

          timeout = (count == ACQUIRE_LAST);
          if (window_end) begin
            settled = (changes_total >= 7'(lock_changes)) && !strayed &&
                      (gap_change >= -16'sd1) && (gap_change <= 16'sd1);
            acq_mark_next = whole;
          end

          // the bank code averaged over the window, because the integral's own mean sits
          // about 3/8 code above the centring code (floor plus quarter-code steps)
          if (settled || timeout) begin
            rounded = 7'((code_total + 13'd32) >> 6);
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
              window_next       = '0;
              changes_next      = '0;
              in_range_next       = 1'b1;
            end else if (timeout) begin
              state_next    = FAIL;
              cal_fail_next = 1'b1;
            end else begin
              handover = 1'b1;
            end

            // hand-over to tracking
            if (handover) begin
              fraction        = $signed({1'b0, code_total}) - $signed({1'b0, rounded, 6'd0});
              ratio           = fraction[13] ? ratio_down : ratio_up;
              fraction_scaled = fraction * $signed({1'b0, ratio});
              integral_next   = INTEGRAL_CENTRE + 16'(fraction_scaled >>> 6);
              acq_next        = rounded;
              load_trk        = 1'b1;
              trk_load        = {1'b0, integral_next[15:10]};
              state_next      = (gear1_cycles != 12'd0) ? TRACK1 : TRACK2;
              count_next      = '0;
            end
          end
        end

        SEARCH: begin
          count_next = count + 14'd1;
          case (phase)
            COUNT_A, COUNT_B, COUNT_C: begin
              cycles = (phase == COUNT_A) ? 14'd256 : (phase == COUNT_B) ? 14'd512 : 14'd1024;
              if (count == SEARCH_SETTLE)
                mark_next = fb_sync;
              if (count == SEARCH_SETTLE + cycles) begin
                counted    = fb_sync - mark;
                count_next = '0;
                case (phase)
                  COUNT_A: begin
                    error            = count_error(counted, 12'd256, 12'd511, 6);
                    error_a_next     = error;
                    quotient_next    = 24'(abs16(error)) + 24'(search[7:1]);
                    remainder_next   = '0;
                    denominator_next = 17'(search);
                    negative_next    = error[15];
                    phase_next       = DIVIDE_A;
                  end
                  COUNT_B: begin
                    error      = count_error(counted, 12'd512, 12'd1023, 5);
                    difference = 18'(error_a) - 18'(error);
                    measured   = (jump >= 8'sd16 || jump <= -8'sd16) && difference != 0 &&
                                 ((difference > 0) == (jump > 0));
                    if (measured) begin
                      step_codes_next = 6'(jump[7] ? -jump : jump);
                      step_size_next  = 17'(difference[17] ? -difference : difference);
                    end else begin
                      step_codes_next = 6'd1;
                      step_size_next  = 17'(search);
                    end
                    quotient_next    = 24'(abs16(error)) * 24'(step_codes_next) + 24'(step_size_next[16:1]);
                    remainder_next   = '0;
                    denominator_next = step_size_next;
                    negative_next    = error[15];
                    phase_next       = DIVIDE_B;
                  end
                  default: begin
                    error     = count_error(counted, 12'd1024, 12'd2047, 4);
                    step_test = 23'(abs16(error)) * 23'd2 * 23'(step_codes);
                    if (step_test > 23'(step_size)) begin
                      if (error[15])
                        pvt_next = (pvt_code == 7'd0) ? 7'd0 : pvt_code - 7'd1;
                      else
                        pvt_next = (pvt_code == PVT_TOP) ? PVT_TOP : pvt_code + 7'd1;
                    end
                    state_next        = ACQUIRE;
                    acq_integral_next = INTEGRAL_CENTRE;
                    acq_next          = CODE_CENTRE;
                  end
                endcase
              end
            end

            default: begin
              if (count == DIVIDE_BITS) begin
                divided   = (quotient > 24'd127) ? 7'd127 : quotient[6:0];
                pvt_moved = negative ? $signed({2'b00, pvt_code}) - $signed({2'b00, divided})
                                     : $signed({2'b00, pvt_code}) + $signed({2'b00, divided});
                pvt_next  = (pvt_moved < 0) ? 7'd0 : (pvt_moved > 9'sd79) ? PVT_TOP : 7'(pvt_moved);
                if (phase == DIVIDE_A) begin
                  jump_next  = 8'($signed({1'b0, pvt_next}) - $signed({1'b0, pvt_code}));
                  phase_next = COUNT_B;
                end else begin
                  phase_next = COUNT_C;
                end
                count_next = '0;
              end else begin
                // restoring division, one quotient bit a cycle
                remainder_shift = {remainder, quotient[23]};
                if (remainder_shift >= 25'(denominator)) begin
                  remainder_next = 24'(remainder_shift - 25'(denominator));
                  quotient_next  = {quotient[22:0], 1'b1};
                end else begin
                  remainder_next = remainder_shift[23:0];
                  quotient_next  = {quotient[22:0], 1'b0};
                end
              end
            end
          endcase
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
      phase_next        = COUNT_A;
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

    if (state_next != state) begin
      count_next   = '0;
      window_next  = '0;
      changes_next = '0;
      in_range_next  = 1'b1;
      good_next    = '0;
      bad_next     = '0;
      if (state_next == ACQUIRE)
        acq_mark_next = acq_integral_next[15:10];
    end
    if (locked_next)
      relock_next = 1'b0;

    // tracking code through the sigma-delta
    if (load_trk) begin
      trk_next = trk_load;
    end else if (filter_on) begin
      y = early ? $signed({2'b00, integral_next}) + $signed({2'b00, kp})
                : $signed({2'b00, integral_next}) - $signed({2'b00, kp});
      sd_sum      = 11'(sd_acc) + 11'(y[9:0]);
      sd_acc_next = sd_sum[9:0];
      code_sum    = 9'(y >>> 10) + 9'(sd_sum[10]);
      trk_next    = (code_sum < 0) ? 7'd0 : (code_sum > 9'sd64) ? CODE_TOP : 7'(code_sum);
    end
  end

  // register writes, which take precedence over the calibration's own update
  always @* begin
    ctrl_next    = ctrl;
    gains_next   = gains;
    preset_next  = preset;
    lockcfg_next = lockcfg;
    search_next  = search;
    if (write) begin
      case (paddr)
        ADDR_CTRL:     ctrl_next    = pwdata[7:0];
        ADDR_GAINS:    gains_next   = pwdata[27:0];
        ADDR_PRESET:   preset_next  = pwdata[22:0] & 23'h7f7f7f;
        ADDR_LOCKCFG:  lockcfg_next = pwdata[29:0] & 30'h3fff3f3f;
        ADDR_SEARCH:   search_next  = pwdata[7:0];
        default: ;
      endcase
    end
  end

  assign lock_rise = locked_next && !locked;

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ctrl         <= CTRL_RESET[7:0];
      gains        <= GAINS_RESET[27:0];
      preset       <= PRESET_RESET[22:0] & 23'h7f7f7f;
      recentre     <= RECENTRE_RESET;
      lockcfg      <= LOCKCFG_RESET[29:0] & 30'h3fff3f3f;
      search       <= SEARCH_RESET[7:0];

      state        <= OFF;
      count        <= '0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      cal_done     <= 1'b0;
      relock       <= 1'b0;
      retries      <= '0;
      losses       <= '0;
      dco_en       <= 1'b0;

      pvt_code     <= PRESET_PVT_RESET;
      acq_code     <= PRESET_ACQ_RESET;
      trk_code     <= PRESET_TRK_RESET;
      integral     <= TRK_INTEGRAL_RESET;
      acq_integral <= ACQ_INTEGRAL_RESET;
      sd_acc       <= '0;
      pvt          <= pvt_map(PRESET_PVT_RESET);
      acq          <= therm_cells(PRESET_ACQ_RESET);
      trk          <= therm_cells(PRESET_TRK_RESET);

      early_last   <= 1'b0;
      window       <= '0;
      changes      <= '0;
      in_range       <= 1'b1;
      good_windows <= '0;
      bad_windows  <= '0;
      acq_mark     <= '0;
      acq_window_sum <= '0;
      acq_strayed  <= 1'b0;
      gap_mark     <= '0;

      phase        <= COUNT_A;
      mark         <= '0;
      error_a      <= '0;
      jump         <= '0;
      step_codes   <= 6'd1;
      step_size    <= '0;
      quotient     <= '0;
      remainder    <= '0;
      denominator  <= '0;
      negative     <= 1'b0;

      direction_up <= 1'b0;
      second       <= 1'b0;
      i_pre        <= '0;
      sum          <= '0;

      gray_meta    <= '0;
      gray_sync    <= '0;
      ref_count    <= '0;
      d0           <= '0;
      armed        <= 1'b0;
      mon_flag     <= 1'b0;
      ref_lost     <= 1'b0;
      lost_sync    <= '0;
      freq_mark    <= '0;
      freq_err     <= '0;

      prdata       <= '0;
      pready       <= 1'b0;
      pslverr      <= 1'b0;
    end else begin
      ctrl         <= ctrl_next;
      gains        <= gains_next;
      preset       <= preset_next;
      recentre     <= (write && paddr == ADDR_RECENTRE) ? pwdata : recentre_next;
      lockcfg      <= lockcfg_next;
      search       <= search_next;

      state        <= state_next;
      count        <= count_next;
      locked       <= locked_next;
      cal_fail     <= cal_fail_next;
      cal_done     <= cal_done_next;
      relock       <= relock_next;
      retries      <= retries_next;
      losses       <= losses_next;
      dco_en       <= (state_next != OFF);

      pvt_code     <= pvt_next;
      acq_code     <= acq_next;
      trk_code     <= trk_next;
      integral     <= integral_next;
      acq_integral <= acq_integral_next;
      sd_acc       <= sd_acc_next;
      pvt          <= pvt_map(pvt_next);
      acq          <= therm_cells(acq_next);
      trk          <= therm_cells(trk_next);

      early_last   <= early;
      window       <= window_next;
      changes      <= changes_next;
      in_range       <= in_range_next;
      good_windows <= good_next;
      bad_windows  <= bad_next;
      acq_mark     <= acq_mark_next;
      acq_window_sum <= acq_window_sum_next;
      acq_strayed  <= acq_strayed_next;
      if (window_next == 6'd0)
        gap_mark <= gap;

      phase        <= phase_next;
      mark         <= mark_next;
      error_a      <= error_a_next;
      jump         <= jump_next;
      step_codes   <= step_codes_next;
      step_size    <= step_size_next;
      quotient     <= quotient_next;
      remainder    <= remainder_next;
      denominator  <= denominator_next;
      negative     <= negative_next;

      direction_up <= direction_next;
      second       <= second_next;
      i_pre        <= i_pre_next;
      sum          <= sum_next;

      // monitor
      gray_meta    <= fb_gray;
      gray_sync    <= gray_meta;
      ref_count    <= ref_count + 16'd1;
      lost_sync    <= {lost_sync[0], fb_ref_lost};
      if (lock_rise) begin
        d0       <= fb_sync - ref_count;
        armed    <= 1'b1;
        mon_flag <= 1'b0;
        ref_lost <= 1'b0;
      end else begin
        if ((armed && (slip >= 16'sd2 || slip <= -16'sd2)) || lost_sync[1])
          mon_flag <= 1'b1;
        if (lost_sync[1])
          ref_lost <= 1'b1;
      end
      if (ref_count[13:0] == 14'h3fff) begin
        freq_err  <= {1'b0, fb_sync - freq_mark} - 17'h4000;
        freq_mark <= fb_sync;
      end

      // apb
      prdata  <= (setup && !pwrite && !bus_error) ? read_data : '0;
      pready  <= setup;
      pslverr <= setup && bus_error;
    end
  end

endmodule
