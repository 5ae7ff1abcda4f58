// Self-checking Icarus testbench for the window counter at 16 and 256 REF cycles.
`timescale 1ns/1ps

module counter_lane #(
  parameter int WINDOW = 16
) (
  input logic ref_clk,
  input logic div_clk,
  input logic rst_n
);

  import fintank_counter_pkg::*;

  localparam int TIMEOUT   = WINDOW + 12;
  localparam int LOW       = count_low(WINDOW, REF_KHZ, DIVIDE, F_LOW_MHZ);
  localparam int HIGH      = count_high(WINDOW, REF_KHZ, DIVIDE, F_HIGH_MHZ);
  localparam int WIDTH     = count_width(HIGH);
  localparam int SATURATED = 2 ** WIDTH - 1;

  logic             start = 1'b0;
  logic             busy, done, timeout, out_of_range;
  logic [WIDTH-1:0] count;

  int passed   = 0;
  int failed   = 0;
  int unknowns = 0;
  bit watch    = 1'b0;

  fintank_counter #(
    .WINDOW(WINDOW)
  ) dut (
    .ref_clk      (ref_clk),
    .div_clk      (div_clk),
    .rst_n        (rst_n),
    .start        (start),
    .busy         (busy),
    .done         (done),
    .count        (count),
    .timeout      (timeout),
    .out_of_range (out_of_range)
  );

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL window %0d at %0.3f ns: %s", WINDOW, $realtime, what);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Icarus 13 returns 1 from $isunknown of a concatenation, so the outputs
  // are gathered into one vector first.
  logic [WIDTH+3:0] outputs;
  assign outputs = {busy, done, count, timeout, out_of_range};

  always @(negedge ref_clk or outputs)
    if (watch && $isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("FAIL window %0d at %0.3f ns: unknown output %b", WINDOW, $realtime, outputs);
    end

  // REFERENCE COUNT
  // DIV edges are counted from their times, so an edge that shares its time
  // step with the window's opening edge counts and one at the closing edge
  // does not, whatever order the simulator runs them in.
  int      div_edges = 0;
  realtime last_div_edge = -1.0;
  int      open_edges = 0;
  int      exact = 0;
  bit      opened = 1'b0;
  realtime open_time = 0.0;
  realtime window_ns = 0.0;

  function automatic int edges_before_now();
    return div_edges - int'(last_div_edge == $realtime);
  endfunction

  always @(posedge div_clk) begin
    div_edges++;
    last_div_edge = $realtime;
  end

  always @(posedge dut.window) begin
    open_edges = edges_before_now();
    open_time  = $realtime;
    opened     = 1'b1;
  end

  always @(negedge dut.window) begin
    exact     = edges_before_now() - open_edges;
    window_ns = $realtime - open_time;
  end

  // WINDOW TASKS
  task automatic begin_window();
    opened = 1'b0;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
  endtask

  // expect_timeout is 0 (never), 1 (always) or 2 (either outcome is correct)
  task automatic finish_window(input int expect_timeout, input string label);
    int cycles = 0;
    bit seen   = done;
    int wanted;

    while (!seen && cycles < TIMEOUT + 8) begin
      @(negedge ref_clk);
      seen = done;
      cycles++;
    end
    check(seen, $sformatf("%s: no done within %0d REF cycles", label, TIMEOUT + 8));
    if (!seen)
      return;

    if (expect_timeout == 0)
      check(!timeout, $sformatf("%s: timeout raised", label));
    else if (expect_timeout == 1)
      check(timeout, $sformatf("%s: no timeout", label));

    if (timeout) begin
      check(count == 0 && out_of_range,
            $sformatf("%s: timed out with count %0d, out_of_range %b", label, count, out_of_range));
    end else begin
      check(window_ns == 20.0 * WINDOW,
            $sformatf("%s: window lasted %0.3f ns", label, window_ns));
      wanted = exact < SATURATED ? exact : SATURATED;
      check(opened && count + 1 >= wanted && count <= wanted + 1,
            $sformatf("%s: count %0d against %0d DIV edges in the window", label, count, exact));
      check(out_of_range == (count < LOW || count > HIGH),
            $sformatf("%s: out_of_range %b at count %0d (range %0d to %0d)",
                      label, out_of_range, count, LOW, HIGH));
    end

    @(negedge ref_clk);
    check(!busy && !done, $sformatf("%s: busy or done still high", label));
  endtask

  task automatic measure(input int expect_timeout, input string label);
    begin_window();
    finish_window(expect_timeout, label);
  endtask

  task automatic expect_range(input bit flag, input string label);
    check(!timeout && out_of_range == flag,
          $sformatf("%s: count %0d, out_of_range %b", label, count, out_of_range));
  endtask

  task automatic expect_cleared(input string label);
    check(count == 0 && !busy && !done && !timeout && !out_of_range,
          $sformatf("%s: outputs not cleared (%b %b %0d %b %b)",
                    label, busy, done, count, timeout, out_of_range));
  endtask

  task automatic expect_quiet(input int cycles, input string label);
    bit spoke = 1'b0;
    repeat (cycles) begin
      @(negedge ref_clk);
      spoke |= done | busy;
    end
    check(!spoke, $sformatf("%s: done or busy after reset", label));
  endtask

endmodule


module counter_tb;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n   = 1'b1;

  always #10 ref_clk = ~ref_clk;

  // DIV SOURCE
  realtime div_half    = 5.0;
  realtime div_shift   = 0.0;
  bit      div_running = 1'b1;

  always begin
    if (div_running) begin
      #(div_half + div_shift);
      div_shift = 0.0;
      div_clk   = ~div_clk;
    end else begin
      @(div_running);
    end
  end

  task automatic set_div_mhz(input real mhz);
    div_half = 500.0 / mhz;
  endtask

  task automatic stop_div();
    div_running = 1'b0;
    #(4 * div_half);
  endtask

  task automatic run_div();
    div_running = 1'b1;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge ref_clk);
  endtask

  counter_lane #(.WINDOW(16))  lane16  (.ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n));
  counter_lane #(.WINDOW(256)) lane256 (.ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n));

  // Each window starts from a fresh DIV phase, stepped by the golden ratio
  // of a DIV period so that the phases spread evenly over the sweep.
  task automatic sweep(input int window, input real mhz, input int windows);
    real fraction;
    string label;

    set_div_mhz(mhz);
    idle(4);
    for (int i = 0; i < windows; i++) begin
      fraction  = i * 0.6180339887;
      fraction  = fraction - $floor(fraction);
      div_shift = fraction * 2.0 * div_half;
      label     = $sformatf("DIV %0.2f MHz, window %0d", mhz, i);
      if (window == 16) lane16.measure(0, label);
      else              lane256.measure(0, label);
    end
  endtask

  task automatic range_case(input int window, input real mhz, input bit flag);
    string label = $sformatf("range at DIV %0.2f MHz", mhz);

    set_div_mhz(mhz);
    idle(4);
    if (window == 16) begin
      lane16.measure(0, label);
      lane16.expect_range(flag, label);
    end else begin
      lane256.measure(0, label);
      lane256.expect_range(flag, label);
    end
  endtask

  task automatic stopped_cases(input int window);
    set_div_mhz(137.5);
    idle(4);

    // stopped before the request
    stop_div();
    if (window == 16) lane16.measure(1, "DIV stopped before start");
    else              lane256.measure(1, "DIV stopped before start");
    run_div();
    idle(4);
    if (window == 16) lane16.measure(0, "first window after DIV restarts");
    else              lane256.measure(0, "first window after DIV restarts");

    // stopped inside the window, restarted while idle
    if (window == 16) lane16.begin_window();
    else              lane256.begin_window();
    idle(window / 2);
    stop_div();
    if (window == 16) lane16.finish_window(1, "DIV stopped mid-window");
    else              lane256.finish_window(1, "DIV stopped mid-window");
    run_div();
    idle(4);
    if (window == 16) lane16.measure(0, "window after a mid-window stop");
    else              lane256.measure(0, "window after a mid-window stop");

    // stopped inside the window, restarted after the next request
    if (window == 16) lane16.begin_window();
    else              lane256.begin_window();
    idle(window / 2);
    stop_div();
    if (window == 16) lane16.finish_window(1, "DIV stopped mid-window again");
    else              lane256.finish_window(1, "DIV stopped mid-window again");
    if (window == 16) lane16.begin_window();
    else              lane256.begin_window();
    idle(3);
    run_div();
    if (window == 16) lane16.finish_window(2, "DIV restarted after the next request");
    else              lane256.finish_window(2, "DIV restarted after the next request");
    idle(4);
    if (window == 16) lane16.measure(0, "window after a late restart");
    else              lane256.measure(0, "window after a late restart");
  endtask

  task automatic reset_case(input int window);
    set_div_mhz(137.5);
    idle(4);

    if (window == 16) lane16.begin_window();
    else              lane256.begin_window();
    idle(window / 2);
    #3.7 rst_n = 1'b0;
    #1;
    lane16.expect_cleared("in reset");
    lane256.expect_cleared("in reset");
    idle(3);
    #7.1 rst_n = 1'b1;
    if (window == 16) lane16.expect_quiet(2 * (window + 12), "after mid-window reset");
    else              lane256.expect_quiet(2 * (window + 12), "after mid-window reset");
    if (window == 16) lane16.measure(0, "window after reset");
    else              lane256.measure(0, "window after reset");
  endtask

  // SEQUENCE
  int passed;
  int failed;
  int unknowns;

  initial begin
    #1 rst_n = 1'b0;
    #0.5;
    lane16.watch  = 1'b1;
    lane256.watch = 1'b1;
    #53.5 rst_n = 1'b1;
    idle(4);

    sweep(16, 106.0, 1000);
    sweep(16, 270.0, 1000);
    sweep(256, 106.0, 100);
    sweep(256, 270.0, 100);

    range_case(16, 80.0, 1'b1);
    range_case(16, 137.5, 1'b0);
    range_case(16, 300.0, 1'b1);
    range_case(16, 400.0, 1'b1);
    range_case(256, 80.0, 1'b1);
    range_case(256, 137.5, 1'b0);
    range_case(256, 300.0, 1'b1);

    stopped_cases(16);
    stopped_cases(256);

    reset_case(16);
    reset_case(256);

    // SUMMARY
    unknowns = lane16.unknowns + lane256.unknowns;
    passed   = lane16.passed + lane256.passed + int'(unknowns == 0);
    failed   = lane16.failed + lane256.failed + int'(unknowns != 0);
    if (unknowns != 0)
      $display("FAIL: %0d unknown output samples after reset", unknowns);
    $display("failures = %0d", failed);
    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
