// Trim register testbench around the real-number model, for the RTL or the synthesised netlist.
`timescale 1ns / 1ps

module logic_tb;

  localparam real LOAD_PERIOD = 100.0;   // ns, TRIM_LD at its fastest, 10 MHz
  localparam real SETTLE = 0.5e6;        // ns, seven comparator time constants
  localparam real TRIM_RANGE = 6e-3;     // V, each side of 10000b
  localparam real TRIM_STEP = 1e-3;      // V, largest step between codes

  logic       trim_ld, rst_n;
  logic [4:0] trim;
  logic [4:0] sel;
  real        envelope, offset, vref, outamp;
  logic       dout;
  int         failures, reset_unknowns;

  arcwake_trim register (.clk(trim_ld), .rst_n(rst_n), .trim(trim), .sel(sel));

  arcwake_model #(.TIME_STEP(2e-6)) model (
    .envelope(envelope), .noise(offset), .sel(sel),
    .vref(vref), .outamp(outamp), .dout(dout)
  );

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %.3f us: %s (SEL %b, DOUT %b)", $realtime / 1e3, what, sel, dout);
    end
  endtask

  task automatic check_known(input string what);
    if ((^{sel, dout}) === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN at %.3f us: %s (SEL %b, DOUT %b)", $realtime / 1e3, what, sel, dout);
    end
  endtask

  // host write: TRIM set half a period ahead of TRIM_LD's rising edge, held past its fall
  task automatic load(input logic [4:0] code);
    trim = code;
    #(LOAD_PERIOD / 2) trim_ld = 1'b1;
    #(10) check(sel === code, $sformatf("code %b not loaded by the rising edge", code));
    #(LOAD_PERIOD / 2 - 10) trim_ld = 1'b0;
    #(LOAD_PERIOD / 2);
    check(sel === code, $sformatf("code %b lost after the falling edge", code));
    check_known("after a load");
  endtask

  // DOUT's trip level for the loaded code, OUTAMP - VREF, by bisection on the comparator's offset
  task automatic trip_level(output real level);
    real low, high;
    low = -40e-3;
    high = 20e-3;
    repeat (14) begin
      offset = (low + high) / 2;
      #(SETTLE);
      if (dout) low = offset;
      else high = offset;
    end
    level = (low + high) / 2 + outamp - vref;
    offset = 0.0;
    #(SETTLE);
  endtask

  // WATCHDOG
  initial begin
    #(2e9);
    $display("logic_tb: time-out");
    $finish;
  end

  initial begin
    real trips [32];
    logic [4:0] code, held;
    logic [15:0] lfsr;

    failures = 0;
    reset_unknowns = 0;
    envelope = 0.0;
    offset = 0.0;

    // RESET WITH EVERY OTHER INPUT UNKNOWN
    trim_ld = 1'bx;
    trim = 5'bx;
    rst_n = 1'b0;
    #(10);
    check_known("reset asserted, TRIM and TRIM_LD unknown");
    check(sel === 5'b10000, "reset code while RST_N is low");
    trim_ld = 1'b0;
    #(LOAD_PERIOD);
    rst_n = 1'b1;
    repeat (50) begin
      #(10e3);
      check_known("reset released, TRIM unknown");
    end
    check(sel === 5'b10000, "reset code kept after release");

    // A CARRIER AT THE RESET CODE
    envelope = 7e-3;
    #(0.75e6);
    check(dout === 1'b1, "DOUT high during a 7 mV carrier");
    envelope = 0.0;
    #(1e6);
    check(dout === 1'b0, "DOUT low after the carrier");

    // EVERY CODE UP, DOWN AND IN A FIXED PSEUDO-RANDOM ORDER
    for (int index = 0; index < 32; index++) load(index);
    for (int index = 31; index >= 0; index--) load(index);
    lfsr = 16'hace1;
    repeat (64) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      load(lfsr[4:0]);
    end

    // NO LOAD WITHOUT A RISING EDGE
    load(5'b00101);
    trim_ld = 1'b1;
    #(LOAD_PERIOD / 2) trim = 5'b11010;
    #(LOAD_PERIOD / 2) check(sel === 5'b00101, "TRIM taken while TRIM_LD is high");
    trim_ld = 1'b0;
    #(LOAD_PERIOD / 2) check(sel === 5'b00101, "TRIM taken on the falling edge");
    trim = 5'b01110;
    #(LOAD_PERIOD) check(sel === 5'b00101, "TRIM taken with TRIM_LD low");

    // RESET WHILE RUNNING
    rst_n = 1'b0;
    #(5) check(sel === 5'b10000, "reset code within 5 ns of RST_N falling");
    check_known("reset asserted while running");
    trim_ld = 1'b1;
    #(LOAD_PERIOD / 2) check(sel === 5'b10000, "TRIM_LD edge taken while RST_N is low");
    trim_ld = 1'b0;
    #(LOAD_PERIOD / 2) rst_n = 1'b1;
    #(LOAD_PERIOD) check(sel === 5'b10000, "reset code kept after the second release");

    // TRIP LEVEL OF EVERY CODE
    for (int index = 0; index < 32; index++) begin
      load(index);
      trip_level(trips[index]);
    end
    for (int index = 1; index < 32; index++) begin
      check(trips[index] > trips[index - 1],
            $sformatf("trip level falls from code %0d to %0d", index - 1, index));
      check(trips[index] - trips[index - 1] <= TRIM_STEP,
            $sformatf("trip step of %.3f mV from code %0d", (trips[index] - trips[index - 1]) * 1e3, index));
    end
    check(trips[16] - trips[0] >= TRIM_RANGE, "trim range below 10000b");
    check(trips[31] - trips[16] >= TRIM_RANGE, "trim range above 10000b");
    $display("trip levels at codes 0, 16 and 31: %.3f %.3f %.3f mV",
             trips[0] * 1e3, trips[16] * 1e3, trips[31] * 1e3);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
