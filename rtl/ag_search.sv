// We climb the converter's capacitance first and step its frequency only when the bank is full,
// restarting the bank at c = 5 so that C*f keeps rising. After each step we wait 2^13 clocks, then
// time eight DUMP periods on CLK/8 together with the DUMP-high time within them, whose ratio goes
// as delivered power because the load current is constant. A code within the tie band of the best
// one steps on, and anything worse returns to the best code, locks, drops BUSY and gates the clock
// of everything but the trigger path.

module ag_search (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TRIG,
  input  logic       PD,
  input  logic       DUMP,
  output logic [6:0] C_EN,
  output logic [2:0] F_SEL,
  output logic       BUSY
);

  localparam int SETTLE_BITS  = 13;
  localparam int COUNT_BITS   = 10;
  localparam int PERIODS      = 8;

  localparam logic [COUNT_BITS-1:0] COUNT_FULL   = '1;
  localparam logic [COUNT_BITS-1:0] DUMP_NOMINAL = 10'd128;   // eight 4 us dumps in CLK periods

  typedef enum logic [2:0] {
    SETTLE,
    WAIT_EDGE,
    COUNT,
    MULTIPLY,
    SCALE,
    DECIDE,
    PAUSE,
    LOCKED
  } state_t;

  // Tie band: 1.5 switching periods of the nominal f_k = 130 kHz * 1.39^k in 250 ns counts, plus one
  function automatic logic [5:0] tie_band(input logic [2:0] freq);
    case (freq)
      3'd0:    tie_band = 6'd47;
      3'd1:    tie_band = 6'd34;
      3'd2:    tie_band = 6'd25;
      3'd3:    tie_band = 6'd18;
      3'd4:    tie_band = 6'd13;
      3'd5:    tie_band = 6'd10;
      3'd6:    tie_band = 6'd7;
      default: tie_band = 6'd6;
    endcase
  endfunction

  function automatic logic [6:0] thermometer(input logic [2:0] cap);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (cap > 3'(i));
  endfunction

  // Reset release synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // Trigger path on the free-running clock
  logic [2:0] trig_pipe;
  logic       start;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      trig_pipe <= '0;
      start     <= 1'b0;
    end else begin
      trig_pipe <= {trig_pipe[1:0], TRIG};
      start     <= trig_pipe[1] & ~trig_pipe[2];
    end

  // Clock gate
  logic busy;
  logic gate_enable;
  logic gate_latched;
  logic gclk;

  assign gate_enable = busy | start;

  always_latch
    if (!CLK) gate_latched = gate_enable;

  assign gclk = CLK & gate_latched;

  // Input synchronisers
  logic [2:0] dump_pipe;
  logic [1:0] pd_pipe;
  logic       dump_high;
  logic       dump_rise;
  logic       pd_sync;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      dump_pipe <= '0;
      pd_pipe   <= '0;
    end else begin
      dump_pipe <= {dump_pipe[1:0], DUMP};
      pd_pipe   <= {pd_pipe[0], PD};
    end

  assign dump_high = dump_pipe[1];
  assign dump_rise = dump_pipe[1] & ~dump_pipe[2];
  assign pd_sync   = pd_pipe[1];

  // Search state
  state_t                  state;
  logic [2:0]              cap, freq;
  logic [2:0]              best_cap, best_freq;
  logic [COUNT_BITS-1:0]   best_period, best_dump;
  logic                    found;
  logic [SETTLE_BITS-1:0]  timer;
  logic [2:0]              prescale;
  logic [COUNT_BITS-1:0]   period_count, dump_count;
  logic [3:0]              edges;
  logic                    saturated;

  // Arbiter. The products are formed serially, most significant bit first, in the sixteen
  // clocks after a count, because parallel multipliers would more than double the gate count.
  logic [3:0]              bit_index;
  logic [2*COUNT_BITS-1:0] new_by_best, best_by_new, dump_product;
  logic [2*COUNT_BITS+5:0] band_term;
  logic [5:0]              band;
  logic [2*COUNT_BITS+7:0] new_scaled, band_limit;
  logic                    valid, better, in_band, at_top;

  assign band       = tie_band((freq < best_freq) ? freq : best_freq);
  assign new_scaled = (2*COUNT_BITS+8)'({new_by_best, 7'd0});
  assign band_limit = (2*COUNT_BITS+8)'({best_by_new, 7'd0}) + (2*COUNT_BITS+8)'(band_term);

  assign valid   = !saturated && dump_count != '0;
  assign better  = new_by_best <= best_by_new;
  assign in_band = new_scaled <= band_limit;
  assign at_top  = cap == 3'd7 && freq == 3'd7;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state        <= SETTLE;
      busy         <= 1'b1;
      cap          <= '0;
      freq         <= '0;
      C_EN         <= '0;
      best_cap     <= '0;
      best_freq    <= '0;
      best_period  <= COUNT_FULL;
      best_dump    <= DUMP_NOMINAL;
      found        <= 1'b0;
      timer        <= '0;
      prescale     <= '0;
      period_count <= '0;
      dump_count   <= '0;
      edges        <= '0;
      saturated    <= 1'b0;
      bit_index    <= '0;
      new_by_best  <= '0;
      best_by_new  <= '0;
      dump_product <= '0;
      band_term    <= '0;
    end else if (start) begin
      state        <= SETTLE;
      busy         <= 1'b1;
      cap          <= '0;
      freq         <= '0;
      C_EN         <= '0;
      best_cap     <= '0;
      best_freq    <= '0;
      best_period  <= COUNT_FULL;
      best_dump    <= DUMP_NOMINAL;
      found        <= 1'b0;
      timer        <= '0;
      saturated    <= 1'b0;
    end else begin
      case (state)

        SETTLE:
          if (pd_sync)
            state <= PAUSE;
          else begin
            timer <= timer + 1'b1;
            if (&timer) begin
              state        <= WAIT_EDGE;
              prescale     <= '0;
              period_count <= '0;
              saturated    <= 1'b0;
              bit_index    <= 4'(COUNT_BITS - 1);
              new_by_best  <= '0;
              best_by_new  <= '0;
              dump_product <= '0;
              band_term    <= '0;
            end
          end

        // The period counter doubles as a time-out while we wait for the first edge
        WAIT_EDGE:
          if (pd_sync)
            state <= PAUSE;
          else if (dump_rise) begin
            state        <= COUNT;
            prescale     <= '0;
            period_count <= '0;
            dump_count   <= COUNT_BITS'(1);
            edges        <= '0;
          end else begin
            prescale <= prescale + 1'b1;
            if (&prescale) begin
              period_count <= period_count + 1'b1;
              if (period_count == COUNT_FULL - 1'b1) begin
                state     <= MULTIPLY;
                saturated <= 1'b1;
              end
            end
          end

        COUNT:
          if (pd_sync)
            state <= PAUSE;
          else if (dump_rise && edges == 4'(PERIODS - 1))
            state <= MULTIPLY;
          else begin
            if (dump_rise)
              edges <= edges + 1'b1;
            if (dump_high && dump_count != COUNT_FULL)
              dump_count <= dump_count + 1'b1;
            prescale <= prescale + 1'b1;
            if (&prescale) begin
              period_count <= period_count + 1'b1;
              if (period_count == COUNT_FULL - 1'b1) begin
                state     <= MULTIPLY;
                saturated <= 1'b1;
              end
            end
          end

        MULTIPLY: begin
          new_by_best  <= (new_by_best << 1) + (best_dump[bit_index] ? (2*COUNT_BITS)'(period_count) : '0);
          best_by_new  <= (best_by_new << 1) + (dump_count[bit_index] ? (2*COUNT_BITS)'(best_period) : '0);
          dump_product <= (dump_product << 1) + (dump_count[bit_index] ? (2*COUNT_BITS)'(best_dump) : '0);
          bit_index    <= bit_index - 1'b1;
          if (bit_index == '0) begin
            state     <= SCALE;
            bit_index <= 4'd5;
          end
        end

        SCALE: begin
          band_term <= (band_term << 1) + (band[bit_index[2:0]] ? (2*COUNT_BITS+6)'(dump_product) : '0);
          bit_index <= bit_index - 1'b1;
          if (bit_index == '0)
            state <= DECIDE;
        end

        DECIDE: begin
          state <= SETTLE;
          timer <= '0;

          // Until a count is valid only the capacitance steps, and (7, 0) locks
          if (!valid && !found) begin
            if (cap == 3'd7) begin
              state <= LOCKED;
              busy  <= 1'b0;
            end else begin
              cap  <= cap + 1'b1;
              C_EN <= thermometer(cap + 1'b1);
            end

          // Step on within the band, but never past (7, 7)
          end else if (valid && (!found || in_band) && !at_top) begin
            if (!found || better) begin
              best_cap    <= cap;
              best_freq   <= freq;
              best_period <= period_count;
              best_dump   <= dump_count;
              found       <= 1'b1;
            end
            if (cap == 3'd7) begin
              cap  <= 3'd5;
              freq <= freq + 1'b1;
              C_EN <= thermometer(3'd5);
            end else begin
              cap  <= cap + 1'b1;
              C_EN <= thermometer(cap + 1'b1);
            end

          // Return to the best code and lock
          end else begin
            state <= LOCKED;
            busy  <= 1'b0;
            if (!(valid && better)) begin
              cap  <= best_cap;
              freq <= best_freq;
              C_EN <= thermometer(best_cap);
            end
          end
        end

        PAUSE:
          if (!pd_sync) begin
            state <= SETTLE;
            timer <= '0;
          end

        default: ;

      endcase
    end

  assign F_SEL = freq;
  assign BUSY  = busy;

endmodule
