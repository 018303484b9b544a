`timescale 1ps / 1ps

module sequencer_tb;

  localparam int HALF_PERIOD = 2000;
  localparam int SETTLE = 100;
  localparam int LAST_STEP = 12;
  // more extra pulses than a 4-bit counter has states, so a count that wraps past step 12 shows
  localparam int EXTRA_PULSES = 16;
  localparam int RESET_CYCLES = 10;
  localparam int WATCHDOG = 100_000_000;

  // sources
  logic       test_en;
  logic       lo_i_p = 1'b1;
  logic       run;
  logic       force_n;
  logic [3:0] sel;

  // The reset test holds test_en low by its declared value, which gives the design a level and no edge, as
  // silicon sees at power-up.
  logic       reset_test_en = 1'b0;
  logic       reset_lo_i_p = 1'b0;
  logic [5:0] reset_outputs;

  // DUT
  sequencer dut (
      .test_en(test_en),
      .lo_i_p (lo_i_p),
      .run    (run),
      .force_n(force_n),
      .sel    (sel)
  );

  sequencer reset_dut (
      .test_en(reset_test_en),
      .lo_i_p (reset_lo_i_p),
      .run    (reset_outputs[5]),
      .force_n(reset_outputs[4]),
      .sel    (reset_outputs[3:0])
  );

  // reference model
  int         failures = 0;
  int         model_step = 0;
  logic       model_force_n = 1'b1;
  logic       gate_open = 1'b0;
  logic       last_run = 1'b1;
  logic       last_force_n = 1'b1;
  logic [3:0] last_sel = 4'b0000;

  // {run, force_n, sel} of each step, sel as ip in qp qn
  function automatic logic [5:0] step_row(int step);
    case (step)
      0:       return 6'b11_0000;
      1:       return 6'b10_0000;
      2:       return 6'b00_1001;
      3:       return 6'b01_1001;
      4:       return 6'b01_1000;
      5:       return 6'b01_1010;
      6:       return 6'b01_0010;
      7:       return 6'b01_0110;
      8:       return 6'b01_0100;
      9:       return 6'b01_0101;
      10:      return 6'b00_0101;
      11:      return 6'b10_0000;
      12:      return 6'b11_0000;
      default: return 6'bxx_xxxx;
    endcase
  endfunction

  function automatic string state(logic run_bit, logic force_bit, logic [3:0] select);
    return $sformatf("run %b force_n %b sel %b", run_bit, force_bit, select);
  endfunction

  // checks
  // Check the force rule on lo_i_p edges only, because test_en low aborts to step 0 with run and force_n
  // both high.
  task automatic check(string action, bit stepped);
    logic [5:0] row;
    logic [3:0] turned_on;
    logic [3:0] turned_off;

    #SETTLE;
    row = step_row(model_step);
    if ({run, force_n, sel} !== {row[5], model_force_n, row[3:0]}) begin
      failures++;
      $display("%0t ps, %s to step %0d: %s, expected %s", $time, action, model_step,
               state(run, force_n, sel), state(row[5], model_force_n, row[3:0]));
    end

    if ((sel[3] && sel[2]) || (sel[1] && sel[0])) begin
      failures++;
      $display("%0t ps, %s: both members of a pair selected, sel %b", $time, action, sel);
    end

    turned_on  = sel & ~last_sel;
    turned_off = ~sel & last_sel;
    if (|turned_on && |turned_off) begin
      failures++;
      $display("%0t ps, %s: make before break, sel %b to %b", $time, action, last_sel, sel);
    end

    if (stepped && run !== last_run && (force_n !== 1'b0 || last_force_n !== 1'b0)) begin
      failures++;
      $display("%0t ps, %s: run changed to %b with force_n %b", $time, action, run, force_n);
    end

    {last_run, last_force_n, last_sel} = {run, force_n, sel};
  endtask

  // tester actions
  task automatic toggle();
    logic [5:0] row;

    lo_i_p = !lo_i_p;
    row    = step_row(model_step);
    if (test_en && lo_i_p && gate_open && model_step < LAST_STEP) model_step++;
    if (test_en && !lo_i_p) begin
      if (gate_open) model_force_n = row[4];
      gate_open = 1'b1;
    end
    check(lo_i_p ? "rise" : "fall", 1'b1);
    #(HALF_PERIOD - SETTLE);
  endtask

  task automatic pulse();
    repeat (2) toggle();
  endtask

  task automatic stop_high();
    if (!lo_i_p) toggle();
  endtask

  task automatic stop_low();
    if (lo_i_p) toggle();
  endtask

  task automatic stop(bit high);
    if (high) stop_high();
    else stop_low();
  endtask

  task automatic enter();
    test_en   = 1'b1;
    gate_open = !lo_i_p;
    check("enter", 1'b0);
    #(HALF_PERIOD - SETTLE);
  endtask

  task automatic leave();
    test_en       = 1'b0;
    gate_open     = 1'b0;
    model_step    = 0;
    model_force_n = 1'b1;
    check("leave", 1'b0);
    #(HALF_PERIOD - SETTLE);
  endtask

  // control
  initial begin
    int unknowns;

    // reset test
    repeat (2 * RESET_CYCLES) #HALF_PERIOD reset_lo_i_p = !reset_lo_i_p;
    #SETTLE;
    unknowns = 0;
    foreach (reset_outputs[bit_index]) if ($isunknown(reset_outputs[bit_index])) unknowns++;
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns == 0 && reset_outputs !== step_row(0)) begin
      failures++;
      $display("%0t ps, reset: %s, expected %s", $time, state(reset_outputs[5], reset_outputs[4],
               reset_outputs[3:0]), state(1'b1, 1'b1, 4'b0000));
    end

    // start from a test_en edge, so this part runs whatever the reset test showed
    leave();

    // full passes, entered and left with the LO stopped high or low
    for (int entry_high = 1; entry_high >= 0; entry_high--) begin
      for (int exit_high = 1; exit_high >= 0; exit_high--) begin
        stop(entry_high);
        enter();
        repeat (LAST_STEP + EXTRA_PULSES) pulse();
        stop(exit_high);
        leave();
      end
    end

    // test_en dropped after each step of a pass
    for (int steps = 1; steps < LAST_STEP; steps++) begin
      for (int entry_high = 1; entry_high >= 0; entry_high--) begin
        for (int exit_high = 1; exit_high >= 0; exit_high--) begin
          stop(entry_high);
          enter();
          repeat (steps) pulse();
          stop(exit_high);
          leave();
        end
      end
    end

    // one more pass after the aborts
    stop_low();
    enter();
    repeat (LAST_STEP) pulse();
    leave();

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #WATCHDOG;
    $fatal(1, "watchdog: the bench did not reach its end");
  end

endmodule
