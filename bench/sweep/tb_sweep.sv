// Field sweep of the sequencer and the real-number model over a table of plate currents.
`timescale 1ns/1ps

module tb_sweep;

  localparam int MAX_POINTS = 4096;
  localparam int RESET_CLOCKS = 10;
  localparam int CLOCKS_PER_CYCLE = 1000;
  localparam int SPARE_CYCLES = 30;   // sequence after reset, with room to spare

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       wide_req = 1'b1;        // 25 mT range
  logic [3:0] hi, lo, rp, rn;
  logic       chop, wide, servo_en, servo_fast, valid;
  real        isc1 = 0.0, isc2 = 0.0, isc3 = 0.0, isc4 = 0.0;
  real        vout;

  always #50 clk = ~clk;

  seq sequencer (
    .clk(clk), .rst_n(rst_n), .wide_req(wide_req),
    .hi(hi), .lo(lo), .rp(rp), .rn(rn),
    .chop(chop), .wide(wide), .servo_en(servo_en), .servo_fast(servo_fast), .valid(valid)
  );

  ladvane_model model (
    .hi(hi), .lo(lo), .rp(rp), .rn(rn),
    .chop(chop), .wide(wide), .servo_en(servo_en), .servo_fast(servo_fast),
    .isc1(isc1), .isc2(isc2), .isc3(isc3), .isc4(isc4),
    .vout(vout)
  );

  // POINT TABLE
  int  point_count = 0;
  int  reset_before[MAX_POINTS];
  int  cycles_of[MAX_POINTS];
  real current[MAX_POINTS][4];

  task automatic read_points(input string path);
    int file, count, reset_flag, cycles;
    real i1, i2, i3, i4;
    string line;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_sweep: cannot open the point table %s", path);
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      count = $sscanf(line, "%d %d %f %f %f %f", reset_flag, cycles, i1, i2, i3, i4);
      if (count != 6)
        $fatal(1, "tb_sweep: %s: cannot read the line: %s", path, line);
      if (point_count == MAX_POINTS)
        $fatal(1, "tb_sweep: %s: more than %0d points", path, MAX_POINTS);
      if (cycles < 1)
        $fatal(1, "tb_sweep: %s: point %0d asks for %0d cycles", path, point_count, cycles);
      reset_before[point_count] = reset_flag;
      cycles_of[point_count] = cycles;
      current[point_count][0] = i1;
      current[point_count][1] = i2;
      current[point_count][2] = i3;
      current[point_count][3] = i4;
      point_count++;
    end
    $fclose(file);
    if (point_count == 0)
      $fatal(1, "tb_sweep: %s holds no points", path);
  endtask

  // PHASE FROM THE SELECTS
  // Returns 0 in the gap and -1 for any pattern outside the phase table.
  function automatic int phase_of(input logic [3:0] high, low, plus, minus);
    if ({high, low, plus, minus} === 16'h0000)
      return 0;
    for (int k = 0; k < 4; k++) begin
      if (high === 4'b0001 << k && low === 4'b0001 << ((k + 2) % 4)
          && plus === 4'b0001 << (k % 2 == 0 ? (k + 1) % 4 : (k + 3) % 4)
          && minus === 4'b0001 << (k % 2 == 0 ? (k + 3) % 4 : (k + 1) % 4))
        return k + 1;
    end
    return -1;
  endfunction

  // SAMPLES
  // Every clock of a valid window is written, and otherwise only a change of point, phase, valid
  // or chop, which keeps the acquisition cycles after each reset short in the file.
  int   sample_file = 0;
  int   point = -1;
  int   phase = 0;
  int   last_point = -2, last_phase = -2;
  logic last_valid = 1'bx, last_chop = 1'bx;
  logic cycle_had_valid = 1'b0;
  int   valid_cycles = 0;
  int   clocks = 0;
  event boundary;

  always @(posedge clk) begin
    #25;
    clocks++;
    phase = phase_of(hi, lo, rp, rn);
    if (valid === 1'b1 || phase != last_phase || valid !== last_valid || chop !== last_chop
        || point != last_point)
      $fwrite(sample_file, "%.9e %0d %.9e %b %0d %b\n", $realtime * 1.0e-9, point, vout, valid, phase, chop);
    if (valid === 1'b1)
      cycle_had_valid = 1'b1;

    // the gap after phase 4 closes a cycle
    if (phase == 0 && last_phase == 4) begin
      if (cycle_had_valid)
        valid_cycles++;
      cycle_had_valid = 1'b0;
      -> boundary;
    end
    last_point = point;
    last_phase = phase;
    last_valid = valid;
    last_chop = chop;
  end

  // SWEEP
  string points_path, samples_path;

  initial begin
    if (!$value$plusargs("points=%s", points_path))
      $fatal(1, "tb_sweep: no +points=FILE");
    if (!$value$plusargs("samples=%s", samples_path))
      $fatal(1, "tb_sweep: no +samples=FILE");
    read_points(points_path);
    sample_file = $fopen(samples_path, "w");
    if (sample_file == 0)
      $fatal(1, "tb_sweep: cannot write %s", samples_path);
    $fwrite(sample_file, "# time_s point vout_v valid phase chop\n");

    // The reset is driven low after time 0 so that the asynchronous reset sees an edge.
    #1 rst_n = 1'b0;

    for (int p = 0; p < point_count; p++) begin
      isc1 = current[p][0];
      isc2 = current[p][1];
      isc3 = current[p][2];
      isc4 = current[p][3];
      point = p;
      valid_cycles = 0;
      clocks = 0;
      if (p == 0 || reset_before[p] != 0) begin
        rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        rst_n = 1'b1;
      end
      while (valid_cycles < cycles_of[p])
        @(boundary);
    end

    $fwrite(sample_file, "# end\n");
    $fclose(sample_file);
    $finish;
  end

  // A sequencer that never raises valid or never closes a cycle would leave the sweep waiting
  // for ever, so every point gets a limited count of clocks.
  always @(posedge clk)
    if (point >= 0 && clocks > (cycles_of[point] + SPARE_CYCLES) * CLOCKS_PER_CYCLE + RESET_CLOCKS)
      $fatal(1, "tb_sweep: point %0d got %0d of %0d valid cycles in %0d clocks", point, valid_cycles,
             cycles_of[point], clocks);

endmodule
