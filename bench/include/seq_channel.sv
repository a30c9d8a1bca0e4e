// Sequencer with its 10 MHz clock, as the channel benches co-simulate it.
`timescale 1ns/1ps
module seq_channel (
  input  logic        rst_n,
  input  logic        wide_req,
  input  logic        preset,   // high at time 0 in benches that start from the phase-4 operating point
  output logic [20:0] ctl       // hi, lo, rp, rn, chop, wide, servo_en, servo_fast, valid
);

  logic       clk;
  logic [3:0] hi, lo, rp, rn;
  logic       chop, wide, servo_en, servo_fast, valid;

  seq sequencer (.*);

  assign ctl = {hi, lo, rp, rn, chop, wide, servo_en, servo_fast, valid};

  // Rising edges at 50 ns + k x 100 ns. With the 50 ns output delay of sequencer.inc the selects
  // then change on multiples of 100 ns and the phases on multiples of 25 us.
  initial begin
    clk = 1'b0;
    #50;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  // PRESET: phase 4 running after acquisition, as the operating point of the benches has it, 5 us
  // before its end, so the first cycle starts after the gap at 5 us.
  // The inputs arrive from ngspice at the first time step, so the preset waits 0.1 ns for them.
  initial begin
    #0.1;
    if (preset) begin
      sequencer.reset_sync = 2'b11;
      sequencer.wide_sync = {2{wide_req}};
      sequencer.wide = wide_req;
      sequencer.phase = 2'd3;
      sequencer.count = 8'd200;
      sequencer.acquire_count = sequencer.FAST_CYCLES + 1;
      sequencer.discard = 1'b0;
      {sequencer.hi, sequencer.lo, sequencer.rp, sequencer.rn} = {4'b1000, 4'b0010, 4'b0100, 4'b0001};
      sequencer.chop = 1'b1;
      sequencer.servo_en = 1'b1;
      sequencer.servo_fast = 1'b0;
      sequencer.valid = 1'b0;
    end
  end

endmodule
