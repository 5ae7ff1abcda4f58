// Reset test of the calibration logic alone, with DIV from a bench clock or held and the other inputs unknown or settled.
`timescale 1ns/1ps

module cal_reset_tb;

  localparam int OUTPUTS     = 9;
  localparam int START_DELAY = 2;   // REF cycles that the START synchroniser adds

  logic       REF    = 1'b0;
  logic       RST_N  = 1'bx;
  logic       START  = 1'bx;
  logic [9:0] TARGET = 'x;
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

  // DIV SOURCE
  typedef enum int {UNKNOWN, RUNNING, STOPPED_LOW, STOPPED_HIGH} source_t;

  source_t div_source  = UNKNOWN;
  logic    div_clock   = 1'b0;
  realtime div_half    = 8000.0 / 2200.0;

  always begin
    wait (div_source == RUNNING);
    #(div_half) div_clock = ~div_clock;
  end

  always_comb
    case (div_source)
      RUNNING:      DIV = div_clock;
      STOPPED_LOW:  DIV = 1'b0;
      STOPPED_HIGH: DIV = 1'b1;
      default:      DIV = 1'bx;
    endcase

  // UNKNOWN OUTPUTS
  // Each output bit is counted once, at the first sample that finds it X or Z.
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] flagged = '0;
  int                 samples = 0;
  string              names [OUTPUTS] = '{"CAL_FAIL", "CAL_DONE", "CAL_BUSY", "D[0]", "D[1]", "D[2]",
                                          "D[3]", "BAND", "EN"};

  assign outputs = {EN, BAND, D, CAL_BUSY, CAL_DONE, CAL_FAIL};

  task automatic sample(input string label);
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !flagged[i]) begin
        flagged[i] = 1'b1;
        $display("FAIL at %0.3f ns: %s is %b %s", $realtime, names[i], outputs[i], label);
      end
  endtask

  task automatic sample_cycles(input int cycles, input string label);
    repeat (cycles) begin
      @(negedge REF);
      sample(label);
      @(posedge REF);
      #0.1 sample(label);
    end
  endtask

  function automatic logic pick(input int level);
    return level == 0 ? 1'b0 : level == 1 ? 1'b1 : 1'bx;
  endfunction

  // RESET CASES
  // Inputs are unknown or at either level while RST_N is low. On release START
  // and DIV settle to a level, while TARGET may stay unknown because it is
  // sampled only on a START edge.
  task automatic reset_case(input source_t div_in_reset, input source_t div_after, input int start_in_reset,
                            input int start_after, input bit target_known);
    string label;

    label = $sformatf("(DIV %s then %s, START %b then %b, TARGET %s)", div_in_reset.name(),
                      div_after.name(), pick(start_in_reset), pick(start_after),
                      target_known ? "known" : "unknown");

    #3.7 RST_N = 1'b0;
    #0.1 sample({"at reset ", label});
    div_source = div_in_reset;
    START      = pick(start_in_reset);
    TARGET     = target_known ? 10'd650 : 'x;
    sample_cycles(4, {"in reset ", label});

    div_source = div_after;
    START      = pick(start_after);
    #5.3 RST_N = 1'b1;
    #0.1 sample({"at release ", label});
    sample_cycles(8, {"after release ", label});
  endtask

  // reset during a calibration, with every input going unknown at the reset
  task automatic reset_in_calibration(input int cycles);
    string label;

    label = $sformatf("(in a calibration, %0d REF cycles after the synchronised START)", cycles);
    div_source = RUNNING;
    START      = 1'b0;
    TARGET     = 10'd450;
    sample_cycles(4, {"before START ", label});
    START = 1'b1;
    sample_cycles(2, {"at START ", label});
    START = 1'b0;
    sample_cycles(START_DELAY + cycles, {"during ", label});

    #2.9 RST_N = 1'b0;
    div_source = UNKNOWN;
    START      = 1'bx;
    TARGET     = 'x;
    #0.1 sample({"at reset ", label});
    sample_cycles(4, {"in reset ", label});

    div_source = RUNNING;
    START      = 1'b0;
    #11.3 RST_N = 1'b1;
    sample_cycles(8, {"after release ", label});
  endtask

  // SEQUENCE
  int unknowns;

  initial begin
    // everything unknown, then the first reset
    #1 RST_N = 1'b0;
    #0.1 sample("at the first reset");
    sample_cycles(4, "in the first reset");
    div_source = STOPPED_LOW;
    START      = 1'b0;
    #2.2 RST_N = 1'b1;
    sample_cycles(8, "after the first reset");

    for (int during = UNKNOWN; during <= STOPPED_HIGH; during++)
      for (int start_in_reset = 0; start_in_reset < 3; start_in_reset++)
        for (int start_after = 0; start_after < 2; start_after++)
          reset_case(source_t'(during), during == UNKNOWN ? RUNNING : source_t'(during),
                     start_in_reset, start_after, (start_in_reset + start_after) % 2 == 1);
    reset_case(RUNNING, STOPPED_LOW, 1, 1, 1'b0);
    reset_case(STOPPED_HIGH, RUNNING, 2, 1, 1'b0);

    reset_in_calibration(3);
    reset_in_calibration(20);
    reset_in_calibration(700);

    unknowns = $countones(flagged);
    $display("%0d samples", samples);
    $display("unknowns = %0d", unknowns);
    $finish_and_return(unknowns != 0);
  end

endmodule
