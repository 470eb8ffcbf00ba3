// Real-number model of the arcwake front end, from the carrier's envelope at RFIN to DOUT.
`timescale 1ns / 1ps

module arcwake_model #(
  // defaults from the model bench's block runs at tt
  parameter real TIME_STEP = 1e-6,     // s

  // DETECTOR
  parameter real K_RECT    = 1.305e-6, // M1's rectified current per amplitude squared, A/V^2
  parameter real R_O       = 667e6,    // resistance at X, Ohm
  parameter real GM1_RO    = 78.6,     // gain from M1's gate to X
  parameter real N_SLOPE   = 1.228,    // M1's slope factor, common-gate over common-source gain
  parameter real F_POLE    = 1517.0,   // output pole at X, Hz
  parameter real GAIN_FOL  = 0.707,    // X to OUTAMP with VREF held
  parameter real TAU_FB    = 2.44,     // R_fb C_ext, s
  parameter real V_T       = 0.02586,  // kT/q, V
  parameter real OUT_REST  = 0.2064,   // OUTAMP at rest, V
  parameter real VREF_REST = 0.2054,   // VREF at rest, V
  parameter real OUT_FLOOR = 0.0814,   // OUTAMP where the follower's sink has lost half its gain, V

  // COMPARATOR
  parameter real TRIP_0    = -0.01815, // OUTAMP - VREF at which DOUT rises, code 00000b, V
  parameter real TRIP_16   = -0.00894, // the same at 10000b
  parameter real TRIP_31   = -0.00037, // the same at 11111b
  parameter real TAU_COMP  = 70.2e-6   // comparator time constant, s
) (
  input  real        envelope,  // carrier amplitude of the 50 Ohm generator, V
  input  real        noise,     // detector noise at OUTAMP against VREF, V
  input  logic [4:0] sel,
  output real        vref,      // V
  output real        outamp,    // V
  output logic       dout
);

  localparam real PI = 3.141592653589793;
  localparam real GM1 = GM1_RO / R_O;
  localparam real N_VT = N_SLOPE * V_T;
  localparam real DECAY_X = 1.0 - $exp(-TIME_STEP * 2.0 * PI * F_POLE);
  localparam real DECAY_FB = 1.0 - $exp(-TIME_STEP / TAU_FB);
  localparam real DECAY_COMP = 1.0 - $exp(-TIME_STEP / TAU_COMP);

  real x;            // X against its rest level, V
  real vref_shift;   // VREF against its rest level, V
  real out_shift;    // OUTAMP against its rest level, V
  real comp_input;   // the comparator's low-passed OUTAMP - VREF, V
  real out_linear, out_rest_sink;
  real i_rect, i_gate;

  // the follower's sink runs out of voltage softly, over one V_T
  function automatic real sink(input real level);
    real headroom;
    headroom = (level - OUT_FLOOR) / V_T;
    if (headroom > 30.0) sink = level;
    else sink = OUT_FLOOR + V_T * $ln(1.0 + $exp(headroom));
  endfunction

  // trip level of the code, linear on each side of 10000b
  function automatic real trip(input logic [4:0] code);
    if (code < 5'd16) trip = TRIP_16 + (TRIP_16 - TRIP_0) / 16.0 * (real'(code) - 16.0);
    else trip = TRIP_16 + (TRIP_31 - TRIP_16) / 15.0 * (real'(code) - 16.0);
  endfunction

  initial begin
    x = 0.0;
    vref_shift = 0.0;
    out_shift = 0.0;
    out_rest_sink = sink(OUT_REST);
    comp_input = OUT_REST - VREF_REST;
    vref = VREF_REST;
    outamp = OUT_REST;
    dout = 1'b0;
  end

  always #(TIME_STEP * 1e9) begin
    // M1: carrier rectified at its source, VREF on its gate
    i_rect = K_RECT * envelope * envelope;
    i_gate = GM1 * N_VT * ($exp(vref_shift / N_VT) - 1.0);

    // X: the output pole
    x = x + (-R_O * (i_rect + i_gate) - x) * DECAY_X;

    // follower onto OUTAMP
    out_linear = OUT_REST + GAIN_FOL * x;
    out_shift = sink(out_linear) - out_rest_sink;
    outamp = OUT_REST + out_shift;

    // R_fb and C_ext hold VREF at OUTAMP's average
    vref_shift = vref_shift + (out_shift - vref_shift) * DECAY_FB;
    vref = VREF_REST + vref_shift;

    // comparator: one pole, then the trim code's trip level
    comp_input = comp_input + (outamp - vref + noise - comp_input) * DECAY_COMP;
    if ((^sel) === 1'bx) dout = 1'bx;
    else dout = comp_input < trip(sel);
  end

endmodule
