// Spin-and-chop sequencer of the Hall-plate readout.
module seq #(parameter int FAST_CYCLES = 6) (  // from the start-from-reset bench at slow_cold
  input  logic       clk,        // 10 MHz
  input  logic       rst_n,      // asynchronous, active low
  input  logic       wide_req,   // range request, asynchronous to clk: 1 = 25 mT range
  output logic [3:0] hi, lo,     // bias selects, bit k-1 is terminal tk
  output logic [3:0] rp, rn,     // readout selects to the non-inverting (p) and inverting (n) side
  output logic       chop,
  output logic       wide,       // range to the core, retimed
  output logic       servo_en,   // 1 runs the offset servo, 0 holds its current at zero
  output logic       servo_fast, // 1 selects the servo's fast acquisition
  output logic       valid       // output valid window
);

  localparam int PHASE_CLOCKS = 250;
  localparam int VALID_FROM = 125;
  localparam int ACQUIRE_BITS = $clog2(FAST_CYCLES + 2);

  // SYNCHRONISERS
  logic [1:0] reset_sync;        // released two clocks after rst_n rises
  logic [1:0] wide_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk)
    wide_sync <= {wide_sync[0], wide_req};

  // SEQUENCE STATE
  logic [1:0]              phase;          // 0 to 3 for phases 1 to 4
  logic [7:0]              count;          // clock within the phase, 0 is the gap
  logic [ACQUIRE_BITS-1:0] acquire_count;  // cycle since the last restart, 0 in reset, saturates at FAST_CYCLES + 1
  logic                    discard;        // the cycle after the fast ones

  logic [1:0]              phase_next;
  logic [7:0]              count_next;
  logic [ACQUIRE_BITS-1:0] acquire_next;
  logic                    discard_next;
  logic                    boundary, restart;

  assign boundary = (count == PHASE_CLOCKS - 1) && (phase == 2'd3);
  assign restart = (acquire_count == '0) || (wide_sync[1] != wide);

  always_comb begin
    count_next = (count == PHASE_CLOCKS - 1) ? 8'd0 : count + 8'd1;
    phase_next = (count == PHASE_CLOCKS - 1) ? phase + 2'd1 : phase;
    acquire_next = acquire_count;
    discard_next = discard;

    if (boundary) begin
      if (restart) begin
        acquire_next = 1;
        discard_next = (FAST_CYCLES == 0);
      end else if (acquire_count <= FAST_CYCLES) begin
        acquire_next = acquire_count + 1'b1;
        discard_next = (acquire_count == FAST_CYCLES);
      end else begin
        discard_next = 1'b0;
      end
    end
  end

  // PHASE TABLE
  logic [3:0] hi_next, lo_next, rp_next, rn_next;

  always_comb begin
    case (phase_next)
      2'd0:    {hi_next, lo_next, rp_next, rn_next} = {4'b0001, 4'b0100, 4'b0010, 4'b1000};
      2'd1:    {hi_next, lo_next, rp_next, rn_next} = {4'b0010, 4'b1000, 4'b0001, 4'b0100};
      2'd2:    {hi_next, lo_next, rp_next, rn_next} = {4'b0100, 4'b0001, 4'b1000, 4'b0010};
      default: {hi_next, lo_next, rp_next, rn_next} = {4'b1000, 4'b0010, 4'b0100, 4'b0001};
    endcase
    if (count_next == 8'd0) {hi_next, lo_next, rp_next, rn_next} = '0;
  end

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= 2'd3;
      count <= PHASE_CLOCKS - 1;
      acquire_count <= '0;
      discard <= 1'b0;
      {hi, lo, rp, rn} <= '0;
      servo_en <= 1'b0;
      servo_fast <= 1'b0;
      valid <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      acquire_count <= acquire_next;
      discard <= discard_next;
      {hi, lo, rp, rn} <= {hi_next, lo_next, rp_next, rn_next};
      servo_en <= 1'b1;
      servo_fast <= (acquire_next != '0) && (acquire_next <= FAST_CYCLES);
      valid <= (acquire_next == FAST_CYCLES + 1) && !discard_next && (count_next >= VALID_FROM);
    end

  // The range follows the request throughout reset, so the core starts in the requested range.
  always_ff @(posedge clk)
    if (!reset_n || boundary) wide <= wide_sync[1];

  // Chop moves on the falling edge inside the gap clock, 50 ns clear of the select edges on both sides.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)            chop <= 1'b0;
    else if (count == 8'd0)  chop <= phase[0];

endmodule
