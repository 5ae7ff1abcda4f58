// Oscillator and divide-by-16 for the logic benches, with frequencies read from a table of band, code and MHz.
`timescale 1ns/1fs

module fintank_osc_table (
  input  logic       EN,
  input  logic       BAND,
  input  logic [3:0] D,
  output logic       DIV
);

  localparam real STARTUP_NS = 15.0;

  real table_mhz [0:1][0:15];   // at the oscillator, before the divider

  // TABLE
  initial begin : read_table
    string path;
    string line;
    string extra;
    int    file;
    int    band;
    int    code;
    int    fields;
    int    rows;
    int    number;
    real   mhz;
    bit    seen [0:1][0:15];

    if (!$value$plusargs("table=%s", path))
      $fatal(1, "fintank_osc_table: no +table=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "fintank_osc_table: cannot open %s", path);

    for (int b = 0; b < 2; b++)
      for (int c = 0; c < 16; c++)
        seen[b][c] = 1'b0;
    rows   = 0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#")
        continue;

      // a fourth field is refused as well as a missing one
      fields = $sscanf(line, "%d %d %f %s", band, code, mhz, extra);
      if (fields != 3 || band < 0 || band > 1 || code < 0 || code > 15 || mhz < 0.0)
        $fatal(1, "fintank_osc_table: line %0d is not 'band code freq_mhz': %s", number, line);
      if (seen[band][code])
        $fatal(1, "fintank_osc_table: line %0d repeats band %0d code %0d", number, band, code);
      seen[band][code]      = 1'b1;
      table_mhz[band][code] = mhz;
      rows++;
    end
    $fclose(file);

    if (rows != 32)
      $fatal(1, "fintank_osc_table: %0d data lines, 32 wanted", rows);
  end

  // MODE
  // The mode is taken from BAND when EN rises. The high band is bistable, so a
  // BAND change from low to high while EN is high leaves the low mode running
  // until the next quench, and a change from high to low moves to the low mode.
  // A BAND change in the time step of the EN rise counts as a change while EN
  // is high, whatever order the simulator runs the two in.
  logic    mode = 1'b0;
  logic    running = 1'b0;
  int      epoch = 0;            // bumps on every EN change
  int      ready = 0;
  logic    band_last = 1'b0;
  logic    band_before = 1'b0;   // BAND before its last change
  realtime band_moved = -1.0;

  always @(EN) begin
    epoch++;
    if (EN === 1'b1) begin
      mode  = BAND === 1'b1 && (band_moved != $realtime || band_before === 1'b1);
      ready <= #(STARTUP_NS) epoch;
    end else begin
      running = 1'b0;
      DIV     = 1'b0;
    end
  end

  always @(ready)
    if (ready == epoch && EN === 1'b1)
      running = 1'b1;

  always @(BAND) begin
    band_before = band_last;
    band_last   = BAND;
    band_moved  = $realtime;
    if (EN === 1'b1 && BAND !== 1'b1)
      mode = 1'b0;
  end

  function automatic real frequency();
    return $isunknown(D) ? 0.0 : table_mhz[mode][D];
  endfunction

  // DIVIDED CLOCK
  // Edges are placed at absolute times from the last change of frequency, so
  // rounding to the time precision does not build up over a window. A new
  // frequency takes effect from the next edge.
  initial DIV = 1'b0;

  always begin : divided
    int      run;
    int      edges;
    realtime base;
    realtime half;

    wait (running);
    run   = epoch;
    half  = 0.0;
    edges = 0;
    while (running && epoch == run) begin
      if (frequency() == 0.0) begin
        DIV  = 1'b0;
        half = 0.0;
        @(D or mode or running);
      end else begin
        if (half == 0.0) begin
          base  = $realtime;
          half  = 8000.0 / frequency();
          edges = 0;
        end else if (8000.0 / frequency() != half) begin
          base  = base + edges * half;
          half  = 8000.0 / frequency();
          edges = 0;
        end
        edges++;
        #(base + edges * half - $realtime);
        if (running && epoch == run)
          DIV = ~DIV;
      end
    end
  end

endmodule
