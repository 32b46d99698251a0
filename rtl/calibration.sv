// Start-up calibration controller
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
  // spans a disable therefore always finds it low when clk runs again. rst_n clears it too, so
  // that it is known before the first clk edge.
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

  // Count clk cycles over REFERENCE_PERIODS reference periods
  // After reset or enable the first edge is skipped, and the window opens on the next one.
  // The edge cycle counts as the first of a window, so a window of N cycles reads N.
  // The first clk edge after an enable still sees the window of before the disable, so
  // en_sync gates its end as well as the counter.
  localparam int PERIOD_BITS = $clog2(REFERENCE_PERIODS + 1);

  logic                   armed, counting;
  logic [PERIOD_BITS-1:0] periods;
  logic [COUNT_BITS-1:0]  count;
  logic                   window_done;

  assign window_done = en_sync && counting && ref_edge && (periods == REFERENCE_PERIODS - 1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      armed    <= 1'b0;
      counting <= 1'b0;
      periods  <= '0;
      count    <= '0;
    end else if (!en_sync) begin
      armed    <= 1'b0;
      counting <= 1'b0;
      periods  <= '0;
      count    <= '0;
    end else if (ref_edge && !armed) begin
      armed <= 1'b1;
    end else if (ref_edge && !counting) begin
      counting <= 1'b1;
      periods  <= '0;
      count    <= 1;
    end else if (counting) begin
      if (window_done) begin
        periods <= '0;
        count   <= 1;
      end else begin
        if (ref_edge) periods <= periods + 1'b1;
        if (count != COUNT_FULL) count <= count + 1'b1;
      end
    end
  end

  // Search, neighbour check and tracking
  // A count above the target means a fast clock, which more code slows.
  phase_t                phase;
  logic [1:0]            bit_index;
  logic [3:0]            measured_code;
  logic [COUNT_BITS-1:0] measured_count;
  logic [COUNT_BITS-1:0] step;
  logic                  fast;
  logic [COUNT_BITS-1:0] error, other_error, band;
  logic [3:0]            searched;

  assign fast        = count > TARGET_COUNT;
  assign error       = fast ? count - TARGET_COUNT : TARGET_COUNT - count;
  assign other_error = measured_count > TARGET_COUNT ? measured_count - TARGET_COUNT : TARGET_COUNT - measured_count;
  assign band        = (step >> 1) + 2;
  assign searched    = fast ? trim : trim & ~(4'b0001 << bit_index);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim           <= 4'd8;
      locked         <= 1'b0;
      phase          <= SEARCH;
      bit_index      <= 2'd3;
      measured_code  <= '0;
      measured_count <= '0;
      step           <= '0;
    end else if (window_done) begin
      case (phase)
        SEARCH: begin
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

        CHECK: begin
          step   <= count > measured_count ? count - measured_count : measured_count - count;
          locked <= 1'b1;
          phase  <= TRACK;
          if (other_error < error) trim <= measured_code;
        end

        TRACK: begin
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
