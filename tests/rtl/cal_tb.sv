// Self-checking Icarus testbench of the calibration logic around the table oscillator.
`timescale 1ns/1ps

module cal_tb;

  localparam int  WINDOW        = 1024;
  localparam int  COUNT_DIVIDE  = 64;     // divider and prescaler, DIV pin to counter clock
  localparam int  CAL_CYCLES    = 25000;  // bound on one calibration, about four times its length
  localparam real ALLOWANCE_PCT = 0.2;    // sweep: percent of the target allowed above the nearest code, for count quantisation
  localparam int  START_HIGH    = 2;      // REF cycles of a START pulse, the shortest the synchroniser takes for certain
  localparam int  START_CYCLES  = 3;      // REF cycles from a START rise to the logic's answer

  logic       REF    = 1'b0;
  logic       RST_N  = 1'b1;
  logic       START  = 1'b0;
  logic [9:0] TARGET = '0;
  logic       DIV;
  logic       EN, BAND;
  logic [3:0] D;
  logic       CAL_BUSY, CAL_DONE, CAL_FAIL;
  logic       osc_div;

  always #10 REF = ~REF;

  fintank_cal #(
    .WINDOW(WINDOW)
  ) dut (
    .REF      (REF),
    .RST_N    (RST_N),
    .START    (START),
    .TARGET   (TARGET),
    .DIV      (DIV),
    .EN       (EN),
    .BAND     (BAND),
    .D        (D),
    .CAL_BUSY (CAL_BUSY),
    .CAL_DONE (CAL_DONE),
    .CAL_FAIL (CAL_FAIL)
  );

  fintank_osc_table osc (
    .EN   (EN),
    .BAND (BAND),
    .D    (D),
    .DIV  (osc_div)
  );

  // DIV SOURCE
  typedef enum int {OSCILLATOR, HELD_LOW, HELD_HIGH, BENCH_CLOCK} source_t;

  source_t div_source  = OSCILLATOR;
  logic    bench_clock = 1'b0;
  realtime bench_half  = 4.0;

  always begin
    wait (div_source == BENCH_CLOCK);
    #(bench_half) bench_clock = ~bench_clock;
  end

  always_comb
    case (div_source)
      OSCILLATOR: DIV = osc_div;
      HELD_LOW:   DIV = 1'b0;
      HELD_HIGH:  DIV = 1'b1;
      default:    DIV = bench_clock;
    endcase

  // CHECKS
  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // QUENCH MONITOR
  // Each rule is checked by time, so that two changes in one time step are
  // caught whatever order the simulator runs them in.
  bit      monitor = 1'b0;
  realtime en_fell = -1.0e9;
  realtime en_rose = -1.0e9;
  realtime setting_changed = -1.0e9;
  realtime window_opened = 0.0;
  bit      quenched = 1'b1;
  int      windows = 0;

  always @(EN)
    if (EN === 1'b0) begin
      en_fell  = $realtime;
      quenched = 1'b1;
    end else if (EN === 1'b1) begin
      en_rose = $realtime;
      if (monitor) begin
        check(setting_changed != $realtime, "EN rose in the time step of a BAND or D change");
        check($realtime - en_fell >= 40.0,
              $sformatf("EN low for %0.1f ns, 40 ns wanted", $realtime - en_fell));
      end
    end

  always @(BAND or D) begin
    setting_changed = $realtime;
    if (monitor && RST_N === 1'b1) begin
      check(EN === 1'b0 && en_rose != $realtime,
            $sformatf("BAND %b D %0d set while EN is high", BAND, D));
      if (EN === 1'b0)
        check($realtime - en_fell >= 40.0,
              $sformatf("BAND %b D %0d set %0.1f ns after EN fell, 40 ns wanted",
                        BAND, D, $realtime - en_fell));
    end
  end

  always @(posedge dut.counter.window)
    if (monitor) begin
      windows++;
      window_opened = $realtime;
      check(EN === 1'b1 && $realtime - en_rose >= 160.0,
            $sformatf("window opened %0.1f ns after EN rose, 160 ns wanted", $realtime - en_rose));
      check(quenched, "window opened without a quench since the last one");
      quenched = 1'b0;
    end

  always @(negedge dut.counter.window)
    if (monitor && RST_N === 1'b1)
      check(EN === 1'b1 && en_fell < window_opened && setting_changed < window_opened,
            "EN or the setting moved inside a window");

  // COUNT AGAINST THE TABLE
  // A count is taken at the frequency of BAND and D, so an oscillator left in
  // the other mode shows as a wrong count.
  real expected_count;
  real count_full;

  always @(posedge REF)
    if (monitor && div_source == OSCILLATOR && dut.count_done && !dut.count_timeout) begin
      expected_count = osc.table_mhz[BAND][D] * WINDOW * 20.0 / (COUNT_DIVIDE * 1000.0);
      count_full     = 2.0 ** $bits(dut.count) - 1.0;
      if (expected_count > count_full)   // the counter stops at all ones
        expected_count = count_full;
      check(dut.count >= expected_count - 1.0 && dut.count <= expected_count + 1.0,
            $sformatf("count %0d at BAND %b D %0d, %0.2f wanted", dut.count, BAND, D, expected_count));
    end

  // TABLE EXPECTATIONS
  function automatic real error_pct(input int target, input bit band, input int code);
    real wanted = 5.0 * target;
    return 100.0 * (osc.table_mhz[band][code] > wanted ? osc.table_mhz[band][code] - wanted
                                                      : wanted - osc.table_mhz[band][code]) / wanted;
  endfunction

  function automatic int nearest_code(input int target, input bit band);
    int best = 0;
    for (int code = 1; code < 16; code++)
      if (error_pct(target, band, code) < error_pct(target, band, best))
        best = code;
    return best;
  endfunction

  // CALIBRATION TASKS
  // returns once the synchroniser has passed the edge, so the status is the new one
  task automatic pulse_start(input int target);
    @(negedge REF);
    TARGET = 10'(target);
    START  = 1'b1;
    repeat (START_HIGH) @(negedge REF);
    START = 1'b0;
    repeat (START_CYCLES - START_HIGH) @(negedge REF);
  endtask

  // returns the REF cycles from the START rise to the end, or -1 on no end
  task automatic wait_end(input string label, output int cycles);
    cycles = START_CYCLES;
    while (!(CAL_DONE || CAL_FAIL) || CAL_BUSY) begin
      if (cycles >= CAL_CYCLES) begin
        check(1'b0, $sformatf("%s: no end within %0d REF cycles", label, CAL_CYCLES));
        cycles = -1;
        return;
      end
      @(negedge REF);
      cycles++;
    end
  endtask

  // The status answers on the third REF edge after START rises, through the
  // synchroniser. A refusal after a refusal changes nothing and is not timed.
  realtime start_rose = -1.0e9;
  realtime answered   = -1.0e9;

  always @(posedge START)
    start_rose = $realtime;

  always @(CAL_BUSY or CAL_DONE or CAL_FAIL)
    answered = $realtime;

  // waits in a running calibration until a number of windows have opened
  task automatic wait_windows(input int count, input string label);
    int cycles;

    cycles = 0;
    while (windows < count) begin
      if (CAL_BUSY !== 1'b1 || cycles >= CAL_CYCLES) begin
        check(1'b0, $sformatf("%s: calibration ended or stalled after %0d windows, %0d wanted",
                              label, windows, count));
        return;
      end
      @(negedge REF);
      cycles++;
    end
  endtask

  task automatic calibrate(input int target, input string label, output int cycles);
    windows = 0;
    pulse_start(target);
    if (answered > start_rose)
      check(answered - start_rose > 40.0 && answered - start_rose <= 60.0,
            $sformatf("%s: status answered %0.1f ns after START rose, 40 to 60 ns wanted", label,
                      answered - start_rose));
    wait_end(label, cycles);
  endtask

  // exact asks for the nearest code, otherwise the sweep's allowance applies
  task automatic expect_done(input int target, input bit exact, input string label);
    bit  band;
    int  nearest;
    real chosen_error;
    real nearest_error;

    band          = target >= 540;
    nearest       = nearest_code(target, band);
    nearest_error = error_pct(target, band, nearest);

    check(CAL_DONE === 1'b1 && CAL_FAIL === 1'b0 && CAL_BUSY === 1'b0 && EN === 1'b1,
          $sformatf("%s: status DONE %b FAIL %b BUSY %b EN %b", label, CAL_DONE, CAL_FAIL, CAL_BUSY, EN));
    check(BAND === band, $sformatf("%s: BAND %b, %b wanted", label, BAND, band));
    check(osc.mode === BAND, $sformatf("%s: oscillator in mode %b with BAND %b", label, osc.mode, BAND));
    check(windows == 5 || windows == 6, $sformatf("%s: %0d windows, 5 or 6 wanted", label, windows));
    if (BAND !== band || $isunknown(D))
      return;

    chosen_error = error_pct(target, band, D);
    if (exact)
      check(D == nearest, $sformatf("%s: code %0d (%0.3f%%), nearest code %0d (%0.3f%%)",
                                    label, D, chosen_error, nearest, nearest_error));
    else
      check(chosen_error <= nearest_error + ALLOWANCE_PCT,
            $sformatf("%s: code %0d off by %0.3f%%, nearest code %0d off by %0.3f%%",
                      label, D, chosen_error, nearest, nearest_error));
  endtask

  task automatic expect_fail(input string label);
    check(CAL_FAIL === 1'b1 && CAL_DONE === 1'b0 && CAL_BUSY === 1'b0 && EN === 1'b0,
          $sformatf("%s: status FAIL %b DONE %b BUSY %b EN %b", label, CAL_FAIL, CAL_DONE, CAL_BUSY, EN));
  endtask

  // No code moves the bench clock's count, so the search runs to an end code. At
  // code 0 the last compare weighs codes 0 and 1, whose counts differ only by
  // the clock's phase, so it may keep either.
  task automatic expect_end_code(input int code, input string label);
    check(CAL_DONE === 1'b1 && CAL_FAIL === 1'b0 && CAL_BUSY === 1'b0 && EN === 1'b1,
          $sformatf("%s: status DONE %b FAIL %b BUSY %b EN %b", label, CAL_DONE, CAL_FAIL, CAL_BUSY, EN));
    if (code == 0)
      check(D === 4'd0 || D === 4'd1, $sformatf("%s: code %0d, 0 or 1 wanted", label, D));
    else
      check(D === 4'(code), $sformatf("%s: code %0d, %0d wanted", label, D, code));
    check(windows == 5 || windows == 6, $sformatf("%s: %0d windows, 5 or 6 wanted", label, windows));
  endtask

  task automatic expect_reset_levels(input string label);
    check({EN, BAND, D, CAL_BUSY, CAL_DONE, CAL_FAIL} === 9'b0,
          $sformatf("%s: outputs EN %b BAND %b D %b BUSY %b DONE %b FAIL %b",
                    label, EN, BAND, D, CAL_BUSY, CAL_DONE, CAL_FAIL));
  endtask

  // the result stays on the oscillator, and a START held high does not start again
  task automatic expect_held(input int cycles, input string label);
    realtime    since;
    logic [4:0] setting;
    bit         moved;

    since   = $realtime;
    setting = {BAND, D};
    moved   = 1'b0;
    repeat (cycles) begin
      @(negedge REF);
      moved |= CAL_BUSY !== 1'b0 || CAL_DONE !== 1'b1 || EN !== 1'b1 || {BAND, D} !== setting;
    end
    check(!moved && en_fell < since, $sformatf("%s: result not held for %0d REF cycles", label, cycles));
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge REF);
  endtask

  // CASES
  task automatic band_edges();
    int cycles;
    int edges [4] = '{400, 480, 600, 720};

    foreach (edges[i]) begin
      calibrate(edges[i], $sformatf("band edge %0d", edges[i]), cycles);
      expect_done(edges[i], 1'b1, $sformatf("band edge %0d", edges[i]));
      expect_held(20, $sformatf("band edge %0d", edges[i]));
    end
  endtask

  task automatic outside_bands();
    int cycles;
    int targets [7] = '{399, 481, 599, 721, 540, 0, 1023};
    logic [4:0] setting;

    foreach (targets[i]) begin
      // start from a finished calibration so that EN is high when the target is refused
      if (i == 0) begin
        calibrate(650, "before the refused targets", cycles);
        expect_done(650, 1'b0, "before the refused targets");
      end
      setting = {BAND, D};
      calibrate(targets[i], $sformatf("target %0d", targets[i]), cycles);
      check(cycles >= 0 && cycles <= START_CYCLES,
            $sformatf("target %0d: refused after %0d REF cycles, at most %0d wanted", targets[i], cycles,
                      START_CYCLES));
      check(windows == 0, $sformatf("target %0d: %0d windows opened", targets[i], windows));
      check({BAND, D} === setting, $sformatf("target %0d: BAND or D moved", targets[i]));
      expect_fail($sformatf("target %0d", targets[i]));
    end

    calibrate(470, "after the refused targets", cycles);
    expect_done(470, 1'b0, "after the refused targets");
  endtask

  task automatic start_while_busy();
    int cycles;
    int clean_code;
    int clean_windows;

    calibrate(450, "clean run for the busy case", cycles);
    expect_done(450, 1'b1, "clean run for the busy case");
    clean_code    = D;
    clean_windows = windows;

    // a second START with a new TARGET in mid-search
    windows = 0;
    pulse_start(450);
    wait_windows(2, "START while busy");
    idle(37);
    pulse_start(700);
    idle(1);
    TARGET = 10'd610;
    idle(300);
    START = 1'b1;
    wait_end("START while busy", cycles);
    check(BAND === 1'b0 && D === 4'(clean_code) && windows == clean_windows,
          $sformatf("START while busy: BAND %b code %0d with %0d windows, clean run gave 0, %0d, %0d",
                    BAND, D, windows, clean_code, clean_windows));
    expect_done(450, 1'b1, "START while busy");

    // START still high from the search
    expect_held(40, "START held high after the end");
    START = 1'b0;
    idle(2);
  endtask

  task automatic div_stopped();
    int  cycles;
    real dead_mhz;

    div_source = HELD_LOW;
    calibrate(450, "DIV held low", cycles);
    expect_fail("DIV held low");
    check(dut.counter.timeout === 1'b1 && dut.count === '0,
          $sformatf("DIV held low: timeout %b, count %0d", dut.counter.timeout, dut.count));

    div_source = HELD_HIGH;
    calibrate(650, "DIV held high", cycles);
    expect_fail("DIV held high");
    check(dut.counter.timeout === 1'b1 && dut.count === '0,
          $sformatf("DIV held high: timeout %b, count %0d", dut.counter.timeout, dut.count));

    // stops after two good windows, so a stale count would be at hand
    div_source = OSCILLATOR;
    windows    = 0;
    pulse_start(650);
    wait_windows(3, "DIV stopped in mid-search");
    div_source = HELD_LOW;
    wait_end("DIV stopped in mid-search", cycles);
    expect_fail("DIV stopped in mid-search");
    check(dut.counter.timeout === 1'b1 && dut.count === '0,
          $sformatf("DIV stopped in mid-search: timeout %b, count %0d", dut.counter.timeout, dut.count));
    div_source = OSCILLATOR;

    // a code that does not start
    dead_mhz            = osc.table_mhz[0][4];
    osc.table_mhz[0][4] = 0.0;
    calibrate(460, "low band code 4 dead", cycles);
    expect_fail("low band code 4 dead");
    check(dut.counter.timeout === 1'b1 && dut.count === '0, "low band code 4 dead: stale count");
    osc.table_mhz[0][4] = dead_mhz;
    calibrate(460, "low band code 4 back", cycles);
    expect_done(460, 1'b1, "low band code 4 back");

    // counts outside 1.7 to 4.3 GHz
    div_source = BENCH_CLOCK;
    bench_half = 8000.0 / 1650.0;
    calibrate(420, "DIV at 1.65 GHz", cycles);
    expect_fail("DIV at 1.65 GHz");
    bench_half = 8000.0 / 4400.0;
    calibrate(700, "DIV at 4.4 GHz", cycles);
    expect_fail("DIV at 4.4 GHz");

    // Just inside 1.7 to 4.3 GHz. The slowest counter clock must close its
    // window before the timeout.
    bench_half = 8000.0 / 1710.0;
    calibrate(400, "DIV at 1.71 GHz", cycles);
    expect_end_code(0, "DIV at 1.71 GHz");
    bench_half = 8000.0 / 4290.0;
    calibrate(720, "DIV at 4.29 GHz", cycles);
    expect_end_code(15, "DIV at 4.29 GHz");
    div_source = OSCILLATOR;

    calibrate(700, "after DIV faults", cycles);
    expect_done(700, 1'b0, "after DIV faults");
  endtask

  // A dead tank leaves the divider oscillating by itself, whatever EN, BAND and D
  // are. It must be refused by its count, above the range, and not by the timeout.
  task automatic dead_tank();
    int    cycles;
    int    targets [2] = '{450, 660};
    real   rates_mhz [5] = '{270.0, 360.0, 420.0, 490.0, 555.0};
    real   high_mhz [16];
    string label;

    div_source = BENCH_CLOCK;
    foreach (rates_mhz[i])
      foreach (targets[j]) begin
        label      = $sformatf("dead tank, DIV at %0.0f MHz, target %0d", rates_mhz[i], targets[j]);
        bench_half = 500.0 / rates_mhz[i];
        calibrate(targets[j], label, cycles);
        expect_fail(label);
        check(windows == 1, $sformatf("%s: refused after %0d windows, 1 wanted", label, windows));
        check(dut.count_timeout === 1'b0 && dut.count_out_of_range === 1'b1,
              $sformatf("%s: timeout %b, out of range %b at count %0d", label, dut.count_timeout,
                        dut.count_out_of_range, dut.count));
      end
    div_source = OSCILLATOR;

    // the table oscillator gives DIV at 490 MHz for every high band code
    foreach (high_mhz[code]) begin
      high_mhz[code]         = osc.table_mhz[1][code];
      osc.table_mhz[1][code] = 16.0 * 490.0;
    end
    calibrate(660, "dead high band", cycles);
    expect_fail("dead high band");
    check(windows == 1, $sformatf("dead high band: refused after %0d windows, 1 wanted", windows));
    check(dut.count_timeout === 1'b0 && dut.count_out_of_range === 1'b1,
          $sformatf("dead high band: timeout %b, out of range %b at count %0d", dut.count_timeout,
                    dut.count_out_of_range, dut.count));
    foreach (high_mhz[code])
      osc.table_mhz[1][code] = high_mhz[code];

    calibrate(660, "after the dead tank", cycles);
    expect_done(660, 1'b1, "after the dead tank");
  endtask

  // one band's table replaced by the other's
  task automatic wrong_mode();
    int  cycles;
    real low_mhz [16];
    real high_mhz [16];

    foreach (low_mhz[code]) begin
      low_mhz[code]  = osc.table_mhz[0][code];
      high_mhz[code] = osc.table_mhz[1][code];
    end

    foreach (low_mhz[code])
      osc.table_mhz[1][code] = low_mhz[code];
    calibrate(660, "high band in the low mode", cycles);
    expect_fail("high band in the low mode");
    check(windows == 1, $sformatf("high band in the low mode: refused after %0d windows, 1 wanted", windows));
    foreach (high_mhz[code])
      osc.table_mhz[1][code] = high_mhz[code];

    foreach (high_mhz[code])
      osc.table_mhz[0][code] = high_mhz[code];
    calibrate(450, "low band in the high mode", cycles);
    expect_fail("low band in the high mode");
    check(windows == 1, $sformatf("low band in the high mode: refused after %0d windows, 1 wanted", windows));
    foreach (low_mhz[code])
      osc.table_mhz[0][code] = low_mhz[code];

    calibrate(660, "high band restored", cycles);
    expect_done(660, 1'b1, "high band restored");
    calibrate(450, "low band restored", cycles);
    expect_done(450, 1'b1, "low band restored");

    // DIV 10 MHz either side of the split at the divider input
    div_source = BENCH_CLOCK;
    bench_half = 8000.0 / 2690.0;
    calibrate(660, "high band at 2.69 GHz", cycles);
    expect_fail("high band at 2.69 GHz");
    calibrate(450, "low band at 2.69 GHz", cycles);
    expect_end_code(15, "low band at 2.69 GHz");
    bench_half = 8000.0 / 2710.0;
    calibrate(660, "high band at 2.71 GHz", cycles);
    expect_end_code(0, "high band at 2.71 GHz");
    calibrate(450, "low band at 2.71 GHz", cycles);
    expect_fail("low band at 2.71 GHz");
    div_source = OSCILLATOR;
  endtask

  task automatic reset_in_search(input int target, input int windows_before, input int extra);
    int    cycles;
    int    windows_at_reset;
    string label;

    label   = $sformatf("reset at %0d after %0d windows and %0d cycles", target, windows_before, extra);
    windows = 0;
    pulse_start(target);
    wait_windows(windows_before, label);
    idle(extra);
    #3.3 RST_N = 1'b0;
    windows_at_reset = windows;
    #1;
    expect_reset_levels({label, ", in reset"});
    idle(3);
    expect_reset_levels({label, ", in reset"});
    #7.1 RST_N = 1'b1;
    idle(30);
    expect_reset_levels({label, ", after release"});
    check(windows == windows_at_reset, $sformatf("%s: window opened after reset", label));

    calibrate(target, {label, ", next calibration"}, cycles);
    expect_done(target, 1'b0, {label, ", next calibration"});
  endtask

  task automatic reset_after_done();
    int cycles;

    calibrate(620, "reset after done", cycles);
    expect_done(620, 1'b0, "reset after done");
    #3.3 RST_N = 1'b0;
    #1;
    expect_reset_levels("reset after done, in reset");

    // a START held high through reset does not start a calibration
    TARGET = 10'd650;
    START  = 1'b1;
    #17.1 RST_N = 1'b1;
    idle(30);
    expect_reset_levels("reset after done with START high, after release");
    START = 1'b0;
    idle(2);
  endtask

  task automatic sweep(input int step);
    int cycles;
    int longest = 0;

    for (int target = 400; target <= 720; target += step) begin
      if (target > 480 && target < 600)
        continue;
      calibrate(target, $sformatf("sweep %0d", target), cycles);
      expect_done(target, 1'b0, $sformatf("sweep %0d", target));
      longest = cycles > longest ? cycles : longest;
    end
    $display("sweep: longest calibration %0d REF cycles", longest);
  endtask

  // SEQUENCE
  initial begin
    #1 RST_N = 1'b0;
    #1 monitor = 1'b1;
    expect_reset_levels("first reset");
    #53 RST_N = 1'b1;
    idle(4);
    expect_reset_levels("after the first reset");

    band_edges();
    outside_bands();
    start_while_busy();
    div_stopped();
    dead_tank();
    wrong_mode();
    reset_in_search(700, 0, 2);
    reset_in_search(700, 0, 5);
    reset_in_search(430, 2, 100);
    reset_in_search(650, 4, 270);
    reset_in_search(650, 4, 1028);   // counter waiting for the echo to fall
    reset_in_search(650, 4, 1040);   // settling before the fifth window
    reset_in_search(410, 5, 7);
    reset_after_done();
    sweep(1);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  end

endmodule
