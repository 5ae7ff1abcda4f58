// Counts divided oscillator cycles over a window of reference cycles.
`timescale 1ns/1ps

module fintank_counter #(
  parameter int WINDOW     = 256,         // REF cycles per window
  parameter int TIMEOUT    = WINDOW + 12, // REF cycles from start to a forced end
  parameter int REF_KHZ    = fintank_counter_pkg::REF_KHZ,
  parameter int DIVIDE     = fintank_counter_pkg::DIVIDE,
  parameter int F_LOW_MHZ  = fintank_counter_pkg::F_LOW_MHZ,
  parameter int F_HIGH_MHZ = fintank_counter_pkg::F_HIGH_MHZ,
  localparam int COUNT_LOW   = fintank_counter_pkg::count_low(WINDOW, REF_KHZ, DIVIDE, F_LOW_MHZ),
  localparam int COUNT_HIGH  = fintank_counter_pkg::count_high(WINDOW, REF_KHZ, DIVIDE, F_HIGH_MHZ),
  localparam int COUNT_WIDTH = fintank_counter_pkg::count_width(COUNT_HIGH)
) (
  input  logic                   ref_clk,
  input  logic                   div_clk,
  input  logic                   rst_n,
  input  logic                   start,
  output logic                   busy,
  output logic                   done,         // one REF cycle, after a count or a timeout
  output logic [COUNT_WIDTH-1:0] count,        // zero unless the last window ended cleanly
  output logic                   timeout,
  output logic                   out_of_range
);

  localparam int TIMER_WIDTH = $clog2(TIMEOUT + 1);
  localparam int SLOT_WIDTH  = $clog2(WINDOW + 1);

  // RESET SYNCHRONISERS
  logic ref_rst_meta, ref_rst_n;
  logic div_rst_meta, div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {ref_rst_n, ref_rst_meta} <= 2'b00;
    else        {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) {div_rst_n, div_rst_meta} <= 2'b00;
    else        {div_rst_n, div_rst_meta} <= {div_rst_meta, 1'b1};

  // DIV DOMAIN
  logic                   window;              // REF side window level
  logic                   window_meta, window_sync;
  logic                   window_seen;         // echo back to REF
  logic [COUNT_WIDTH-1:0] div_count;
  logic                   div_full;            // div_count has saturated

  // The saturation flag is registered one count ahead, so the increment's
  // enable comes straight from a flop. With the all-ones compare in series
  // with the incrementer the DIV path missed 3.7 ns at ss_n40C_1v60.
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_seen <= 1'b0;
      div_count   <= '0;
      div_full    <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_seen <= window_sync;
      if (window_sync && !window_seen) begin
        div_count <= COUNT_WIDTH'(1);
        div_full  <= 1'b0;
      end else if (window_sync && !div_full) begin
        div_count <= div_count + 1'b1;
        div_full  <= div_count == {{(COUNT_WIDTH-1){1'b1}}, 1'b0};
      end
    end

  // REF DOMAIN
  // The echo is the DIV side's own view of the window. It rises once the
  // count has been cleared and falls one DIV cycle after the last increment,
  // so REF reads div_count only after seeing it rise and then fall. A plain
  // toggle on close was not used because a DIV clock that stops and restarts
  // across windows can then hand REF an acknowledge from an older window.
  typedef enum logic [1:0] {IDLE, ARM, OPEN, CLOSE} state_t;

  state_t                 state;
  logic                   echo_meta, echo_sync;
  logic                   echo_risen;
  logic [SLOT_WIDTH-1:0]  slots_left;
  logic [TIMER_WIDTH-1:0] timer;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) {echo_sync, echo_meta} <= 2'b00;
    else            {echo_sync, echo_meta} <= {echo_meta, window_seen};

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= IDLE;
      window       <= 1'b0;
      echo_risen   <= 1'b0;
      slots_left   <= '0;
      timer        <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
      timeout      <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      done <= 1'b0;

      if (state != IDLE && timer == TIMER_WIDTH'(TIMEOUT - 1)) begin
        state        <= IDLE;
        window       <= 1'b0;
        busy         <= 1'b0;
        done         <= 1'b1;
        count        <= '0;
        timeout      <= 1'b1;
        out_of_range <= 1'b1;
      end else begin
        if (state != IDLE)
          timer <= timer + 1'b1;

        case (state)
          IDLE:
            if (start) begin
              state        <= ARM;
              timer        <= '0;
              busy         <= 1'b1;
              count        <= '0;
              timeout      <= 1'b0;
              out_of_range <= 1'b0;
            end

          // wait for the previous window to drain
          ARM:
            if (!echo_sync) begin
              state      <= OPEN;
              window     <= 1'b1;
              echo_risen <= 1'b0;
              slots_left <= SLOT_WIDTH'(WINDOW - 1);
            end

          OPEN: begin
            if (echo_sync)
              echo_risen <= 1'b1;
            if (slots_left == '0) begin
              state  <= CLOSE;
              window <= 1'b0;
            end else begin
              slots_left <= slots_left - 1'b1;
            end
          end

          CLOSE:
            if (echo_sync) begin
              echo_risen <= 1'b1;
            end else if (echo_risen) begin
              state        <= IDLE;
              busy         <= 1'b0;
              done         <= 1'b1;
              count        <= div_count;
              out_of_range <= div_count < COUNT_WIDTH'(COUNT_LOW) ||
                              div_count > COUNT_WIDTH'(COUNT_HIGH);
            end
        endcase
      end
    end

endmodule
