// Narif calibration search
`timescale 1ns / 1ps

module narif_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_en,
    output logic       cal_done,
    output logic       bias_en,
    output logic       rep_rst,
    output logic       chop,
    output logic       strobe
);

  localparam int unsigned SettleCycles = 8;
  localparam int unsigned ResetCycles = 2;
  localparam int unsigned RampCycles = 8;
  localparam int unsigned BitCycles = ResetCycles + RampCycles + 1;

  logic gated_clk;

  // keep the register names, which the power-down bench sets by .ic
  (* keep *) logic       settling;
  (* keep *) logic [3:0] cycle;
  (* keep *) logic [2:0] bit_index;

  // stop the clock once the code is held
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(~cal_done)
  );

  // follow wake once done, through a gate only
  assign bias_en = ~cal_done | wake;
  assign cal_en  = ~cal_done;

  // sequence the search
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= 5'b10000;
      cal_done  <= 1'b0;
      settling  <= 1'b1;
      cycle     <= '0;
      bit_index <= 3'd4;
      rep_rst   <= 1'b0;
      chop      <= 1'b0;
      strobe    <= 1'b0;
    end else if (settling) begin
      cycle <= cycle + 1'b1;
      if (cycle == 4'(SettleCycles - 1)) begin
        settling <= 1'b0;
        cycle    <= '0;
        rep_rst  <= 1'b1;
      end
    end else begin
      cycle <= cycle + 1'b1;

      // preload, then ramp with one chop halfway, then strobe
      if (cycle == 4'(ResetCycles - 1)) rep_rst <= 1'b0;
      if (cycle == 4'(ResetCycles + RampCycles / 2 - 1)) chop <= 1'b1;
      if (cycle == 4'(ResetCycles + RampCycles - 1)) strobe <= 1'b1;

      // decide: a ramp past the preload means too much current
      if (cycle == 4'(BitCycles - 1)) begin
        strobe <= 1'b0;
        chop   <= 1'b0;
        cycle  <= '0;
        if (cmp) code[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          cal_done <= 1'b1;
        end else begin
          code[bit_index-1'b1] <= 1'b1;
          bit_index <= bit_index - 1'b1;
          rep_rst <= 1'b1;
        end
      end
    end
  end

endmodule
