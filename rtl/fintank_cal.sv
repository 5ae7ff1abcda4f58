// Searches the oscillator's band and bank code for a target frequency against the reference.
`timescale 1ns/1ps

module fintank_cal #(
  parameter int WINDOW = 1024   // REF cycles per count window
) (
  input  logic       REF,
  input  logic       RST_N,
  input  logic       START,
  input  logic [9:0] TARGET,   // 5 MHz units
  input  logic       DIV,
  output logic       EN,
  output logic       BAND,
  output logic [3:0] D,
  output logic       CAL_BUSY,
  output logic       CAL_DONE,
  output logic       CAL_FAIL
);

  import fintank_counter_pkg::*;

  // COUNT RATIO
  // The counter is clocked by DIV over 4 from the prescaler, so its bounds are
  // taken at the divider input over 16 times 4.
  localparam int PRESCALE     = 4;
  localparam int COUNT_DIVIDE = DIVIDE * PRESCALE;

  // TARGET SCALE
  // A count of c in a window matches TARGET t when c * SCALE equals t * WINDOW
  // (SCALE is 640 in the product), so both sides are compared as integers.
  localparam int UNIT_KHZ       = 5_000;
  localparam int SCALE          = COUNT_DIVIDE * REF_KHZ / UNIT_KHZ;
  localparam int COUNT_WIDTH    = count_width(count_high(WINDOW, REF_KHZ, COUNT_DIVIDE, F_HIGH_MHZ));
  localparam int COUNT_PRODUCT  = $clog2((2 ** COUNT_WIDTH) * SCALE);
  localparam int TARGET_PRODUCT = $clog2(1024 * WINDOW);
  localparam int PRODUCT_WIDTH  = COUNT_PRODUCT > TARGET_PRODUCT ? COUNT_PRODUCT : TARGET_PRODUCT;

  // BAND LIMITS
  localparam int         F_SPLIT_MHZ = 2700;   // between the bands, at the divider input
  localparam logic [9:0] LOW_MIN     = 10'd400;
  localparam logic [9:0] LOW_MAX     = 10'd480;
  localparam logic [9:0] HIGH_MIN    = 10'd600;
  localparam logic [9:0] HIGH_MAX    = 10'd720;
  localparam logic [9:0] BAND_SPLIT  = 10'(F_SPLIT_MHZ * 1000 / UNIT_KHZ);

  // A high band held in the low mode counts inside 1.7 to 4.3 GHz, so each
  // band's count must also fall on its own side of the split.
  localparam int SPLIT_FLOOR   = count_low(WINDOW, REF_KHZ, COUNT_DIVIDE, F_SPLIT_MHZ);    // high band fails at or below
  localparam int SPLIT_CEILING = count_high(WINDOW, REF_KHZ, COUNT_DIVIDE, F_SPLIT_MHZ);   // low band fails at or above

  // SEQUENCE TIMES
  localparam int QUENCH_CYCLES = 2;   // EN low before BAND and D change
  localparam int SETTLE_CYCLES = 8;   // EN high before the counter starts

  // RESET SYNCHRONISER
  logic rst_meta, rst_sync;

  always_ff @(posedge REF or negedge RST_N)
    if (!RST_N) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // DIV PRESCALER
  // A dead tank leaves the divider running by itself at up to 555 MHz, which
  // only the prescaler is timed for. Its count then lies above the range.
  logic count_clk;

  fintank_prescaler prescaler (
    .div_clk   (DIV),
    .rst_n     (RST_N),
    .count_clk (count_clk)
  );

  // WINDOW COUNTER
  logic                   count_start;
  logic                   count_done;
  logic [COUNT_WIDTH-1:0] count;
  logic                   count_timeout;
  logic                   count_out_of_range;

  /* verilator lint_off PINCONNECTEMPTY */
  fintank_counter #(
    .WINDOW (WINDOW),
    .DIVIDE (COUNT_DIVIDE)
  ) counter (
    .ref_clk      (REF),
    .div_clk      (count_clk),
    .rst_n        (RST_N),
    .start        (count_start),
    .busy         (),
    .done         (count_done),
    .count        (count),
    .timeout      (count_timeout),
    .out_of_range (count_out_of_range)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // START SYNCHRONISER
  // Every stage is reset high, so a START held high through reset must fall
  // and rise again before a calibration begins.
  logic start_meta, start_sync, start_last;
  logic start_rise;

  always_ff @(posedge REF or negedge rst_sync)
    if (!rst_sync) {start_last, start_sync, start_meta} <= 3'b111;
    else           {start_last, start_sync, start_meta} <= {start_sync, start_meta, START};

  assign start_rise = start_sync && !start_last;

  // COUNT COMPARE
  logic [9:0]               target;
  logic [PRODUCT_WIDTH-1:0] target_scaled;
  logic [PRODUCT_WIDTH-1:0] count_scaled;
  logic                     above;
  logic [PRODUCT_WIDTH-1:0] error;

  assign target_scaled = PRODUCT_WIDTH'(target) * PRODUCT_WIDTH'(WINDOW);
  assign count_scaled  = PRODUCT_WIDTH'(count) * PRODUCT_WIDTH'(SCALE);
  assign above         = count_scaled > target_scaled;
  assign error         = above ? count_scaled - target_scaled : target_scaled - count_scaled;

  logic target_valid;

  assign target_valid = (TARGET >= LOW_MIN && TARGET <= LOW_MAX) ||
                        (TARGET >= HIGH_MIN && TARGET <= HIGH_MAX);

  // SEARCH
  typedef enum logic [2:0] {IDLE, QUENCH, APPLY, SETTLE, MEASURE} state_t;
  typedef enum logic [1:0] {SEARCH, UPPER, FOUND, FINAL} phase_t;

  state_t                   state;
  phase_t                   phase;
  logic                     band;
  logic [3:0]               code;
  logic [3:0]               mask;          // bit under trial
  logic [3:0]               kept;
  logic [2:0]               timer;
  logic [PRODUCT_WIDTH-1:0] upper_error;   // error of the code above the one found

  assign kept = above ? code : code & ~mask;

  // count on the far side of the split for the band
  logic wrong_mode;

  assign wrong_mode = band ? count <= COUNT_WIDTH'(SPLIT_FLOOR) : count >= COUNT_WIDTH'(SPLIT_CEILING);

  always_ff @(posedge REF or negedge rst_sync)
    if (!rst_sync) begin
      state       <= IDLE;
      phase       <= SEARCH;
      target      <= '0;
      band        <= 1'b0;
      code        <= '0;
      mask        <= '0;
      timer       <= '0;
      upper_error <= '0;
      count_start <= 1'b0;
      EN          <= 1'b0;
      BAND        <= 1'b0;
      D           <= '0;
      CAL_BUSY    <= 1'b0;
      CAL_DONE    <= 1'b0;
      CAL_FAIL    <= 1'b0;
    end else begin
      count_start <= 1'b0;

      case (state)
        IDLE:
          if (start_rise) begin
            CAL_DONE <= 1'b0;
            EN       <= 1'b0;
            if (target_valid) begin
              state    <= QUENCH;
              phase    <= SEARCH;
              timer    <= '0;
              target   <= TARGET;
              band     <= TARGET >= BAND_SPLIT;
              code     <= 4'b1000;
              mask     <= 4'b1000;
              CAL_BUSY <= 1'b1;
              CAL_FAIL <= 1'b0;
            end else begin
              CAL_FAIL <= 1'b1;
            end
          end

        // EN has been low since entry
        QUENCH: begin
          timer <= timer + 1'b1;
          if (timer == 3'(QUENCH_CYCLES - 1)) begin
            state <= APPLY;
            BAND  <= band;
            D     <= code;
          end
        end

        APPLY: begin
          state <= SETTLE;
          timer <= '0;
          EN    <= 1'b1;
        end

        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == 3'(SETTLE_CYCLES - 1)) begin
            if (phase == FINAL) begin
              state    <= IDLE;
              CAL_BUSY <= 1'b0;
              CAL_DONE <= 1'b1;
            end else begin
              state       <= MEASURE;
              count_start <= 1'b1;
            end
          end
        end

        MEASURE:
          if (count_done) begin
            if (count_timeout || count_out_of_range || wrong_mode) begin
              state    <= IDLE;
              EN       <= 1'b0;
              CAL_BUSY <= 1'b0;
              CAL_FAIL <= 1'b1;
            end else if (phase == FOUND && (code == 4'hf || upper_error >= error)) begin
              // on a tie the code found by the search is kept
              state    <= IDLE;
              CAL_BUSY <= 1'b0;
              CAL_DONE <= 1'b1;
            end else begin
              state <= QUENCH;
              timer <= '0;
              EN    <= 1'b0;

              // The code above the one found is measured first, so keeping
              // the code found needs no further quench.
              case (phase)
                SEARCH:
                  if (!mask[0]) begin
                    mask <= mask >> 1;
                    code <= kept | (mask >> 1);
                  end else if (kept == 4'hf) begin
                    phase <= FOUND;
                    code  <= kept;
                  end else begin
                    phase <= UPPER;
                    code  <= kept + 1'b1;
                  end

                UPPER: begin
                  phase       <= FOUND;
                  code        <= code - 1'b1;
                  upper_error <= error;
                end

                FOUND: begin
                  phase <= FINAL;
                  code  <= code + 1'b1;
                end

                default: ;
              endcase
            end
          end

        default: state <= IDLE;
      endcase
    end

endmodule
