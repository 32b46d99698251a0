// Start-up calibration controller
`timescale 1ns / 1ps
module calibration #(
    parameter int REFERENCE_PERIODS = 4,
    parameter int TARGET_COUNT = 6104,
    parameter int COUNT_BITS = 13
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ref_clk,
    output logic [3:0] trim,
    output logic       locked
);

  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

  // Window checks
  // The periods of one window differ by a count or two, so a period more than PERIOD_SLACK from
  // the window's first marks a runt, missing or extra reference edge. Two windows at one code
  // agree when they are within AGREE_COUNTS.
  localparam int PERIOD_SLACK = 4;
  localparam int AGREE_COUNTS = 4;

  // Neighbour check limits
  // A step is accepted from 1.2% to 1.9% of the target (74 to 115 counts). The band is half the
  // step plus two counts, and never more than 1% of the target less three counts (58).
  localparam int STEP_MIN = (TARGET_COUNT * 12 + 999) / 1000;
  localparam int STEP_MAX = TARGET_COUNT * 19 / 1000;
  localparam int BAND_MAX = TARGET_COUNT / 100 - 3;
  localparam int BAND_BITS = $clog2(BAND_MAX + 1);

  // Stopped reference
  // A period of more than 2.125 nominal periods (3242 counts) means a stopped reference. A single
  // missing edge makes a period of two, which stays below that while clk is within 6% of 50 MHz.
  localparam int PERIOD_NOMINAL = TARGET_COUNT / REFERENCE_PERIODS;
  localparam int STALL_COUNT = PERIOD_NOMINAL * 17 / 8;
  localparam int PERIOD_BITS = $clog2(STALL_COUNT + 1);

  typedef enum logic [1:0] {SEARCH, CHECK, TRACK} phase_t;

  // Reset synchroniser
  // rst_n asserts every flop at once, and its release reaches them two clk edges later.
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};
  end

  // Enable synchroniser
  // en low clears it at once, without clk, because clk stops while en is low. A window that
  // spans a disable or a power-down therefore always finds it low when clk runs again. rst_n
  // clears it too, so that it is known before the first clk edge.
  logic en_clear_n, en_meta, en_sync;

  assign en_clear_n = en & rst_n;

  always_ff @(posedge clk or negedge en_clear_n) begin
    if (!en_clear_n) {en_sync, en_meta} <= 2'b00;
    else             {en_sync, en_meta} <= {en_meta, 1'b1};
  end

  // Reference synchroniser and edge detector
  logic       ref_meta, ref_sync, ref_last;
  logic [1:0] settle;
  logic       ref_edge;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) {ref_sync, ref_meta} <= 2'b00;
    else          {ref_sync, ref_meta} <= {ref_meta, ref_clk};
  end

  // Load the history flop from the synchronised level until the chain has filled
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      settle   <= '0;
      ref_last <= 1'b0;
    end else begin
      ref_last <= ref_sync;
      if (settle != 2'd3) settle <= settle + 2'd1;
    end
  end

  assign ref_edge = (settle == 2'd3) && ref_sync && !ref_last;

  // Reference period counter
  // It saturates at STALL_COUNT, which marks a stopped reference until the next edge.
  logic [PERIOD_BITS-1:0] period_count;
  logic                   stalled;

  assign stalled = period_count == PERIOD_BITS'(STALL_COUNT);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)      period_count <= '0;
    else if (!en_sync) period_count <= '0;
    else if (ref_edge) period_count <= 1;
    else if (!stalled) period_count <= period_count + 1'b1;
  end

  // Count clk cycles over REFERENCE_PERIODS reference periods
  // After reset or enable the first edge is skipped, and the window opens on the next one. A
  // stopped reference can return at any phase, so the edge that ends the stop is skipped as well.
  // The edge cycle counts as the first of a window, so a window of N cycles reads N. The first
  // clk edge after an enable still sees the window of before the disable, so en_sync gates its
  // end as well as the counter.
  localparam int SPAN_BITS = $clog2(REFERENCE_PERIODS + 1);

  logic                   armed, counting, uneven;
  logic [SPAN_BITS-1:0]   periods;
  logic [COUNT_BITS-1:0]  count;
  logic [PERIOD_BITS-1:0] first_period, period_offset;
  logic                   period_even, window_done, window_good;

  // Compare each period with the window's first
  // The subtraction wraps, so an offset within the slack either side lands in 0 to 2 * PERIOD_SLACK.
  assign period_offset = period_count - first_period + PERIOD_BITS'(PERIOD_SLACK);
  assign period_even   = period_offset <= PERIOD_BITS'(2 * PERIOD_SLACK);

  assign window_done = en_sync && counting && ref_edge && (periods == REFERENCE_PERIODS - 1);
  assign window_good = window_done && !uneven && period_even;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      armed        <= 1'b0;
      counting     <= 1'b0;
      uneven       <= 1'b0;
      periods      <= '0;
      count        <= '0;
      first_period <= '0;
    end else if (!en_sync || stalled) begin
      armed    <= 1'b0;
      counting <= 1'b0;
      uneven   <= 1'b0;
      periods  <= '0;
      count    <= '0;
    end else if (ref_edge && !armed) begin
      armed <= 1'b1;
    end else if (ref_edge && !counting) begin
      counting <= 1'b1;
      uneven   <= 1'b0;
      periods  <= '0;
      count    <= 1;
    end else if (counting) begin
      if (window_done) begin
        uneven  <= 1'b0;
        periods <= '0;
        count   <= 1;
      end else begin
        if (ref_edge) begin
          if (periods == 0) first_period <= period_count;
          else if (!period_even) uneven <= 1'b1;
          periods <= periods + 1'b1;
        end
        if (count != COUNT_FULL) count <= count + 1'b1;
      end
    end
  end

  // Search, neighbour check and tracking
  // A count above the target means a fast clock, which more code slows. The search and the check
  // act only when two good windows in a row at one code agree. A pair that disagrees takes
  // another window, which is compared with the later of the two.
  phase_t                phase;
  logic [1:0]            bit_index;
  logic                  paired;
  logic [COUNT_BITS-1:0] first_count;
  logic [3:0]            measured_code;
  logic [COUNT_BITS-1:0] measured_count;
  logic [1:0]            retries;
  logic [BAND_BITS-1:0]  band, step_band;
  logic                  fast, agreed, step_usable;
  logic [COUNT_BITS-1:0] error, other_error, step, agree_offset;
  logic [3:0]            searched;

  assign fast         = count > TARGET_COUNT;
  assign error        = fast ? count - TARGET_COUNT : TARGET_COUNT - count;
  assign other_error  = measured_count > TARGET_COUNT ? measured_count - TARGET_COUNT
                                                      : TARGET_COUNT - measured_count;
  assign step         = count > measured_count ? count - measured_count : measured_count - count;
  assign agree_offset = count - first_count + COUNT_BITS'(AGREE_COUNTS);
  assign agreed       = paired && agree_offset <= COUNT_BITS'(2 * AGREE_COUNTS);
  assign step_usable  = step >= STEP_MIN && step <= STEP_MAX;
  assign searched     = fast ? trim : trim & ~(4'b0001 << bit_index);

  // Band from the step, clamped to the accepted range
  always_comb begin
    if (step < STEP_MIN)                 step_band = BAND_BITS'(STEP_MIN / 2 + 2);
    else if (step > 2 * (BAND_MAX - 2))  step_band = BAND_BITS'(BAND_MAX);
    else                                 step_band = BAND_BITS'((step >> 1) + 2);
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim           <= 4'd8;
      locked         <= 1'b0;
      phase          <= SEARCH;
      bit_index      <= 2'd3;
      paired         <= 1'b0;
      first_count    <= '0;
      measured_code  <= '0;
      measured_count <= '0;
      retries        <= '0;
      band           <= '0;
    end else if (stalled) begin
      locked <= 1'b0;
    end else if (window_good) begin
      case (phase)
        SEARCH: begin
          paired      <= !agreed;
          first_count <= count;
          if (agreed) begin
            if (bit_index != 0) begin
              trim      <= searched | (4'b0001 << (bit_index - 1));
              bit_index <= bit_index - 1;
            end else begin
              // Keep the count of the last trial, and measure the other code of the pair that
              // brackets the target, since the search alone can end a whole step off.
              measured_code  <= trim;
              measured_count <= count;
              phase          <= CHECK;
              if (fast) trim <= trim == 4'd15 ? 4'd14 : trim + 4'd1;
              else      trim <= trim - 4'd1;
            end
          end
        end

        // Measure the neighbour again while its step is out of range
        // After three more tries the band is clamped to its range, so that lock is never held off.
        CHECK: begin
          paired      <= !agreed;
          first_count <= count;
          if (agreed) begin
            if (step_usable || retries == 2'd3) begin
              band   <= step_band;
              locked <= 1'b1;
              phase  <= TRACK;
              if (other_error < error) trim <= measured_code;
            end else begin
              paired  <= 1'b0;
              retries <= retries + 2'd1;
            end
          end
        end

        TRACK: begin
          locked <= 1'b1;
          if (error > band) begin
            if (fast && trim != 4'd15) trim <= trim + 4'd1;
            if (!fast && trim != 4'd0) trim <= trim - 4'd1;
          end
        end

        default: phase <= SEARCH;
      endcase
    end
  end

endmodule
