// Output per mT of the real-number model, driven by the sequencer.
`timescale 1ns/1ps

module tb_model;

  localparam real PERIOD = 100.0;          // 10 MHz clock, ns
  localparam real SAMPLE = 10.0;           // output sampling step, ns
  localparam int WINDOWS = 4;              // valid windows of one spin cycle
  // The model's noise leaves about 8 uT rms on one cycle's mean in the 5 mT range, so each sign of
  // the field is averaged over four cycles.
  localparam int CYCLES = 4;
  localparam int WAIT_CLOCKS = 20000;      // longest wait for a valid window, clocks (20 cycles)
  localparam real FIELD_TOLERANCE = 1.0e-9;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wide_req = 1'b1;
  logic [3:0] hi, lo, rp, rn;
  logic chop, wide, servo_en, servo_fast, valid;
  real isc1 = 0.0, isc2 = 0.0, isc3 = 0.0, isc4 = 0.0;
  real vout;

  always #(PERIOD / 2) clk = ~clk;

  seq sequencer (
    .clk(clk), .rst_n(rst_n), .wide_req(wide_req),
    .hi(hi), .lo(lo), .rp(rp), .rn(rn), .chop(chop), .wide(wide),
    .servo_en(servo_en), .servo_fast(servo_fast), .valid(valid)
  );

  ladvane_model channel (
    .hi(hi), .lo(lo), .rp(rp), .rn(rn), .chop(chop), .wide(wide),
    .servo_en(servo_en), .servo_fast(servo_fast),
    .isc1(isc1), .isc2(isc2), .isc3(isc3), .isc4(isc4), .vout(vout)
  );

  // PLATE CURRENTS: rows of field (T) and isc1 to isc4 (A)
  real fields[$], phase1[$], phase2[$], phase3[$], phase4[$];

  task automatic read_plate(input string path);
    int file;
    int count;
    string line;
    real field, current1, current2, current3, current4;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%f %f %f %f %f", field, current1, current2, current3, current4);
      if (count != 5)
        $fatal(1, "tb_model: %s: cannot read the line: %s", path, line);
      fields.push_back(field);
      phase1.push_back(current1);
      phase2.push_back(current2);
      phase3.push_back(current3);
      phase4.push_back(current4);
    end
    $fclose(file);
    if (fields.size() == 0)
      $fatal(1, "tb_model: %s holds no plate currents", path);
  endtask

  task automatic apply_field(input real field);
    for (int i = 0; i < fields.size(); i++) begin
      if (fields[i] > field - FIELD_TOLERANCE && fields[i] < field + FIELD_TOLERANCE) begin
        isc1 = phase1[i];
        isc2 = phase2[i];
        isc3 = phase3[i];
        isc4 = phase4[i];
        return;
      end
    end
    $fatal(1, "tb_model: no plate currents at %g T", field);
  endtask

  // DEMODULATION: mean of vout over the valid windows of CYCLES cycles
  task automatic cycle_mean(output real mean);
    real total;
    int samples;
    int waited;

    total = 0.0;
    samples = 0;
    for (int window = 0; window < WINDOWS * CYCLES; window++) begin
      waited = 0;
      while (valid !== 1'b1) begin
        @(posedge clk);
        waited++;
        if (waited > WAIT_CLOCKS)
          $fatal(1, "tb_model: no valid window within %0d clocks", WAIT_CLOCKS);
      end
      while (valid === 1'b1) begin
        #(SAMPLE);
        if (valid === 1'b1) begin
          total += vout;
          samples++;
        end
      end
    end
    mean = total / samples;
  endtask

  task automatic measure_range(input string name, input logic range, input real full_scale);
    real positive, negative, gain;
    int waited;

    waited = 0;
    while (wide !== range) begin
      @(posedge clk);
      waited++;
      if (waited > WAIT_CLOCKS)
        $fatal(1, "tb_model: the range did not change within %0d clocks", WAIT_CLOCKS);
    end

    apply_field(full_scale);
    cycle_mean(positive);

    // the field turns in the gap after the last window
    apply_field(-full_scale);
    cycle_mean(negative);

    gain = (positive - negative) / (2.0 * full_scale * 1.0e3);
    $display("mean_pos_v_%s = %.9g", name, positive);
    $display("mean_neg_v_%s = %.9g", name, negative);
    $display("gain_mv_per_mt_%s = %.9g", name, gain * 1.0e3);
  endtask

  string plate_file;

  initial begin
    if (!$value$plusargs("plate=%s", plate_file))
      $fatal(1, "tb_model: give the plate currents as +plate=FILE");
    read_plate(plate_file);

    #1 rst_n = 1'b0;
    #(10 * PERIOD) rst_n = 1'b1;

    measure_range("r25", 1'b1, 25.0e-3);

    // A range change restarts fast acquisition and the discarded cycle.
    wide_req = 1'b0;
    measure_range("r5", 1'b0, 5.0e-3);
    $finish;
  end

endmodule
