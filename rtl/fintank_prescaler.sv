// Divides DIV by four for the window counter, so that only these flops run at the DIV pin's rate.
`timescale 1ns/1ps

module fintank_prescaler (
  input  logic div_clk,
  input  logic rst_n,
  output logic count_clk   // div_clk over 4, 50 % duty
);

  // RESET SYNCHRONISER
  logic rst_meta, rst_sync;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // JOHNSON COUNTER
  // The reset clears lead through its data input, and follow and count_clk
  // follow it within two DIV edges. An asynchronous reset on these flops
  // missed its removal check by 0.09 ns at ss_n40C_1v60, where the kit's
  // removal time is 0.83 ns against one flop's clock to Q.
  // count_clk is a copy of follow one edge later, which keeps the clock root a
  // flop output that drives nothing but the counter's clock tree.
  logic lead, follow;

  always_ff @(posedge div_clk)
    {count_clk, follow, lead} <= {follow, lead, rst_sync && !follow};

endmodule
