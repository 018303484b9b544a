`timescale 1ps / 1ps

// Step | run | force_n | sel (ip in qp qn)
//    0 |  1  |    1    | 0000   RF mode, held while test_en is low
//    1 |  1  |    0    | 0000   force the phases low
//    2 |  0  |    0    | 1001   stop the LO path under the force
//    3 |  0  |    1    | 1001   quadrant 0
//    4 |  0  |    1    | 1000
//    5 |  0  |    1    | 1010   quadrant 1
//    6 |  0  |    1    | 0010
//    7 |  0  |    1    | 0110   quadrant 2
//    8 |  0  |    1    | 0100
//    9 |  0  |    1    | 0101   quadrant 3
//   10 |  0  |    0    | 0101   force the phases low
//   11 |  1  |    0    | 0000   restart the LO path under the force
//   12 |  1  |    1    | 0000   RF mode, held until test_en falls
//
// Each rising edge of lo_i_p takes one step. run and sel change on that edge, force_n on the falling
// edge that follows it.
module sequencer (
    input  logic       test_en,
    input  logic       lo_i_p,
    output logic       run,
    output logic       force_n,
    output logic [3:0] sel
);

  localparam logic [3:0] LAST_STEP = 4'd12;

  logic       clock_enable;
  logic       step_clock;
  logic [3:0] step;
  logic [3:0] next_step;
  logic       reset_n;

  // reset
  // Pass test_en through always_comb, which runs once at time zero after the flip-flop processes have
  // started, so a test_en held low from power-up reaches their asynchronous reset in simulation as it does
  // by level in silicon. It synthesises to a wire.
  always_comb reset_n = test_en;

  // clock gate
  // The latch is transparent only while lo_i_p is low, so a test_en that rises with the LO stopped high
  // waits for lo_i_p to fall and never turns that high level into an edge.
  always_latch begin
    if (!test_en) clock_enable = 1'b0;
    else if (!lo_i_p) clock_enable = 1'b1;
  end

  assign step_clock = lo_i_p & clock_enable;

  // step counter
  assign next_step = (step == LAST_STEP) ? step : step + 4'd1;

  always_ff @(posedge step_clock or negedge reset_n) begin
    if (!reset_n) step <= 4'd0;
    else step <= next_step;
  end

  // registered outputs
  // Decode the next step into flip-flops, so a counter carry can never glitch a phase select.
  always_ff @(posedge step_clock or negedge reset_n) begin
    if (!reset_n) begin
      run <= 1'b1;
      sel <= 4'b0000;
    end else begin
      case (next_step)
        4'd1:    {run, sel} <= {1'b1, 4'b0000};
        4'd2:    {run, sel} <= {1'b0, 4'b1001};
        4'd3:    {run, sel} <= {1'b0, 4'b1001};
        4'd4:    {run, sel} <= {1'b0, 4'b1000};
        4'd5:    {run, sel} <= {1'b0, 4'b1010};
        4'd6:    {run, sel} <= {1'b0, 4'b0010};
        4'd7:    {run, sel} <= {1'b0, 4'b0110};
        4'd8:    {run, sel} <= {1'b0, 4'b0100};
        4'd9:    {run, sel} <= {1'b0, 4'b0101};
        4'd10:   {run, sel} <= {1'b0, 4'b0101};
        default: {run, sel} <= {1'b1, 4'b0000};
      endcase
    end
  end

  // force on the falling edge
  // Release the exit force while lo_i_p is low. Released on the rising edge, it would arm both I chains
  // at once whenever the LO was stopped with lo_i_n high, and their non-overlap NANDs would race.
  always_ff @(negedge step_clock or negedge reset_n) begin
    if (!reset_n) force_n <= 1'b1;
    else force_n <= !(step == 4'd1 || step == 4'd2 || step == 4'd10 || step == 4'd11);
  end

endmodule
