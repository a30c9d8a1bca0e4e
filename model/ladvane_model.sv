// Real-number model of the Ladvane channel.
`timescale 1ns/1ps

module ladvane_model (
  input  logic [3:0] hi, lo, rp, rn,
  input  logic       chop, wide, servo_en, servo_fast,
  input  real        isc1, isc2, isc3, isc4, // plate short-circuit current in phase k, A
  output real        vout                    // outp - outn, V
);

  localparam real STEP = 10.0;  // update step, ns
  localparam real PI = 3.141592653589793;

  // PARAMETERS: typical-corner values, replaced from +model_params=FILE
  real rfb_p_r25 = 25.03e3;        // feedback resistance, p side, 25 mT range, ohm
  real rfb_n_r25 = 25.03e3;        // feedback resistance, n side, 25 mT range, ohm
  real rfb_p_r5 = 125.0e3;         // feedback resistance, p side, 5 mT range, ohm
  real rfb_n_r5 = 125.0e3;         // feedback resistance, n side, 5 mT range, ohm
  real rs = 330.2;                 // plate source resistance between the read terminals, ohm
  real zin_r25 = 0.12;             // summing-node input impedance, 25 mT range, ohm
  real zin_r5 = 0.31;              // summing-node input impedance, 5 mT range, ohm
  real fc_r25 = 2.96e6;            // pre-amplifier loop crossover, 25 mT range, Hz
  real fc_r5 = 580.0e3;            // pre-amplifier loop crossover, 5 mT range, Hz
  real out_gain = 0.9997;          // output chopper into the 200 kohm load
  real servo_rate_slow = 1.67e-5;  // servo current per second per volt of aop - aon, A/(V s)
  real servo_rate_fast = 0.100;    // the same in fast acquisition, A/(V s)
  real servo_span = 13.6e-6;       // largest servo current either way, A
  real noise_in_r25 = 1.26e-11;    // input-referred current noise in the chopped band, 25 mT range, A/rtHz
  real noise_in_r5 = 1.25e-11;     // the same in the 5 mT range, A/rtHz
  int noise_seed = 1;

  // STATE
  real amplifier_out = 0.0;        // aop - aon, V
  real servo_current = 0.0;        // into fbp and out of fbn, A
  real output_value = 0.0;
  int phase = 0;                   // active spin phase 1 to 4, 0 in the gap

  assign vout = output_value;

  // PARAMETER FILE
  task automatic read_parameters(input string path);
    int file;
    int count;
    string line;
    string name;
    real value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ladvane_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      name = "";
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name.len() == 0 || name[0] == "#")
        continue;
      if (count != 2)
        $fatal(1, "ladvane_model: %s: cannot read the line: %s", path, line);
      // Icarus 13 fails at run time on case items of type string, so the names go through an if chain.
      if (name == "rfb_p_r25") rfb_p_r25 = value;
      else if (name == "rfb_n_r25") rfb_n_r25 = value;
      else if (name == "rfb_p_r5") rfb_p_r5 = value;
      else if (name == "rfb_n_r5") rfb_n_r5 = value;
      else if (name == "rs") rs = value;
      else if (name == "zin_r25") zin_r25 = value;
      else if (name == "zin_r5") zin_r5 = value;
      else if (name == "fc_r25") fc_r25 = value;
      else if (name == "fc_r5") fc_r5 = value;
      else if (name == "out_gain") out_gain = value;
      else if (name == "servo_rate_slow") servo_rate_slow = value;
      else if (name == "servo_rate_fast") servo_rate_fast = value;
      else if (name == "servo_span") servo_span = value;
      else if (name == "noise_in_r25") noise_in_r25 = value;
      else if (name == "noise_in_r5") noise_in_r5 = value;
      else if (name == "noise_seed") noise_seed = int'(value);
      else $fatal(1, "ladvane_model: %s: unknown parameter %s", path, name);
    end
    $fclose(file);
  endtask

  // PHASE FROM THE SELECTS
  // A phase counts only when its bias pair is selected and its read + terminal sits on one
  // readout side, so a wrong or partial select pattern reads as the gap.
  function automatic int phase_of(input logic [3:0] high, low, plus, minus);
    for (int k = 0; k < 4; k++) begin
      if (high === 4'b0001 << k && low === 4'b0001 << ((k + 2) % 4)
          && $countones(plus) == 1 && $countones(minus) == 1
          && (plus | minus) === (4'b0001 << ((k + 1) % 4) | 4'b0001 << ((k + 3) % 4)))
        return k + 1;
    end
    return 0;
  endfunction

  // read + terminal of phase k on the p side gives +1, on the n side -1
  function automatic real side_of(input int k, input logic [3:0] plus);
    return plus[k % 4] ? 1.0 : -1.0;
  endfunction

  function automatic real plate_current(input int k);
    case (k)
      1: return isc1;
      2: return isc2;
      3: return isc3;
      default: return isc4;
    endcase
  endfunction

  // EQUATIONS, ONE STEP
  real transimpedance, zin, crossover, noise_in, division, settle, noise_current, target;
  string parameter_file;

  initial begin
    if ($value$plusargs("model_params=%s", parameter_file))
      read_parameters(parameter_file);

    forever begin
      #(STEP);

      // range
      transimpedance = wide === 1'b1 ? rfb_p_r25 + rfb_n_r25 : rfb_p_r5 + rfb_n_r5;
      zin = wide === 1'b1 ? zin_r25 : zin_r5;
      crossover = wide === 1'b1 ? fc_r25 : fc_r5;
      noise_in = wide === 1'b1 ? noise_in_r25 : noise_in_r5;
      division = rs / (rs + zin);
      settle = 1.0 - $exp(-2.0 * PI * crossover * STEP * 1.0e-9);
      phase = phase_of(hi, lo, rp, rn);

      // white noise of density noise_in sampled every STEP has sigma = noise_in / sqrt(2 STEP)
      noise_current = noise_in / $sqrt(2.0 * STEP * 1.0e-9) * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

      // Pre-amplifier. The summing nodes are open in the gap, so its output holds there.
      if (phase != 0) begin
        target = transimpedance * division
                 * (side_of(phase, rp) * plate_current(phase) + noise_current - servo_current);
        amplifier_out = amplifier_out + settle * (target - amplifier_out);
      end

      // offset servo
      if (servo_en !== 1'b1)
        servo_current = 0.0;
      else begin
        servo_current = servo_current
                        + (servo_fast === 1'b1 ? servo_rate_fast : servo_rate_slow)
                          * amplifier_out * STEP * 1.0e-9;
        if (servo_current > servo_span)
          servo_current = servo_span;
        if (servo_current < -servo_span)
          servo_current = -servo_span;
      end

      // output chopper
      output_value = out_gain * (chop === 1'b1 ? -amplifier_out : amplifier_out);
    end
  end

endmodule
