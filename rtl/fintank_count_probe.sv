// Runs one counter window after reset, for d_cosim in transistor benches.
`timescale 1ns/1ps

module fintank_count_probe #(
  parameter int WINDOW      = 16,
  parameter int START_DELAY = 1,   // REF cycles from internal reset release to start, at least 1
  localparam int COUNT_WIDTH = fintank_counter_pkg::count_width(fintank_counter_pkg::count_high(
                                 WINDOW, fintank_counter_pkg::REF_KHZ, fintank_counter_pkg::DIVIDE,
                                 fintank_counter_pkg::F_HIGH_MHZ))
) (
  input  logic                   ref_clk,
  input  logic                   div_clk,
  input  logic                   rst_n,
  output logic [COUNT_WIDTH-1:0] count,
  output logic                   done,          // stays high once the window has ended
  output logic                   timeout,
  output logic                   out_of_range
);

  localparam int WAIT_WIDTH = $clog2(START_DELAY + 1);

  logic rst_meta, rst_sync;
  logic start, finished;
  logic [WAIT_WIDTH-1:0] wait_count;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // START PULSE
  always_ff @(posedge ref_clk or negedge rst_sync)
    if (!rst_sync) begin
      wait_count <= '0;
      start      <= 1'b0;
    end else begin
      start <= 1'b0;
      if (wait_count != WAIT_WIDTH'(START_DELAY)) begin
        wait_count <= wait_count + 1'b1;
        start      <= wait_count == WAIT_WIDTH'(START_DELAY - 1);
      end
    end

  fintank_counter #(
    .WINDOW(WINDOW)
  ) counter (
    .ref_clk      (ref_clk),
    .div_clk      (div_clk),
    .rst_n        (rst_n),
    .start        (start),
    .busy         (),
    .done         (finished),
    .count        (count),
    .timeout      (timeout),
    .out_of_range (out_of_range)
  );

  always_ff @(posedge ref_clk or negedge rst_sync)
    if (!rst_sync)     done <= 1'b0;
    else if (finished) done <= 1'b1;

endmodule
