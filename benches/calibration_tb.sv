// Calibration controller testbench
`timescale 1ns / 1fs

// Icarus binds the model's string parameter to a literal only, so the file is a macro.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "model_parameters.txt"
`endif

module calibration_tb;

  localparam real REFERENCE_NS = 1.0e9 / 32768.0;
  localparam real WINDOW_NS = 4.0 * REFERENCE_NS;
  localparam int  TARGET_COUNT = 6104;
  localparam real TARGET_HZ = TARGET_COUNT / (WINDOW_NS * 1.0e-9);
  localparam real COUNT_ERROR = 2.0 / TARGET_COUNT;
  localparam real NOMINAL_HZ = 50.0e6;
  localparam real LOCK_ERROR = 0.01;
  localparam real PERIOD_ERROR = 0.03;

  localparam real COLD_C = -40.0;
  localparam real TYPICAL_C = 27.0;
  localparam real HOT_C = 105.0;

  // The reference starts at a phase unrelated to clk, so that its edges walk through the clk period.
  localparam real REFERENCE_PHASE_NS = 7919.4137;
  localparam real LOCK_LIMIT_NS = 16.0 * WINDOW_NS;
  localparam real RAMP_NS = 40.0 * WINDOW_NS;
  localparam int  RAMP_STEPS = 4000;
  localparam real DISABLE_NS = 20.0e3;
  localparam real SYNC_NS = 200.0;
  localparam real TIME_LIMIT_NS = 150.0e6;
  localparam int  SPAN = 128;
  localparam int  HISTORY = 256;

  // Bad reference
  // The search and the neighbour check take ten windows when no window is discarded.
  localparam int  CALIBRATION_WINDOWS = 10;
  localparam int  BAND_LIMIT = 58;
  localparam real RUNT_NS = 20.0;
  localparam real STOP_NS = 2.0e6;
  localparam real POWER_DOWN_NS = 100.0e3;

  // The oscillator's first edge comes 2 us after pd falls, so that the wake-up spans about a
  // hundred clk periods that the controller must not count.
  localparam real WAKE_NS = 2000.0;

  logic       rst_n, en, pd, clk, locked;
  wire        ref_clk;
  logic [3:0] trim;
  real        temperature_c;

  boot_osc_model #(.PARAMETERS(`MODEL_PARAMETERS), .WAKE_NS(WAKE_NS)) oscillator (
      .en(en), .pd(pd), .trim(trim), .temperature_c(temperature_c), .clk(clk));

  calibration dut (
      .clk(clk), .rst_n(rst_n), .en(en), .ref_clk(ref_clk), .trim(trim), .locked(locked));

  // Reference clock, with a pulse added, a high phase removed or the whole clock held low
  logic ref_base, ref_extra, ref_block, ref_stop;

  assign ref_clk = (ref_base | ref_extra) & !ref_block & !ref_stop;

  initial begin
    ref_base = 1'b0;
    ref_extra = 1'b0;
    ref_block = 1'b0;
    ref_stop = 1'b0;
    #(REFERENCE_PHASE_NS);
    forever #(REFERENCE_NS / 2.0) ref_base = !ref_base;
  end

  // Glitches, each in the period that starts at glitch_at
  // A runt is a 20 ns pulse in the low phase, an extra edge a pulse over a quarter period, and a
  // missing edge removes the whole high phase that starts the next period.
  typedef enum {RUNT, MISSING_EDGE, EXTRA_EDGE} glitch_t;
  glitch_t glitch_kind;
  realtime glitch_at;
  event    glitch_armed;

  always @(glitch_armed) begin
    #(glitch_at - $realtime);
    case (glitch_kind)
      RUNT: begin
        #(0.75 * REFERENCE_NS) ref_extra = 1'b1;
        #(RUNT_NS) ref_extra = 1'b0;
      end
      EXTRA_EDGE: begin
        #(0.55 * REFERENCE_NS) ref_extra = 1'b1;
        #(0.25 * REFERENCE_NS) ref_extra = 1'b0;
      end
      MISSING_EDGE: begin
        #(0.75 * REFERENCE_NS) ref_block = 1'b1;
        #(0.875 * REFERENCE_NS) ref_block = 1'b0;
      end
    endcase
  end

  function automatic string glitch_name(input glitch_t kind);
    case (kind)
      RUNT: return "runt";
      MISSING_EDGE: return "missing_edge";
      default: return "extra_edge";
    endcase
  endfunction

  // Bound the run in simulated time
  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "calibration_tb: no result within %0.1f ms of simulated time", TIME_LIMIT_NS * 1.0e-6);
  end

  // Clock edges and the period bound
  realtime rise_time[HISTORY];
  longint  rises;
  bit      have_rise, bounded;
  real     worst_period_error;
  int      bounded_periods, wide_periods;

  // Check bookkeeping
  string case_name;
  int    case_checks, case_failures, total_failures;
  int    messages;

  task automatic check(input bit ok, input string what);
    case_checks++;
    if (!ok) begin
      case_failures++;
      if (messages < 40) $display("  FAIL %s at %0.3f us: %s", case_name, $realtime * 1.0e-3, what);
      messages++;
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    bounded_periods = 0;
    wide_periods = 0;
    $display("case %s: running", name);
  endtask

  // Close a case, with its periods after lock as one check
  task automatic end_case();
    check(wide_periods == 0, $sformatf("%0d of %0d periods after lock are more than 3%% from 50 MHz",
                                       wide_periods, bounded_periods));
    bounded = 1'b0;
    if (case_failures == 0) $display("case %s: pass, %0d checks", case_name, case_checks);
    else $display("case %s: FAIL, %0d of %0d checks failed", case_name, case_failures, case_checks);
    total_failures += case_failures;
  endtask

  // Rising edges of clk, and the period bound from lock to the next reset
  // A disable stops clk, so the period that spans one is not a period and is skipped.
  always @(posedge clk) begin
    real period_ns, error;
    if (have_rise && bounded) begin
      period_ns = $realtime - rise_time[(rises - 1) % HISTORY];
      error = 1.0e9 / period_ns / NOMINAL_HZ - 1.0;
      if ((error < 0 ? -error : error) > worst_period_error) worst_period_error = error < 0 ? -error : error;
      bounded_periods++;
      if (error > PERIOD_ERROR || error < -PERIOD_ERROR) begin
        if (wide_periods < 3)
          $display("  FAIL %s at %0.3f us: a period of %0.4f ns is %0.2f%% from 50 MHz",
                   case_name, $realtime * 1.0e-3, period_ns, error * 100.0);
        wide_periods++;
      end
    end
    rise_time[rises % HISTORY] = $realtime;
    rises++;
    have_rise = 1'b1;
  end

  always @(negedge en) have_rise = 1'b0;

  // Code changes happen only at a rising clk edge
  int code_changes, edge_failures;

  always @(trim) begin
    if (rst_n === 1'b1) begin
      code_changes++;
      if (!(clk === 1'b1 && have_rise && $realtime == rise_time[(rises - 1) % HISTORY])) begin
        edge_failures++;
        if (messages < 40) $display("  FAIL code changed to %0d at %0.6f us, off a rising clk edge", trim, $realtime * 1.0e-3);
        messages++;
      end
    end
  end

  // Tracking moves after lock
  // Each move is one code toward the target, and the error over the three reference periods
  // after it is within half the step at the move plus the count error.
  bit      tracking;
  int      moves;
  logic [3:0] held_code;

  always @(trim) begin
    if (tracking && rst_n === 1'b1 && trim !== held_code) begin : move
      realtime moved_at;
      longint  first;
      real     before_hz, after_hz, window_hz, error_before, error_after, step;
      logic [3:0] old_code, new_code;

      old_code = held_code;
      new_code = trim;
      held_code = trim;
      moves++;
      moved_at = $realtime;
      first = rises - 1;
      before_hz = SPAN * 1.0e9 / (rise_time[first % HISTORY] - rise_time[(first - SPAN) % HISTORY]);
      error_before = before_hz / TARGET_HZ - 1.0;
      check(new_code == old_code + 1 || new_code + 1 == old_code,
            $sformatf("the code moved from %0d to %0d", old_code, new_code));
      check(error_before > 0 ? new_code > old_code : new_code < old_code,
            $sformatf("the code moved from %0d to %0d at an error of %0.3f%%", old_code, new_code, error_before * 100.0));

      repeat (SPAN) @(posedge clk);
      after_hz = SPAN * 1.0e9 / ($realtime - moved_at);
      step = after_hz / before_hz - 1.0;
      step = step < 0 ? -step : step;
      while ($realtime - moved_at < WINDOW_NS - REFERENCE_NS) @(posedge clk);
      window_hz = (rises - 1 - first) * 1.0e9 / ($realtime - moved_at);
      error_after = window_hz / TARGET_HZ - 1.0;
      $display("  move %0d: code %0d to %0d at %0.1f C and %0.3f%%, step %0.3f%%, then %0.3f%%",
               moves, old_code, new_code, temperature_c, error_before * 100.0, step * 100.0, error_after * 100.0);
      check((error_after < 0 ? -error_after : error_after) <= step / 2.0 + COUNT_ERROR,
            $sformatf("%0.3f%% after the move to code %0d, beyond half the %0.3f%% step plus the count error",
                      error_after * 100.0, new_code, step * 100.0));
      check(trim === new_code, "the code moved again within three reference periods of a move");
    end
  end

  // Trace of the warm-up for the datasheet: time from reset, temperature, code and the mean
  // frequency of the last SPAN periods, every 10 us
  bit      tracing;
  int      trace_file;
  realtime trace_origin;

  // Only a run that holds the warm-up writes the trace, so that parts run side by side in one
  // folder leave one trace file.
  initial begin : trace
    string trace_mode;
    if (!$value$plusargs("mode=%s", trace_mode)) trace_mode = "all";
    if (trace_mode != "all" && trace_mode != "main") disable trace;
    trace_file = $fopen("calibration_trace.txt", "w");
    $fdisplay(trace_file, "time_us temperature_c code freq_mhz");
    forever begin
      #10.0e3;
      if (tracing && rises > SPAN)
        $fdisplay(trace_file, "%0.3f %0.3f %0d %0.5f", ($realtime - trace_origin) * 1.0e-3, temperature_c, trim,
                  SPAN * 1.0e3 / (rise_time[(rises - 1) % HISTORY] - rise_time[(rises - 1 - SPAN) % HISTORY]));
    end
  end

  // Power-on reset, asserted and released at one level of the reference
  task automatic power_on(input logic level, output realtime released_at);
    if (level) @(posedge ref_clk);
    else @(negedge ref_clk);
    #1000;
    rst_n = 1'b0;
    bounded = 1'b0;
    tracking = 1'b0;
    #1;
    check(trim === 4'd8 && locked === 1'b0,
          $sformatf("out of reset trim is %b and locked %b, not 8 and 0", trim, locked));
    #1000;
    check(ref_clk === level, "the reference changed level during the reset");
    rst_n = 1'b1;
    released_at = $realtime;
  endtask

  // Wait for lock, bounded
  task automatic wait_lock(input realtime since, output bit ok, output realtime lock_us);
    fork
      wait (locked === 1'b1);
      #(LOCK_LIMIT_NS - ($realtime - since));
    join_any
    disable fork;
    ok = locked === 1'b1;
    bounded = ok;
    lock_us = ($realtime - since) * 1.0e-3;
    check(ok, $sformatf("no lock within %0.1f us", LOCK_LIMIT_NS * 1.0e-3));
  endtask

  // Mean frequency over whole periods that span at least span_ns
  task automatic mean_frequency(input realtime span_ns, output real hz);
    realtime first;
    longint  periods;
    @(posedge clk);
    first = $realtime;
    periods = 0;
    while ($realtime - first < span_ns) begin
      @(posedge clk);
      periods++;
    end
    hz = periods * 1.0e9 / ($realtime - first);
  endtask

  // Model count of one window at a code and the present temperature
  function automatic real model_count(input int code);
    return WINDOW_NS / (2.0 * oscillator.half_period_ns(code[3:0], temperature_c));
  endfunction

  // Band after lock
  // It must stay within BAND_LIMIT and exceed half the model's step to the code on the other
  // side of the target, or tracking would hunt. The command takes the largest of the bands.
  task automatic check_band();
    int  band, other;
    real step;
    band = dut.band;
    $display("band %s = %0d", case_name, band);
    other = model_count(trim) > TARGET_COUNT ? trim + 1 : trim - 1;
    if (other > 15) other = 14;
    if (other < 0) other = 1;
    step = model_count(trim) - model_count(other);
    step = step < 0 ? -step : step;
    $display("  band %0d counts, model step %0.1f counts to code %0d", band, step, other);
    check(band <= BAND_LIMIT && 2.0 * band > step,
          $sformatf("a band of %0d counts at code %0d, outside half the %0.1f-count step to %0d counts",
                    band, trim, step, BAND_LIMIT));
  endtask

  // Lock and check the error from 50 MHz over the next window
  task automatic lock_and_measure(input realtime since, input bit track, output bit ok,
                                  output logic [3:0] code, output real error, output realtime lock_us);
    real hz;
    wait_lock(since, ok, lock_us);
    code = trim;
    held_code = trim;
    tracking = ok && track;
    error = 0.0;
    if (ok) begin
      mean_frequency(WINDOW_NS, hz);
      error = hz / NOMINAL_HZ - 1.0;
      check((error < 0 ? -error : error) <= LOCK_ERROR,
            $sformatf("lock at code %0d is %0.3f%% from 50 MHz", code, error * 100.0));
      $display("  lock at code %0d, %0.3f%% from 50 MHz, %0.1f us after reset", code, error * 100.0, lock_us);
      check_band();
    end
  endtask

  // Hold and disable checks
  task automatic expect_code(input logic [3:0] code, input realtime span_ns, input string what);
    int changed;
    changed = 0;
    fork
      #(span_ns);
      forever @(trim or locked) changed++;
    join_any
    disable fork;
    check(changed == 0 && trim === code && locked === 1'b1,
          $sformatf("%s: the code went from %0d to %0d, locked %b", what, code, trim, locked));
  endtask

  // Time the first search decision from the first reference edge after a reset
  // The controller skips that edge, opens its window on the next and decides after two windows,
  // so the code moves nine reference periods after it, plus the synchronisers' few cycles.
  task automatic first_window();
    realtime first_edge, elapsed;
    @(posedge ref_clk);
    first_edge = $realtime;
    @(trim);
    elapsed = $realtime - first_edge;
    check(elapsed >= 9.0 * REFERENCE_NS && elapsed <= 9.0 * REFERENCE_NS + SYNC_NS,
          $sformatf("the first search decision came %0.3f reference periods after the first edge, not 9",
                    elapsed / REFERENCE_NS));
  endtask

  task automatic disable_for(input realtime length_ns);
    en = 1'b0;
    #(length_ns);
    en = 1'b1;
  endtask

  // Power down with en held low, and enable again as pd falls
  // The controller reads en and not pd, so en must be low while pd is high for the window that
  // spans the power-down to be discarded. The model's first edge then waits for its wake-up.
  task automatic power_down_for(input realtime length_ns);
    en = 1'b0;
    pd = 1'b1;
    #(length_ns);
    pd = 1'b0;
    en = 1'b1;
  endtask

  // Count code changes, codes more than one from a held code, and falls of locked over a span
  task automatic watch(input realtime span_ns, input logic [3:0] code, output int changes, output int far,
                       output int drops);
    changes = 0;
    far = 0;
    drops = 0;
    fork
      #(span_ns);
      forever @(trim or locked) begin
        if (trim !== code) changes++;
        if (trim > code + 1 || trim + 1 < code) far++;
        if (locked !== 1'b1) drops++;
      end
    join_any
    disable fork;
  endtask

  // Figures
  // clean_lock_us is the lock time of a reset with the reference low and clk running, which the
  // glitch cases repeat with their glitch added.
  logic [3:0] lock_code;
  real        lock_error;
  realtime    lock_us, clean_lock_us;
  bit         typical_locked;

  // Error after a glitch, from which the command takes the largest
  task automatic record_glitch_error(input real error);
    $display("glitch %s error_pct = %0.6f", case_name, error * 100.0);
  endtask

  // A disable, or a power-down, in the middle of a window, once in the search and once after lock
  // The search must not move the code within a window of the interruption, since the window that
  // spans it is discarded, and must still lock to the 27 C code; after lock the code and locked hold.
  task automatic interrupt_mid_window(input bit power_down);
    realtime released_at, since, waited_us;
    bit ok;
    logic [3:0] code;
    real error;
    string what;
    what = power_down ? "a power-down" : "a disable";
    temperature_c = TYPICAL_C;
    en = 1'b1;
    power_on(1'b0, released_at);
    @(trim);
    #(2.0 * REFERENCE_NS);
    if (power_down) power_down_for(POWER_DOWN_NS);
    else disable_for(DISABLE_NS);
    since = $realtime;
    @(trim);
    check($realtime - since >= WINDOW_NS,
          $sformatf("the search moved the code %0.1f us after %s, inside the window that spans it",
                    ($realtime - since) * 1.0e-3, what));
    lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
    check(!typical_locked || code === lock_code,
          $sformatf("a search with %s locked to code %0d, not %0d", what, code, lock_code));
    if (ok) begin
      #(2.0 * REFERENCE_NS);
      code = trim;
      if (power_down) power_down_for(POWER_DOWN_NS);
      else disable_for(DISABLE_NS);
      expect_code(code, 3.0 * WINDOW_NS, $sformatf("%s in mid-window after lock", what));
    end
  endtask

  // One glitch in one window of the search or the neighbour check
  // Window w opens on the (4w - 3)th reference edge after the first one that follows the reset.
  // The glitch goes in period 1 to 4 of the window in turn, so the ten windows see every period.
  task automatic glitch_in_window(input glitch_t kind, input int window);
    realtime released_at, first_edge, waited_us;
    int      period;
    bit      ok;
    logic [3:0] code;
    real     error;

    begin_case($sformatf("%s_window_%0d", glitch_name(kind), window));
    temperature_c = TYPICAL_C;
    en = 1'b1;
    power_on(1'b0, released_at);
    @(posedge ref_base);
    first_edge = $realtime;
    period = (window - 1) % 4 + 1;
    glitch_kind = kind;
    glitch_at = first_edge + (4 * window - 4 + period) * REFERENCE_NS;
    -> glitch_armed;
    $display("  %s in period %0d of window %0d, %0.1f us after reset", glitch_name(kind), period, window,
             (glitch_at - released_at) * 1.0e-3);
    lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
    if (ok) begin
      record_glitch_error(error);
      check(typical_locked && (code == lock_code || code == lock_code + 1 || code + 1 == lock_code),
            $sformatf("the glitch moved the lock to code %0d, more than one from %0d", code, lock_code));
      if (clean_lock_us > 0)
        $display("  lock %0.1f us later than without the glitch", waited_us - clean_lock_us);
    end
    end_case();
  endtask

  // One glitch after lock
  // Tracking must stay on with locked high, and the code within one of its held value.
  task automatic glitch_in_tracking(input glitch_t kind);
    realtime released_at, waited_us;
    bit      ok;
    logic [3:0] code;
    real     error, hz;
    int      changes, far, drops;

    begin_case($sformatf("%s_tracking", glitch_name(kind)));
    temperature_c = TYPICAL_C;
    en = 1'b1;
    power_on(1'b0, released_at);
    lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
    code = trim;
    @(posedge ref_base);
    glitch_kind = kind;
    glitch_at = $realtime + REFERENCE_NS;
    -> glitch_armed;
    watch(3.0 * WINDOW_NS, code, changes, far, drops);
    check(far == 0, $sformatf("the code moved more than one from %0d after a %s", code, glitch_name(kind)));
    check(drops == 0, $sformatf("locked fell after a %s", glitch_name(kind)));
    mean_frequency(WINDOW_NS, hz);
    error = hz / NOMINAL_HZ - 1.0;
    record_glitch_error(error);
    check((error < 0 ? -error : error) <= LOCK_ERROR,
          $sformatf("after a %s code %0d is %0.3f%% from 50 MHz", glitch_name(kind), trim, error * 100.0));
    $display("  code %0d to %0d with %0d changes, then %0.3f%% from 50 MHz", code, trim, changes, error * 100.0);
    end_case();
  endtask

  // Cases
  initial begin
    string mode;
    real temperature;
    realtime released_at, since, waited_us;
    bit ok;
    logic [3:0] code, high_code, low_code;
    real error;

    rst_n = 1'b1;
    en = 1'b0;
    pd = 1'b0;
    temperature_c = TYPICAL_C;
    total_failures = 0;
    messages = 0;
    rises = 0;
    have_rise = 1'b0;
    bounded = 1'b0;
    tracking = 1'b0;
    moves = 0;
    code_changes = 0;
    edge_failures = 0;
    worst_period_error = 0.0;
    if (!$value$plusargs("mode=%s", mode)) mode = "all";

    // Lock alone at one temperature, for the model command
    if (mode == "lock") begin
      if ($value$plusargs("temperature=%f", temperature)) temperature_c = temperature;
      begin_case("lock");
      power_on(1'b0, released_at);
      #100 en = 1'b1;
      lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
      if (ok) begin
        $display("lock code = %0d", code);
        $display("lock error_pct = %0.6f", error * 100.0);
        $display("lock time_us = %0.3f", waited_us);
      end else $display("lock none");
      $display("lock done");
      $finish;
    end

    // The whole bench, or one part of it
    // The parts run side by side: main holds every case but the glitches, and runt, missing_edge
    // and extra_edge each hold the glitches of their kind. Each part first locks at 27 C, as
    // lock_typical, for the clean result that its glitch cases are held to, and closes with
    // code_at_rising_edge over its own run.
    if (mode != "all" && mode != "main" && mode != "runt" && mode != "missing_edge" && mode != "extra_edge")
      $fatal(1, "calibration_tb: unknown mode %s", mode);
    $display("bench: parameters from %s", `MODEL_PARAMETERS);
    $display("bench part %s", mode);
    clean_lock_us = 0;

    // Lock at 27 C, reset with clk stopped and enabled after
    begin_case("lock_typical");
    temperature_c = TYPICAL_C;
    power_on(1'b0, released_at);
    #100 en = 1'b1;
    lock_and_measure(released_at, 1'b0, typical_locked, lock_code, lock_error, lock_us);
    end_case();

    if (mode == "all" || mode == "main") begin : main_first
      // Lock cold, warm slowly to 105 C, then cool back to -40 C
      // The cool-back leg is the case that a band narrower than the step must pass: a move made
      // warm is undone cold, and the code rests within the lock error at both ends.
      begin_case("warm_up");
      temperature_c = COLD_C;
      power_on(1'b1, released_at);
      trace_origin = released_at;
      tracing = 1'b1;
      lock_and_measure(released_at, 1'b1, ok, code, error, waited_us);
      if (ok) begin
        for (int step = 1; step <= RAMP_STEPS; step++) begin
          #(RAMP_NS / RAMP_STEPS);
          temperature_c = COLD_C + (HOT_C - COLD_C) * step / RAMP_STEPS;
        end
        #(3.0 * WINDOW_NS);
        mean_frequency(WINDOW_NS, error);
        error = error / TARGET_HZ - 1.0;
        $display("  %0d moves, at 105 C code %0d is %0.3f%% from the target, worst period %0.3f%% from 50 MHz",
                 moves, trim, error * 100.0, worst_period_error * 100.0);
        check((error < 0 ? -error : error) <= LOCK_ERROR,
              $sformatf("after the warm-up code %0d rests %0.3f%% from the target", trim, error * 100.0));

        for (int step = 1; step <= RAMP_STEPS; step++) begin
          #(RAMP_NS / RAMP_STEPS);
          temperature_c = HOT_C + (COLD_C - HOT_C) * step / RAMP_STEPS;
        end
        #(3.0 * WINDOW_NS);
        tracking = 1'b0;
        mean_frequency(WINDOW_NS, error);
        error = error / TARGET_HZ - 1.0;
        $display("  %0d moves, back at -40 C code %0d is %0.3f%% from the target, worst period %0.3f%% from 50 MHz",
                 moves, trim, error * 100.0, worst_period_error * 100.0);
        check((error < 0 ? -error : error) <= LOCK_ERROR,
              $sformatf("after the cool-back code %0d rests %0.3f%% from the target", trim, error * 100.0));
        if (moves == 0) $display("  no move was needed over the warm-up and cool-back, so no move was checked");
      end
      tracing = 1'b0;
      $fclose(trace_file);
      end_case();

      // Disable in mid-window, during the search and after lock
      begin_case("disable_mid_window");
      interrupt_mid_window(1'b0);
      end_case();

      // Reset at both levels of the reference, with clk running
      begin_case("reset_reference_levels");
      temperature_c = TYPICAL_C;
      power_on(1'b1, released_at);
      first_window();
      lock_and_measure(released_at, 1'b0, ok, high_code, error, waited_us);
      power_on(1'b0, released_at);
      first_window();
      lock_and_measure(released_at, 1'b0, ok, low_code, error, clean_lock_us);
      check(high_code === low_code,
            $sformatf("reset with the reference high locked to code %0d, and low to %0d", high_code, low_code));
      check(!typical_locked || high_code === lock_code,
            $sformatf("reset with clk running locked to code %0d, not %0d", high_code, lock_code));
      end_case();

      // Hold the code across disables after lock, in either clk phase
      begin_case("hold_across_disable");
      temperature_c = TYPICAL_C;
      if (locked !== 1'b1) begin
        power_on(1'b0, released_at);
        lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
      end
      bounded = locked === 1'b1;
      code = trim;
      @(posedge clk);
      #1 disable_for(50.0);
      expect_code(code, 400.0, "a 50 ns disable in the high phase");
      @(negedge clk);
      #1 disable_for(2.0 * WINDOW_NS);
      expect_code(code, 400.0, "a two-window disable in the low phase");
      @(negedge clk);
      #1 disable_for(1.0e6);
      expect_code(code, 3.0 * WINDOW_NS, "a 1 ms disable");
      end_case();
    end

    // One glitch in each window of the search and the neighbour check
    for (int kind = RUNT; kind <= EXTRA_EDGE; kind++)
      if (mode == "all" || mode == glitch_name(glitch_t'(kind)))
        for (int window = 1; window <= CALIBRATION_WINDOWS; window++) glitch_in_window(glitch_t'(kind), window);

    if (mode == "all" || mode == "main") begin : main_second
      // Two windows at one code that disagree
      // A jump from -40 to 105 C just after the first window moves the count by far more than the
      // pair may differ, so the first decision must wait for a third window and come 13 reference
      // periods after the first edge instead of 9.
      begin_case("search_windows_disagree");
      temperature_c = COLD_C;
      en = 1'b1;
      power_on(1'b0, released_at);
      begin : disagree
        realtime first_edge;
        real cold_count;
        @(posedge ref_base);
        first_edge = $realtime;
        #(5.0 * REFERENCE_NS + SYNC_NS);
        cold_count = model_count(trim);
        temperature_c = HOT_C;
        $display("  code %0d reads %0.1f counts at -40 C and %0.1f at 105 C", trim, cold_count, model_count(trim));
        @(trim);
        check($realtime - first_edge >= 13.0 * REFERENCE_NS && $realtime - first_edge <= 13.0 * REFERENCE_NS + SYNC_NS,
              $sformatf("the first search decision came %0.3f reference periods after the first edge, not 13",
                        ($realtime - first_edge) / REFERENCE_NS));
      end
      lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
      end_case();
    end

    // Glitches while tracking
    for (int kind = RUNT; kind <= EXTRA_EDGE; kind++)
      if (mode == "all" || mode == glitch_name(glitch_t'(kind))) glitch_in_tracking(glitch_t'(kind));

    if (mode == "all" || mode == "main") begin : main_third
      // Reference stopped for 2 ms after lock
      // locked must fall within three reference periods with the code held, and rise again only
      // after a whole good window once the reference returns.
      begin_case("reference_stopped");
      temperature_c = TYPICAL_C;
      en = 1'b1;
      power_on(1'b0, released_at);
      lock_and_measure(released_at, 1'b0, ok, code, error, waited_us);
      if (ok) begin : stopped
        realtime stopped_at, returned_at;
        int changes, far, drops;
        code = trim;
        @(negedge ref_base);
        #(0.25 * REFERENCE_NS);
        ref_stop = 1'b1;
        stopped_at = $realtime;
        fork
          wait (locked !== 1'b1);
          #(3.0 * REFERENCE_NS);
        join_any
        disable fork;
        check(locked === 1'b0, "locked is still high three reference periods after the reference stopped");
        $display("  locked fell %0.3f reference periods after the reference stopped",
                 ($realtime - stopped_at) / REFERENCE_NS);
        watch(STOP_NS - ($realtime - stopped_at), code, changes, far, drops);
        check(changes == 0 && trim === code && locked === 1'b0,
              $sformatf("while the reference was stopped the code went from %0d to %0d, locked %b", code, trim, locked));
        ref_stop = 1'b0;
        returned_at = $realtime;
        fork
          wait (locked === 1'b1);
          #(3.0 * WINDOW_NS);
        join_any
        disable fork;
        check(locked === 1'b1 && $realtime - returned_at >= WINDOW_NS,
              $sformatf("locked is %b %0.1f us after the reference returned, not high after a whole window",
                        locked, ($realtime - returned_at) * 1.0e-3));
        check(trim === code, $sformatf("the code went from %0d to %0d by the lock after the stop", code, trim));
        $display("  locked rose again %0.1f us after the reference returned, at code %0d",
                 ($realtime - returned_at) * 1.0e-3, trim);
        expect_code(code, WINDOW_NS, "the window after the lock that followed the stop");
      end else check(1'b0, "no lock to stop the reference from");
      end_case();

      // Power-down in the middle of a window, in the search and after lock
      begin_case("power_down_mid_window");
      interrupt_mid_window(1'b1);
      end_case();
    end

    // Every code change of the run
    begin_case("code_at_rising_edge");
    check(code_changes > 0, "no code change was seen");
    check(edge_failures == 0, $sformatf("%0d of %0d code changes came off a rising clk edge", edge_failures, code_changes));
    $display("  %0d code changes", code_changes);
    end_case();

    // Results
    if (typical_locked) begin
      $display("figure lock_code = %0d", lock_code);
      $display("figure lock_error_pct = %0.6f", lock_error * 100.0);
      $display("figure lock_time_us = %0.3f", lock_us);
    end else begin
      $display("figure lock_code = none");
      $display("figure lock_error_pct = none");
      $display("figure lock_time_us = none");
    end
    $display("figure tracking_moves = %0d", moves);
    $display("failures = %0d", total_failures);
    $display("bench done");
    $finish;
  end

endmodule
