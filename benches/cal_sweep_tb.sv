// Runs one calibration per target from a list and prints the band and code found.
`timescale 1ns/1ps

module cal_sweep_tb;

  localparam int HANG_CYCLES  = 25000;  // about four times the longest calibration
  localparam int START_HIGH   = 2;      // REF cycles of a START pulse, the shortest the synchroniser takes for certain
  localparam int START_CYCLES = 3;      // REF cycles from a START rise to the logic's answer

  logic       REF    = 1'b0;
  logic       RST_N  = 1'b1;
  logic       START  = 1'b0;
  logic [9:0] TARGET = '0;
  logic       DIV;
  logic       EN, BAND;
  logic [3:0] D;
  logic       CAL_BUSY, CAL_DONE, CAL_FAIL;

  always #10 REF = ~REF;

  fintank_cal dut (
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
    .DIV  (DIV)
  );

  task automatic reset_pulse();
    @(negedge REF) RST_N = 1'b0;
    @(negedge REF) RST_N = 1'b1;
    repeat (4) @(negedge REF);
  endtask

  // TARGET LIST
  int targets [$];

  initial begin : sweep
    string path;
    string line;
    string extra;
    int    file;
    int    target;
    int    number;
    int    cycles;
    string status;

    if (!$value$plusargs("targets=%s", path))
      $fatal(1, "cal_sweep_tb: no +targets=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cal_sweep_tb: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#")
        continue;
      if ($sscanf(line, "%d %s", target, extra) != 1 || target < 0 || target > 1023)
        $fatal(1, "cal_sweep_tb: line %0d is not one TARGET from 0 to 1023: %s", number, line);
      targets.push_back(target);
    end
    $fclose(file);
    if (targets.size() == 0)
      $fatal(1, "cal_sweep_tb: no targets in %s", path);

    reset_pulse();

    // RUNS
    // Each run starts from the end of the last, and a hung run is reset. The
    // status is read only once the synchroniser has passed the START edge,
    // because until then it is still the last run's.
    foreach (targets[i]) begin
      @(negedge REF);
      TARGET = 10'(targets[i]);
      START  = 1'b1;
      repeat (START_HIGH) @(negedge REF);
      START  = 1'b0;
      repeat (START_CYCLES - START_HIGH) @(negedge REF);
      cycles = START_CYCLES;
      while ((!(CAL_DONE || CAL_FAIL) || CAL_BUSY) && cycles < HANG_CYCLES) begin
        @(negedge REF);
        cycles++;
      end

      if (CAL_BUSY || !(CAL_DONE || CAL_FAIL))
        status = "hang";
      else if (CAL_DONE && !CAL_FAIL && EN)
        status = "done";
      else
        status = "fail";
      $display("result %0d %0d %0d %s", targets[i], BAND, D, status);
      if (status == "hang")
        reset_pulse();
    end

    $finish;
  end

endmodule
