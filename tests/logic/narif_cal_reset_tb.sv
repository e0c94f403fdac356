// Narif calibration logic reset test
`timescale 1ns / 1ps

module narif_cal_reset_tb;

  // build one instance for every clock state, wake level and cmp level
  localparam int Levels = 3;
  localparam int ClockModes = 4;
  localparam int Cases = ClockModes * Levels * Levels;
  localparam int Width = 11;
  localparam int RunningClock = 3;
  localparam time Period = 1000;
  localparam int FirstDecision = 19;
  localparam int SearchClocks = 63;
  localparam logic [Width-1:0] ResetState = {5'b10000, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
  localparam logic [Width-1:0] KnownInReset = {5'b11111, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1};

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic clock_started = 1'b0;
  logic inputs_known = 1'b0;
  logic in_reset = 1'b0;

  logic [Cases-1:0] case_clk;
  logic [Cases-1:0] case_wake;
  logic [Cases-1:0] case_cmp;
  wire [Cases*Width-1:0] outputs;

  int unsigned bits_checked = 0;
  int unsigned unknown_bits = 0;
  int unsigned wrong_bits = 0;

  always #(Period / 2) clk = ~clk;

  function automatic logic held_level(int unsigned index);
    case (index)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic string level_name(int unsigned index);
    case (index)
      0: return "0";
      1: return "1";
      default: return "x";
    endcase
  endfunction

  function automatic string case_name(int unsigned index);
    string clock;
    if (index / 9 == RunningClock) clock = "running";
    else clock = {"held at ", level_name(index / 9)};
    return $sformatf("clk %s, wake %s, cmp %s", clock, level_name(index / 3 % 3), level_name(index % 3));
  endfunction

  // instantiate the cases
  for (genvar index = 0; index < Cases; index++) begin : instance_case
    localparam int unsigned ClockMode = index / 9;
    localparam int unsigned WakeLevel = index / 3 % 3;
    localparam int unsigned CmpLevel = index % 3;

    assign case_clk[index] = (clock_started || ClockMode == RunningClock) ? clk : held_level(ClockMode);
    assign case_wake[index] = (inputs_known && WakeLevel == 2) ? 1'b1 : held_level(WakeLevel);
    assign case_cmp[index] = (inputs_known && CmpLevel == 2) ? 1'b0 : held_level(CmpLevel);

    narif_cal dut (
        .clk     (case_clk[index]),
        .rst_n   (rst_n),
        .wake    (case_wake[index]),
        .cmp     (case_cmp[index]),
        .code    (outputs[index*Width+6+:5]),
        .cal_en  (outputs[index*Width+5]),
        .cal_done(outputs[index*Width+4]),
        .bias_en (outputs[index*Width+3]),
        .rep_rst (outputs[index*Width+2]),
        .chop    (outputs[index*Width+1]),
        .strobe  (outputs[index*Width+0])
    );
  end

  // count unknown output bits, and in reset the bits off their reset value
  task automatic check(input string phase);
    int unsigned unknown_here = 0;
    int unsigned wrong_here = 0;
    logic [Width-1:0] state;
    for (int index = 0; index < Cases; index++) begin
      state = outputs[index*Width+:Width];
      for (int bit_index = 0; bit_index < Width; bit_index++) begin
        bits_checked++;
        if ($isunknown(state[bit_index])) begin
          unknown_here++;
        end else if (in_reset && KnownInReset[bit_index] && state[bit_index] !== ResetState[bit_index]) begin
          wrong_here++;
        end
      end
      if (unknown_here + wrong_here > 0 && unknown_bits + wrong_bits < 20)
        $display("%t  %s: %s gives code %b cal_en %b cal_done %b bias_en %b rep_rst %b chop %b strobe %b",
                 $time, phase, case_name(index), state[10:6], state[5], state[4], state[3], state[2],
                 state[1], state[0]);
      unknown_bits += unknown_here;
      wrong_bits += wrong_here;
      unknown_here = 0;
      wrong_here = 0;
    end
  endtask

  task automatic clocks(input int unsigned count, input string phase);
    for (int clock = 0; clock < count; clock++) begin
      @(negedge clk);
      check(phase);
    end
  endtask

  task automatic report(input string phase);
    $display("%s: %0d bits checked, %0d unknown, %0d wrong so far", phase, bits_checked, unknown_bits,
             wrong_bits);
  endtask

  initial begin
    // power up with every flop unknown, then reset with the inputs held
    #(Period / 5);
    rst_n = 1'b0;
    in_reset = 1'b1;
    #(Period / 10);
    check("reset asserted, clock held");
    #(Period);
    check("reset held, clock held");
    report("reset with the clock held");

    // start the clock in reset
    @(negedge clk);
    clock_started = 1'b1;
    clocks(3, "reset held, clock running");
    report("reset with the clock running");

    // release with the inputs still held, up to the first decision
    #(Period / 4);
    rst_n = 1'b1;
    in_reset = 1'b0;
    clocks(FirstDecision - 1, "after release, inputs held");
    report("after release up to the first decision");

    // finish the search and hold the code with known inputs
    inputs_known = 1'b1;
    clocks(SearchClocks - FirstDecision + 1 + 10, "search and held code");
    report("search and held code");

    // reset once the code is held and the clock gated
    #(Period / 4);
    rst_n = 1'b0;
    in_reset = 1'b1;
    #(Period / 10);
    check("reset asserted, code held");
    clocks(3, "reset held after the search");
    @(negedge clk);
    #(Period / 4);
    rst_n = 1'b1;
    in_reset = 1'b0;
    clocks(20, "after the second release");
    report("second reset");

    $display("reset test: %0d bits checked, %0d unknown, %0d wrong", bits_checked, unknown_bits, wrong_bits);
    $finish;
  end

endmodule
