// Model bench: the 5 mV step, the 7 mV packet and the longest run of equal bits.
`timescale 1ns / 1ps

`define MODEL_PARAMETERS .TIME_STEP(TIME_STEP), .K_RECT(K_RECT), .R_O(R_O), .GM1_RO(GM1_RO), \
  .N_SLOPE(N_SLOPE), .F_POLE(F_POLE), .GAIN_FOL(GAIN_FOL), .TAU_FB(TAU_FB), .V_T(V_T), \
  .OUT_REST(OUT_REST), .VREF_REST(VREF_REST), .OUT_FLOOR(OUT_FLOOR), .TRIP_0(TRIP_0), \
  .TRIP_16(TRIP_16), .TRIP_31(TRIP_31), .TAU_COMP(TAU_COMP)

// One OOK packet into its own model: four bits 1010, RUN ones, RUN zeros, four bits 1010; with
// RUN = 0 a 16-bit 1010 packet. DOUT is sampled at three quarters of each bit.
module model_packet #(
  parameter int  RUN = 0,
  parameter real AMPLITUDE = 7e-3,  // V
  parameter real BIT = 1e-3,        // s
  parameter real START = 1e-3       // s
) (
  output int errors,
  output bit done
);

  `include "model_parameters.svh"

  localparam int BITS = RUN == 0 ? 16 : 8 + 2 * RUN;

  real envelope, vref, outamp;
  real quiet = 0.0;
  logic dout;

  arcwake_model #(`MODEL_PARAMETERS) dut (
    .envelope(envelope), .noise(quiet), .sel(5'b10000),
    .vref(vref), .outamp(outamp), .dout(dout)
  );

  function automatic bit value(input int index);
    if (RUN == 0 || index < 4) value = index % 2 == 0;
    else if (index < 4 + RUN) value = 1'b1;
    else if (index < 4 + 2 * RUN) value = 1'b0;
    else value = (index - 4 - 2 * RUN) % 2 == 0;
  endfunction

  initial begin
    errors = 0;
    done = 0;
    envelope = 0.0;
    #(START * 1e9);
    for (int index = 0; index < BITS; index++) begin
      envelope = value(index) ? AMPLITUDE : 0.0;
      #(0.75 * BIT * 1e9);
      if (dout !== value(index)) errors++;
      #(0.25 * BIT * 1e9);
    end
    envelope = 0.0;
    done = 1;
  end

endmodule

module model_tb;

  `include "model_parameters.svh"

  localparam real STEP_AMPLITUDE = 5e-3;  // V
  localparam real STEP_ONSET = 0.5e-3;    // s

  // STEP
  // OUTAMP against VREF as in the step bench: the mean over 0.1 to 0.5 ms before the carrier and
  // over the last 0.1 ms of 5 ms of carrier.
  real step_envelope, step_vref, step_outamp, quiet;
  logic step_dout;
  real rest_sum, loaded_sum;
  int rest_count, loaded_count;

  arcwake_model #(`MODEL_PARAMETERS) step_dut (
    .envelope(step_envelope), .noise(quiet), .sel(5'b10000),
    .vref(step_vref), .outamp(step_outamp), .dout(step_dout)
  );

  initial begin
    quiet = 0.0;
    step_envelope = 0.0;
    rest_sum = 0.0;
    loaded_sum = 0.0;
    rest_count = 0;
    loaded_count = 0;
    #(STEP_ONSET * 1e9);
    step_envelope = STEP_AMPLITUDE;
  end

  always #(TIME_STEP * 1e9) begin
    if ($realtime >= 0.1e6 && $realtime < STEP_ONSET * 1e9) begin
      rest_sum += step_vref - step_outamp;
      rest_count++;
    end
    if ($realtime >= (STEP_ONSET + 4.9e-3) * 1e9 && $realtime < (STEP_ONSET + 5.0e-3) * 1e9) begin
      loaded_sum += step_vref - step_outamp;
      loaded_count++;
    end
  end

  // PACKETS
  // run lengths of 8 bits and more, each about 1.4 times the last
  localparam int RUNS = 12;

  function automatic int run_length(input int index);
    run_length = index % 2 == 0 ? 8 << (index / 2) : 12 << (index / 2);
  endfunction

  int packet_errors;
  bit packet_done;
  int run_errors [RUNS];
  bit run_done [RUNS];

  model_packet #(.RUN(0)) packet (.errors(packet_errors), .done(packet_done));

  for (genvar index = 0; index < RUNS; index++) begin : runs
    model_packet #(.RUN(run_length(index))) packet (
      .errors(run_errors[index]), .done(run_done[index])
    );
  end

  // REPORT
  initial begin
    int longest;
    wait (packet_done);
    for (int index = 0; index < RUNS; index++) wait (run_done[index]);
    $display("vstep_model_mv = %.4f", (loaded_sum / loaded_count - rest_sum / rest_count) * 1e3);
    $display("packet_errors = %0d", packet_errors);
    longest = 0;
    for (int index = 0; index < RUNS; index++)
      $display("run %0d bits: %0d errors", run_length(index), run_errors[index]);
    for (int index = 0; index < RUNS && run_errors[index] == 0; index++) longest = run_length(index);
    $display("max_run_bits = %0d", longest);
    $finish;
  end

endmodule
