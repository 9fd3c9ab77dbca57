// Sequencer and redundant-digit correction for the silk-turn cyclic ADC.
module adc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_hi,   // residue above +Vref/4
    input  logic       cmp_lo,   // residue above -Vref/4
    output logic       conv_o,   // odd phase amplifies on set A (P13 to P21)
    output logic       conv_e,   // even phase amplifies on set B (P14 to P20)
    output logic       clr,      // even phase clears set B (P22)
    output logic       mux,      // even phase feeds vin to the comparators (P12)
    output logic [9:0] code,
    output logic       valid
);

  // CYCLE COUNT
  // Cycle c holds phase 2c-1 (clock high) and phase 2c (clock low). Cycle 0
  // only follows reset, with every level at track.
  logic [3:0] cycle;
  logic [3:0] cycle_next;

  assign cycle_next = (cycle == 4'd12) ? 4'd1 : cycle + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 4'd0;
    else        cycle <= cycle_next;

  logic primed;   // a whole conversion has run since reset

  // EVEN-PHASE LEVELS
  // Set on the rising edge, half a cycle ahead of the even phase they gate.
  // Set B also clears in P2, P4 and P6 after reset, because it comes out of
  // power-up holding whatever its plates started with, and the first residue
  // would inherit that charge through the summing nodes. One clear leaves
  // part of it, since it dumps the charge onto vcmi and vcm.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      conv_e <= 1'b0;
      clr    <= 1'b0;
      mux    <= 1'b0;
    end else begin
      conv_e <= cycle_next >= 4'd7 && cycle_next <= 4'd10;
      clr    <= cycle_next == 4'd11 || !primed && cycle_next <= 4'd3;
      mux    <= cycle_next == 4'd6;
    end

  // ODD-PHASE LEVEL
  // Set on the falling edge, ahead of the odd phase of the next cycle.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) conv_o <= 1'b0;
    else        conv_o <= cycle >= 4'd6 && cycle <= 4'd10;

  // DECISIONS
  // The strobe that ends phase k is read on the edge that starts phase k+2,
  // so d1, d3 .. d9 arrive on falling edges (P14 .. P22) and d2 .. d10 on
  // rising edges (P15 .. P23). Bit 9 - (i - 1) of up or down holds d(i).
  logic [4:0] up_odd, down_odd;     // d1, d3, d5, d7, d9
  logic [4:0] up_even, down_even;   // d2, d4, d6, d8, d10
  logic       up_now, down_now;

  assign up_now   = cmp_hi;
  assign down_now = !cmp_lo;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      up_odd   <= 5'd0;
      down_odd <= 5'd0;
    end else if (cycle >= 4'd7 && cycle <= 4'd11) begin
      up_odd[11 - cycle]   <= up_now;
      down_odd[11 - cycle] <= down_now;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up_even   <= 5'd0;
      down_even <= 5'd0;
    end else if (cycle_next >= 4'd8 && cycle_next <= 4'd11) begin
      up_even[12 - cycle_next]   <= up_now;
      down_even[12 - cycle_next] <= down_now;
    end

  // CORRECTION
  // D = sum of d(i) 2^(10-i) and code = (D + 1024) / 2, which needs no clamp
  // because D stays within -1023 .. 1023.
  logic [9:0]  up_all, down_all;
  logic [11:0] corrected;

  always_comb begin
    for (int i = 0; i < 5; i++) begin
      up_all[9 - 2 * i]   = up_odd[4 - i];
      down_all[9 - 2 * i] = down_odd[4 - i];
      up_all[8 - 2 * i]   = (i == 4) ? up_now : up_even[4 - i];
      down_all[8 - 2 * i] = (i == 4) ? down_now : down_even[4 - i];
    end
    corrected = {2'b00, up_all} - {2'b00, down_all} + 12'd1024;
  end

  // OUTPUT
  // The code and its valid pulse are loaded on the edge that reads d10.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code   <= 10'd0;
      valid  <= 1'b0;
      primed <= 1'b0;
    end else begin
      if (cycle_next == 4'd7) primed <= 1'b1;
      valid <= primed && cycle_next == 4'd12;
      if (primed && cycle_next == 4'd12) code <= corrected[10:1];
    end

endmodule
