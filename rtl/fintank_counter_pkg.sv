// Count bounds and widths shared by the counter and its probe.
`timescale 1ns/1ps

package fintank_counter_pkg;

  // PRODUCT DEFAULTS
  localparam int REF_KHZ    = 50_000;
  localparam int DIVIDE     = 16;
  localparam int F_LOW_MHZ  = 1700;   // accepted range at the divider input
  localparam int F_HIGH_MHZ = 4300;

  // fewest counts a window can hold at the low frequency bound
  function automatic int count_low(int window, int ref_khz, int divide, int f_low_mhz);
    return int'((longint'(window) * f_low_mhz * 1000) / (longint'(divide) * ref_khz));
  endfunction

  // most counts a window can hold at the high frequency bound
  function automatic int count_high(int window, int ref_khz, int divide, int f_high_mhz);
    longint scale = longint'(divide) * ref_khz;
    return int'((longint'(window) * f_high_mhz * 1000 + scale - 1) / scale);
  endfunction

  // one spare code above count_high, where the counter saturates
  function automatic int count_width(int high);
    return $clog2(high + 2);
  endfunction

endpackage
