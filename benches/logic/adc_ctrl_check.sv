// Self-checking testbench and reset test of adc_ctrl around a behavioural MDAC.
`timescale 1ns / 1ps

// Voltages are integers in units of Vref / 2^16. Every input is such an
// integer, 2 r - d Vref keeps it one, and the thresholds +-Vref/4 are whole
// units too, so every residue and every comparison is exact.
module mdac_model #(
    parameter real HALF         = 208.333,  // ns, one phase
    parameter real STROBE_DELAY = 5.0,      // ns from the end of a phase to the decision
    parameter int  VREF         = 65536
) (
    input  logic clk,
    input  logic conv_o,
    input  logic conv_e,
    input  logic clr,
    input  logic mux,
    input  int   vin,
    output logic cmp_hi,
    output logic cmp_lo
);

  int   set_a = 0;
  int   set_b = VREF / 3;   // charge left from power-up
  logic amplify_a = 1'b0, amplify_b = 1'b0, clear_b = 1'b0, feed_input = 1'b0;

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b1;
  end

  // LEVELS OF THE PHASE IN PROGRESS
  always @(clk) begin
    #(HALF / 2);
    amplify_a  = clk === 1'b1 && conv_o === 1'b1;
    amplify_b  = clk === 1'b0 && conv_e === 1'b1;
    clear_b    = clk === 1'b0 && clr === 1'b1;
    feed_input = clk === 1'b0 && mux === 1'b1;
  end

  // END OF A PHASE
  // The amplifying set uses the decision latched at the start of its phase.
  // A set that neither amplifies nor samples a residue tracks vin, and set B
  // idles in its amplify connection with d = 0.
  always @(clk) begin
    int decision, residue, strobed;

    decision = cmp_hi === 1'b1 ? 1 : cmp_lo === 1'b1 ? 0 : -1;
    if (clear_b) set_b = 0;

    if (amplify_a) begin
      residue = 2 * set_a - decision * VREF;
      set_b   = residue;
    end else if (amplify_b) begin
      residue = 2 * set_b - decision * VREF;
      set_a   = residue;
    end else begin
      residue = 2 * set_b;
      set_a   = vin;
    end

    strobed = feed_input ? vin : residue;
    #(STROBE_DELAY);
    cmp_hi = strobed > VREF / 4;
    cmp_lo = strobed > -VREF / 4;
  end

endmodule


module adc_ctrl_check;

  localparam real HALF     = 208.333;  // ns, one phase at 2.4 MHz
  localparam real SETTLE   = 20.0;     // ns from a clock edge to the outputs it moves
  localparam int  VREF     = 65536;    // 0.8 V
  localparam int  LSB      = VREF / 512;
  localparam int  CORNERS  = 11;
  localparam int  DRAWN    = 200;
  localparam int  INPUTS   = CORNERS + DRAWN;
  localparam int  SEED     = 32'h1CE5_A11D;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp_hi, cmp_lo;
  logic       conv_o, conv_e, clr, mux, valid;
  logic [9:0] code;
  int         vin = 0;

  adc_ctrl dut (.*);
  mdac_model #(.HALF(HALF), .VREF(VREF)) mdac (.*);

  always #(HALF) clk = !clk;

  // INPUTS
  int inputs [INPUTS];

  logic [31:0] lfsr = SEED;   // x^32 + x^22 + x^2 + x + 1

  task automatic draw(output int value);
    repeat (32) lfsr = {lfsr[30:0], 1'b0} ^ (lfsr[31] ? 32'h0040_0007 : 32'h0);
    value = int'(lfsr % (2 * VREF + 1)) - VREF;
  endtask

  // both ends of full scale, both thresholds, zero
  int corners [CORNERS] = '{-VREF, -VREF + LSB, VREF - LSB, VREF,
                            VREF / 4 - LSB, VREF / 4, VREF / 4 + LSB,
                            -VREF / 4 - LSB, -VREF / 4, -VREF / 4 + LSB, 0};

  initial begin
    for (int index = 0; index < CORNERS; index++) inputs[index] = corners[index];
    for (int index = CORNERS; index < INPUTS; index++) draw(inputs[index]);
  end

  // IDEAL CODE
  // A comparator output is high when its input lies strictly above the threshold.
  function automatic int ideal_code(int input_value);
    int residue, total, decision;
    residue = input_value;
    total = 0;
    for (int stage = 1; stage <= 10; stage++) begin
      decision = residue > VREF / 4 ? 1 : residue > -VREF / 4 ? 0 : -1;
      total += decision * (1 << (10 - stage));
      residue = 2 * residue - decision * VREF;
    end
    total = (total + 1024) / 2;
    return total < 0 ? 0 : total > 1023 ? 1023 : total;
  endfunction

  function automatic real volts(int value);
    return 0.8 * value / VREF;
  endfunction

  // BOOKKEEPING
  int      failures = 0;
  int      unknown_outputs = 0;
  bit      started = 1'b0;     // reset has been released
  int      cycle = 0;          // 1 .. 12 after release, 0 before the first rising edge
  int      conversion = 0;     // conversions begun since release
  int      converting = -1;    // input sampled by the conversion in progress
  int      next_input = 0;
  int      checked = 0;
  int      pulses = 0;         // valid pulses in the conversion in progress
  realtime last_rise = 0, last_fall = 0;

  task automatic fail(string message);
    failures++;
    $display("FAIL: %s at %0t", message, $realtime);
  endtask

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(posedge clk) if (started) begin
    if (cycle == 12) begin
      if (pulses != 1) fail($sformatf("conversion %0d gave %0d valid pulses", conversion, pulses));
      pulses = 0;
    end
    cycle = cycle % 12 + 1;
    if (cycle == 1) conversion++;
  end

  always @(posedge valid) if (started) pulses++;

  // EDGES OF THE LEVELS
  // Each level moves only just after the edge that ends the phase before the
  // one it gates.
  always @(conv_o)
    if (started && !(clk === 1'b0 && $realtime - last_fall <= SETTLE)) fail("conv_o moved away from a falling edge");

  always @(conv_e)
    if (started && !(clk === 1'b1 && $realtime - last_rise <= SETTLE)) fail("conv_e moved away from a rising edge");

  always @(clr)
    if (started && !(clk === 1'b1 && $realtime - last_rise <= SETTLE)) fail("clr moved away from a rising edge");

  always @(mux)
    if (started && !(clk === 1'b1 && $realtime - last_rise <= SETTLE)) fail("mux moved away from a rising edge");

  always @(code)
    if (started && valid === 1'b1 && $realtime - last_rise > SETTLE) fail("code moved while valid");

  // LEVELS IN THE MIDDLE OF EACH PHASE
  // Set B is also cleared in P2, P4 and P6 of the first conversion after reset.
  task automatic expect_level(logic level, bit expected, string name, int phase);
    if (level !== expected) fail($sformatf("%s = %b in P%0d", name, level, phase));
  endtask

  always @(clk) begin
    int phase;

    #(HALF / 2);
    if (started && cycle > 0) begin
      phase = clk ? 2 * cycle - 1 : 2 * cycle;
      if (clk) begin
        expect_level(conv_o, phase >= 13 && phase <= 21, "conv_o", phase);
      end else begin
        expect_level(conv_e, phase >= 14 && phase <= 20, "conv_e", phase);
        expect_level(clr, phase == 22 || conversion == 1 && phase <= 6, "clr", phase);
        expect_level(mux, phase == 12, "mux", phase);
      end
      expect_level(valid, phase >= 23, "valid", phase);

      // vin moves after set A and the comparators have taken it at the end of P12
      if (phase == 13) begin
        converting = next_input;
        if (next_input < INPUTS - 1) next_input++;
        vin = inputs[next_input];
      end

      if (phase == 23) begin
        if (code !== ideal_code(inputs[converting]))
          fail($sformatf("input %.6f V gave code %0d, expected %0d", volts(inputs[converting]), code,
                         ideal_code(inputs[converting])));
        checked++;
      end
    end
  end

  // RESET TEST
  task automatic count_unknown(string instant);
    logic [14:0] outputs;
    int count;

    outputs = {conv_o, conv_e, clr, mux, valid, code};
    count = 0;
    for (int index = 0; index < 15; index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    if (count > 0) $display("UNKNOWN: %0d outputs %b %s at %0t", count, outputs, instant, $realtime);
    unknown_outputs += count;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // outputs start unknown, then reset is held for three cycles with the clock running
    @(posedge clk) #(HALF / 4);
    rst_n = 1'b0;
    #(SETTLE) count_unknown("after assertion");
    repeat (3) begin
      @(negedge clk) #(SETTLE) count_unknown("after a falling edge in reset");
      @(posedge clk) #(SETTLE) count_unknown("after a rising edge in reset");
    end

    @(negedge clk) #(HALF / 4);
    vin = inputs[0];
    rst_n = 1'b1;
    started = 1'b1;
    #(SETTLE) count_unknown("after release");
    repeat (2) begin
      @(posedge clk) #(SETTLE) count_unknown("after a rising edge after release");
      @(negedge clk) #(SETTLE) count_unknown("after a falling edge after release");
    end

    // CONVERSIONS
    while (conversion <= INPUTS) @(posedge clk);
    #(HALF / 2);
    count_unknown("at the end");
    if (checked != INPUTS) fail($sformatf("%0d codes checked, expected %0d", checked, INPUTS));

    $display("codes_checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
