`timescale 1ns/1ps

package tb_pucon_pkg;

  // one reference cycle of the PI law, with the integral counted in 2^-10
  task automatic pi_update(input bit early, input int gain_p, input int ki_inverse,
                           inout int integral, output int code);
    int sign;

    sign = early ? 1 : -1;
    integral = integral + sign * (1024 / ki_inverse);
    if (integral > 65535)
      integral = 65535;
    if (integral < 0)
      integral = 0;

    code = integral / 1024 + sign * gain_p;
    if (code > 64)
      code = 64;
    if (code < 0)
      code = 0;
  endtask

  task automatic preset_integral(input int preset, output int integral, output int code);
    integral = ((preset > 63) ? 63 : preset) * 1024;
    code = (preset > 64) ? 64 : preset;
  endtask

  function automatic logic [63:0] therm_cells(input int code);
    for (int i = 0; i < 64; i++)
      therm_cells[i] = (i < code);
  endfunction

  function automatic logic [7:0] pvt_cells(input int code);
    int limited;

    limited = (code > 79) ? 79 : code;
    pvt_cells[3:0] = 4'(limited % 16);
    pvt_cells[7:4] = 4'b1111 >> (4 - limited / 16);
  endfunction

endpackage

module tb_pucon_dlf_model #(
    parameter int GEAR1_CYCLES = 512,
    parameter int GEAR1_KP = 4,
    parameter int GEAR1_KI_INVERSE = 8,
    parameter int GEAR2_KP = 1,
    parameter int GEAR2_KI_INVERSE = 64
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        manual,
    input  logic [6:0]  preset_pvt,
    input  logic [6:0]  preset_acq,
    input  logic [6:0]  preset_trk,
    output logic [7:0]  pvt,
    output logic [63:0] acq,
    output logic [63:0] trk,
    output logic [1:0]  gear
);

  import tb_pucon_pkg::*;

  int sync_edges;
  int gear1_updates;
  int integral;
  int code;

  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      sync_edges = 0;
      gear1_updates = 0;
      integral = 0;
      code = 0;
      gear = 0;
      pvt = 0;
      acq = 0;
    end else if (sync_edges < 2) begin
      sync_edges++;
    end else if (gear == 0 || manual) begin
      preset_integral(preset_trk, integral, code);
      pvt = pvt_cells(preset_pvt);
      acq = therm_cells(preset_acq);
      gear1_updates = 0;
      gear = manual ? 0 : (GEAR1_CYCLES > 0) ? 1 : 2;
    end else if (gear == 1) begin
      pi_update(early, GEAR1_KP, GEAR1_KI_INVERSE, integral, code);
      gear1_updates++;
      if (gear1_updates == GEAR1_CYCLES)
        gear = 2;
    end else begin
      pi_update(early, GEAR2_KP, GEAR2_KI_INVERSE, integral, code);
    end
    trk = therm_cells(code);
  end

endmodule

module tb_pucon_dlf;

  import tb_pucon_pkg::*;

  localparam real PERIOD = 12.5;
  localparam int DEFAULT_GEAR1_CYCLES = 512;
  localparam int FAST_GEAR1_CYCLES = 5;
  localparam int RANDOM_RUNS = 24;
  localparam int PI_RANDOM_CYCLES = 4000;
  localparam int REPORT_LIMIT = 20;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        early;
  logic        manual;
  logic [6:0]  preset_pvt;
  logic [6:0]  preset_acq;
  logic [6:0]  preset_trk;

  logic [7:0]  pvt, fast_pvt, model_pvt, fast_model_pvt;
  logic [63:0] acq, fast_acq, model_acq, fast_model_acq;
  logic [63:0] trk, fast_trk, model_trk, fast_model_trk;
  logic [1:0]  gear, fast_gear, model_gear, fast_model_gear;

  logic        pi_rst_n;
  logic        pi_early;
  logic        pi_load;
  logic        pi_hold;
  logic [6:0]  pi_preset;
  logic [2:0]  pi_kp;
  logic [3:0]  pi_ki;
  logic [6:0]  pi_code_next;

  logic [6:0]  therm_code;
  logic [63:0] therm_cells_out;
  logic [2:0]  coarse_code;
  logic [3:0]  coarse_cells_out;
  logic [7:0]  pvt_cells_out;

  integer seed;
  int passed = 0;
  int failed = 0;
  int gear1_seen;
  int fast_gear1_seen;

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  // devices under test
  pucon_dlf dut (
      .clk_ref   (clk_ref),
      .rst_n     (rst_n),
      .early     (early),
      .manual    (manual),
      .preset_pvt(preset_pvt),
      .preset_acq(preset_acq),
      .preset_trk(preset_trk),
      .pvt       (pvt),
      .acq       (acq),
      .trk       (trk),
      .gear      (gear)
  );

  pucon_dlf #(
      .GEAR1_CYCLES (FAST_GEAR1_CYCLES),
      .GEAR1_KP_LOG2(4),
      .GEAR1_KI_LOG2(0),
      .GEAR2_KP_LOG2(3),
      .GEAR2_KI_LOG2(10)
  ) fast_dut (
      .clk_ref   (clk_ref),
      .rst_n     (rst_n),
      .early     (early),
      .manual    (manual),
      .preset_pvt(preset_pvt),
      .preset_acq(preset_acq),
      .preset_trk(preset_trk),
      .pvt       (fast_pvt),
      .acq       (fast_acq),
      .trk       (fast_trk),
      .gear      (fast_gear)
  );

  pucon_pi pi (
      .clk      (clk_ref),
      .rst_n    (pi_rst_n),
      .early    (pi_early),
      .load     (pi_load),
      .hold     (pi_hold),
      .preset   (pi_preset),
      .kp       (pi_kp),
      .ki       (pi_ki),
      .code_next(pi_code_next)
  );

  pucon_therm #(.CELLS(64)) therm (
      .code (therm_code),
      .cells(therm_cells_out)
  );

  pucon_therm #(.CELLS(4)) coarse (
      .code (coarse_code),
      .cells(coarse_cells_out)
  );

  pucon_pvt_map pvt_map (
      .code (therm_code),
      .cells(pvt_cells_out)
  );

  // reference models
  tb_pucon_dlf_model model (
      .clk_ref   (clk_ref),
      .rst_n     (rst_n),
      .early     (early),
      .manual    (manual),
      .preset_pvt(preset_pvt),
      .preset_acq(preset_acq),
      .preset_trk(preset_trk),
      .pvt       (model_pvt),
      .acq       (model_acq),
      .trk       (model_trk),
      .gear      (model_gear)
  );

  tb_pucon_dlf_model #(
      .GEAR1_CYCLES    (FAST_GEAR1_CYCLES),
      .GEAR1_KP        (16),
      .GEAR1_KI_INVERSE(1),
      .GEAR2_KP        (8),
      .GEAR2_KI_INVERSE(1024)
  ) fast_model (
      .clk_ref   (clk_ref),
      .rst_n     (rst_n),
      .early     (early),
      .manual    (manual),
      .preset_pvt(preset_pvt),
      .preset_acq(preset_acq),
      .preset_trk(preset_trk),
      .pvt       (fast_model_pvt),
      .acq       (fast_model_acq),
      .trk       (fast_model_trk),
      .gear      (fast_model_gear)
  );

  // checks
  task automatic check(input string what, input logic [63:0] got, input logic [63:0] want);
    if (got === want) begin
      passed++;
    end else begin
      failed++;
      if (failed <= REPORT_LIMIT)
        $display("%t: %s is %0h, expected %0h", $realtime, what, got, want);
    end
  endtask

  task automatic check_outputs();
    check("pvt", pvt, model_pvt);
    check("acq", acq, model_acq);
    check("trk", trk, model_trk);
    check("gear", gear, model_gear);
    check("fast pvt", fast_pvt, fast_model_pvt);
    check("fast acq", fast_acq, fast_model_acq);
    check("fast trk", fast_trk, fast_model_trk);
    check("fast gear", fast_gear, fast_model_gear);
    check("unknown outputs", $isunknown({pvt, acq, trk, gear}), 0);
    check("fast unknown outputs", $isunknown({fast_pvt, fast_acq, fast_trk, fast_gear}), 0);
  endtask

  task automatic check_reset_values();
    check("pvt in reset", pvt, 0);
    check("acq in reset", acq, 0);
    check("trk in reset", trk, 0);
    check("gear in reset", gear, 0);
    check("fast outputs in reset", {fast_pvt, fast_acq, fast_trk, fast_gear}, 0);
  endtask

  // Outputs are compared late in every cycle, after early has already moved,
  // so that any path from early to an output shows up as a mismatch.
  always @(posedge clk_ref) begin
    #(PERIOD - 0.5);
    check_outputs();
  end

  // gear 1 length, counted from the outputs alone
  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gear1_seen = 0;
      fast_gear1_seen = 0;
    end else begin
      #0.5;
      if (gear == 0)
        gear1_seen = 0;
      if (fast_gear == 0)
        fast_gear1_seen = 0;
      if (gear == 1)
        gear1_seen++;
      if (gear == 2 && gear1_seen > 0) begin
        check("gear 1 cycles", gear1_seen, DEFAULT_GEAR1_CYCLES);
        gear1_seen = 0;
      end
      if (fast_gear == 1)
        fast_gear1_seen++;
      if (fast_gear == 2 && fast_gear1_seen > 0) begin
        check("fast gear 1 cycles", fast_gear1_seen, FAST_GEAR1_CYCLES);
        fast_gear1_seen = 0;
      end
    end
  end

  // stimulus helpers
  function automatic int pick(input int count);
    pick = int'($unsigned($random(seed)) % count);
  endfunction

  function automatic logic [6:0] pick_preset(input int top);
    case (pick(6))
      0: pick_preset = 0;
      1: pick_preset = 7'(top);
      2: pick_preset = 127;
      default: pick_preset = 7'(pick(128));
    endcase
  endfunction

  task automatic next_early(input bit value);
    @(posedge clk_ref);
    #(0.5 + pick(1000) / 100.0);
    early = value;
  endtask

  task automatic assert_reset();
    @(posedge clk_ref);
    #(0.5 + pick(1100) / 100.0);
    rst_n = 1'b0;
    #0.1;
    check_reset_values();
  endtask

  task automatic release_reset();
    @(posedge clk_ref);
    #(0.5 + pick(1100) / 100.0);
    rst_n = 1'b1;
  endtask

  // decoders, every code
  task automatic test_decoders();
    for (int code = 0; code < 128; code++) begin
      therm_code = 7'(code);
      #0.1;
      check("therm cells", therm_cells_out, therm_cells(code));
      check("pvt cells", pvt_cells_out, pvt_cells(code));
    end

    for (int code = 0; code < 8; code++) begin
      coarse_code = 3'(code);
      #0.1;
      check("coarse cells", coarse_cells_out, 4'b1111 >> (4 - ((code > 4) ? 4 : code)));
    end
  endtask

  // standalone PI filter over every gain, load and hold
  int pi_integral;
  int pi_code;
  int pi_seen;

  task automatic pi_cycle(input bit value, input bit load, input bit hold,
                          input int preset, input int kp, input int ki);
    int next_integral;
    int next_code;

    @(negedge clk_ref);
    pi_early = value;
    pi_load = load;
    pi_hold = hold;
    pi_preset = 7'(preset);
    pi_kp = 3'(kp);
    pi_ki = 4'(ki);

    next_integral = pi_integral;
    next_code = pi_code;
    if (load)
      preset_integral(preset, next_integral, next_code);
    else if (!hold)
      pi_update(value, 1 << ((kp > 4) ? 4 : kp), 1 << ((ki > 10) ? 10 : ki),
                next_integral, next_code);

    #1;
    pi_seen = pi_code_next;
    check("pi code_next", pi_code_next, next_code);

    @(posedge clk_ref);
    pi_integral = next_integral;
    pi_code = next_code;
  endtask

  task automatic test_pi();
    pi_rst_n = 1'b0;
    pi_integral = 0;
    pi_code = 0;
    #1;
    pi_rst_n = 1'b1;

    // saturation at both ends, over every kp and then every ki
    for (int sweep = 0; sweep < 16; sweep++) begin
      int kp;
      int ki;

      kp = (sweep < 5) ? sweep : 2;
      ki = (sweep < 5) ? 3 : sweep - 5;

      pi_cycle(1'b1, 1'b1, 1'b0, 62, kp, ki);
      repeat (2 * (1 << ki) + 2)
        pi_cycle(1'b1, 1'b0, 1'b0, 0, kp, ki);
      check("pi top", pi_seen, 64);
      pi_cycle(1'b0, 1'b0, 1'b0, 0, kp, ki);
      check("pi top after late", pi_seen, (65535 - (1024 >> ki)) / 1024 - (1 << kp));

      pi_cycle(1'b0, 1'b1, 1'b0, 2, kp, ki);
      repeat (3 * (1 << ki) + 2)
        pi_cycle(1'b0, 1'b0, 1'b0, 0, kp, ki);
      check("pi bottom", pi_seen, 0);
      pi_cycle(1'b1, 1'b0, 1'b0, 0, kp, ki);
      check("pi bottom after early", pi_seen, (1024 >> ki) / 1024 + (1 << kp));
    end

    // hold keeps the code and the integral through either sample
    pi_cycle(1'b1, 1'b1, 1'b0, 40, 2, 0);
    pi_cycle(1'b1, 1'b0, 1'b0, 0, 2, 0);
    repeat (6)
      pi_cycle(pick(2), 1'b0, 1'b1, 0, 2, 0);
    check("pi hold", pi_seen, 45);
    pi_cycle(1'b0, 1'b0, 1'b0, 0, 2, 0);
    check("pi after hold", pi_seen, 36);

    // saturation from an integral that is not a whole number of steps
    pi_cycle(1'b1, 1'b1, 1'b0, 62, 0, 0);
    repeat (3)
      pi_cycle(1'b1, 1'b0, 1'b0, 0, 0, 0);
    repeat (64)
      pi_cycle(1'b0, 1'b0, 1'b0, 0, 0, 0);
    pi_cycle(1'b1, 1'b0, 1'b0, 0, 0, 10);
    check("pi bottom from uneven integral", pi_seen, 1);

    pi_cycle(1'b0, 1'b1, 1'b0, 0, 0, 10);
    pi_cycle(1'b1, 1'b0, 1'b0, 0, 0, 10);
    repeat (64)
      pi_cycle(1'b1, 1'b0, 1'b0, 0, 0, 0);
    repeat (2)
      pi_cycle(1'b0, 1'b0, 1'b0, 0, 0, 10);
    check("pi top from uneven integral", pi_seen, 62);

    // presets above the top
    pi_cycle(1'b1, 1'b1, 1'b0, 100, 0, 10);
    check("pi preset limit", pi_seen, 64);
    pi_cycle(1'b0, 1'b0, 1'b0, 0, 0, 10);
    check("pi preset integral limit", pi_seen, 61);

    // every gain setting, out-of-range ones included
    repeat (PI_RANDOM_CYCLES)
      pi_cycle(pick(2), pick(40) == 0, pick(8) == 0, pick(128), pick(8), pick(16));
  endtask

  // directed runs on the default gears
  task automatic test_warm_start();
    preset_pvt = 40;
    preset_acq = 32;
    preset_trk = 32;
    early = 1'b1;
    @(negedge clk_ref);
    rst_n = 1'b1;

    repeat (2)
      @(posedge clk_ref);
    #1;
    check("gear before load", gear, 0);
    check("trk before load", trk, 0);

    @(posedge clk_ref);
    #1;
    check("gear at load", gear, 1);
    check("trk at load", trk, 64'h0000_0000_ffff_ffff);
    check("acq at load", acq, 64'h0000_0000_ffff_ffff);
    check("pvt at load", pvt, 8'h38);

    // first sample lands on the next rising edge
    @(posedge clk_ref);
    #1;
    check("trk after first early", trk, 64'h0000_000f_ffff_ffff);

    preset_pvt = 0;
    preset_acq = 0;
    preset_trk = 0;
    repeat (600)
      next_early(pick(2));
    check("gear after 600 cycles", gear, 2);
    check("pvt kept after load", pvt, 8'h38);
    check("acq kept after load", acq, 64'h0000_0000_ffff_ffff);
  endtask

  // manual mode holds the presets and restarts gear 1 on release
  task automatic test_manual();
    assert_reset();
    preset_pvt = 17;
    preset_acq = 20;
    preset_trk = 40;
    early = 1'b0;
    release_reset();
    repeat (50)
      next_early(1'b0);
    check("gear before manual", gear, 1);

    @(negedge clk_ref);
    manual = 1'b1;
    @(posedge clk_ref);
    #1;
    check("gear in manual", gear, 0);
    check("trk in manual", trk, 64'h0000_00ff_ffff_ffff);
    repeat (10)
      next_early(pick(2));
    #1;
    check("trk held in manual", trk, 64'h0000_00ff_ffff_ffff);
    check("acq held in manual", acq, 64'h0000_0000_000f_ffff);
    check("pvt held in manual", pvt, 8'h11);

    @(negedge clk_ref);
    manual = 1'b0;
    early = 1'b1;
    @(posedge clk_ref);
    #1;
    check("gear after manual", gear, 1);
    check("trk at manual release", trk, 64'h0000_00ff_ffff_ffff);
    @(posedge clk_ref);
    #1;
    check("trk after release and early", trk, 64'h0000_0fff_ffff_ffff);
  endtask

  task automatic test_saturation();
    assert_reset();
    preset_pvt = 79;
    preset_acq = 64;
    preset_trk = 64;
    early = 1'b1;
    release_reset();
    repeat (100)
      @(posedge clk_ref);
    #1;
    check("trk top", trk, 64'hffff_ffff_ffff_ffff);
    check("acq top", acq, 64'hffff_ffff_ffff_ffff);
    check("pvt top", pvt, 8'hff);
    early = 1'b0;
    @(posedge clk_ref);
    #1;
    check("trk top after late", trk, 64'h07ff_ffff_ffff_ffff);

    assert_reset();
    preset_pvt = 0;
    preset_acq = 0;
    preset_trk = 0;
    early = 1'b0;
    release_reset();
    repeat (100)
      @(posedge clk_ref);
    #1;
    check("trk bottom", trk, 0);
    check("acq bottom", acq, 0);
    check("pvt bottom", pvt, 0);
    early = 1'b1;
    @(posedge clk_ref);
    #1;
    check("trk bottom after early", trk, 64'h0000_0000_0000_000f);

    assert_reset();
    preset_pvt = 127;
    preset_acq = 100;
    preset_trk = 127;
    release_reset();
    repeat (520)
      next_early(1'b1);
    check("gear 2 top", gear, 2);
    check("trk gear 2 top", trk, 64'hffff_ffff_ffff_ffff);
    repeat (104)
      next_early(1'b0);
    @(posedge clk_ref);
    #1;
    check("trk gear 2 after late", trk, 64'h1fff_ffff_ffff_ffff);
  endtask

  // random runs, each from its own reset
  task automatic test_random();
    int length;
    int mode;
    int burst;
    bit value;

    for (int run = 0; run < RANDOM_RUNS; run++) begin
      assert_reset();
      repeat (pick(3))
        @(posedge clk_ref);
      preset_pvt = pick_preset(79);
      preset_acq = pick_preset(64);
      preset_trk = pick_preset(64);
      release_reset();

      length = 20 + pick(900);
      mode = pick(4);
      burst = 0;
      value = 1'b0;
      for (int cycle = 0; cycle < length; cycle++) begin
        case (mode)
          0: value = pick(2);
          1: value = pick(10) < 8;
          2: value = pick(10) < 2;
          default: begin
            if (burst == 0) begin
              value = !value;
              burst = 1 + pick(20);
            end
            burst--;
          end
        endcase
        if (pick(50) == 0)
          {preset_pvt, preset_acq, preset_trk} = 21'($random(seed));
        if (pick(60) == 0)
          manual = !manual;
        next_early(value);
      end
    end
  endtask

  initial begin
    #5000000;
    $fatal(1, "simulation time-out");
  end

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    $timeformat(-9, 2, " ns", 12);

    rst_n = 1'b0;
    early = 1'b0;
    manual = 1'b0;
    preset_pvt = 0;
    preset_acq = 0;
    preset_trk = 0;
    #0.1;
    check_reset_values();
    check("unknown outputs in reset", $isunknown({pvt, acq, trk, gear, fast_pvt, fast_acq, fast_trk, fast_gear}), 0);

    test_decoders();
    test_pi();
    test_warm_start();
    test_manual();
    test_saturation();
    test_random();

    @(posedge clk_ref);
    #PERIOD;
    if (failed > 0)
      $fatal(1, "pucon_dlf testbench failed");
    $finish(0);
  end

  // The summary is printed from a final block so that it stays the last line
  // after the report that $fatal writes.
  final
    $display("%0d passed, %0d failed", passed, failed);

endmodule
