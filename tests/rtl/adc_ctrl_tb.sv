// Self-checking testbench of adc_ctrl with ideal comparators.
`timescale 1ns / 1ps
module adc_ctrl_tb;

  localparam real HALF = 208.333;   // ns, one phase
  localparam real VREF = 0.8;
  localparam int  CONVERSIONS = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_hi = 1'b0, cmp_lo = 1'b1;
  logic       conv_o, conv_e, clr, mux, valid;
  logic [9:0] code;

  adc_ctrl dut (.*);

  always #(HALF) clk = !clk;

  // INPUTS AND IDEAL CODES
  real inputs [CONVERSIONS] = '{0.0, 0.0015625, -0.8, 0.8, 0.2, -0.2, 0.52, -0.7953,
                                0.7891, 0.13, -0.4011, 0.3333};

  function automatic int decide(real residue);
    if (residue > VREF / 4) return 1;
    if (residue < -VREF / 4) return -1;
    return 0;
  endfunction

  function automatic int ideal(real vin);
    real residue;
    int total, d;
    residue = vin;
    total = 0;
    for (int i = 1; i <= 10; i++) begin
      d = decide(residue);
      total += d * (1 << (10 - i));
      residue = 2 * residue - d * VREF;
    end
    return (total + 1024) / 2;
  endfunction

  int failures = 0;
  int cycle = 0;          // 1 .. 12 after reset, counted here
  int conversion = -1;    // index of the input being converted
  int checked = 0;
  real residue;

  // COMPARATORS
  // Each strobe ends a phase and its result appears 5 ns after the next
  // phase starts. Decisions of conversion m use inputs[m].
  always @(posedge clk) if (rst_n) begin
    cycle = (cycle % 12) + 1;
    if (cycle == 7) begin
      conversion++;
      residue = inputs[conversion % CONVERSIONS];
      #5 apply(residue);      // d1, from the end of P12
    end else if (cycle >= 8 && cycle <= 11) #5 apply(residue);
  end

  always @(negedge clk) if (rst_n && conversion >= 0 && cycle >= 7 && cycle <= 11) #5 apply(residue);

  task automatic apply(inout real r);
    int d;
    d = decide(r);
    cmp_hi = d == 1;
    cmp_lo = d != -1;
    r = 2 * r - d * VREF;
  endtask

  // PHASE LEVELS
  // Levels gating odd phases may change only after a falling edge, and
  // levels gating even phases only after a rising one.
  always @(conv_o) if (rst_n && clk !== 1'b0) begin
    failures++;
    $display("FAIL: conv_o changed with clk high at %0t", $time);
  end
  always @(conv_e or clr or mux) if (rst_n && clk !== 1'b1) begin
    failures++;
    $display("FAIL: an even-phase level changed with clk low at %0t", $time);
  end

  always @(negedge clk) if (rst_n) begin
    // now in phase 2 * cycle; check the levels that gate it
    if (mux !== (cycle == 6)) begin failures++; $display("FAIL: mux in cycle %0d", cycle); end
    if (clr !== (cycle == 11 || conversion < 0 && cycle >= 1 && cycle <= 3)) begin failures++; $display("FAIL: clr in cycle %0d", cycle); end
    if (conv_e !== (cycle >= 7 && cycle <= 10)) begin
      failures++; $display("FAIL: conv_e in cycle %0d", cycle);
    end
  end

  always @(posedge clk) if (rst_n) begin
    #1 if (conv_o !== (cycle >= 7 && cycle <= 11)) begin
      failures++; $display("FAIL: conv_o in cycle %0d", cycle);
    end
  end

  // CODES
  always @(posedge valid) begin
    int expected;
    expected = ideal(inputs[conversion % CONVERSIONS]);
    if (code !== expected) begin
      failures++;
      $display("FAIL: input %f gave code %0d, expected %0d", inputs[conversion % CONVERSIONS], code, expected);
    end
    checked++;
  end

  // RESET
  initial begin
    #(3 * HALF + 17);
    if ({conv_o, conv_e, clr, mux, valid, code} !== 15'd0) begin
      failures++;
      $display("FAIL: outputs %b during reset", {conv_o, conv_e, clr, mux, valid, code});
    end
    rst_n = 1'b1;
    // watchdog by count: every conversion takes 12 cycles
    for (int cycles = 0; cycles < 12 * (CONVERSIONS + 2) && checked < CONVERSIONS; cycles++)
      @(posedge clk);
    @(posedge clk);
    if (^{conv_o, conv_e, clr, mux, valid, code} === 1'bx) begin
      failures++;
      $display("FAIL: unknown output after reset");
    end
    if (checked != CONVERSIONS) begin
      failures++;
      $display("FAIL: %0d codes checked, expected %0d", checked, CONVERSIONS);
    end
    $display("%0d codes checked, %0d failures", checked, failures);
    if (failures == 0) $display("BENCH PASS"); else $display("BENCH FAIL");
    $finish;
  end

endmodule
