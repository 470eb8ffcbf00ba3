// Records testbench: lanes of the real-number model, each with its own carrier, interferer and noise.
`timescale 1ns / 1ps

`define MODEL_PARAMETERS .TIME_STEP(TIME_STEP), .K_RECT(K_RECT), .R_O(R_O), .GM1_RO(GM1_RO), \
  .N_SLOPE(N_SLOPE), .F_POLE(F_POLE), .GAIN_FOL(GAIN_FOL), .TAU_FB(TAU_FB), .V_T(V_T), \
  .OUT_REST(OUT_REST), .VREF_REST(VREF_REST), .OUT_FLOOR(OUT_FLOOR), .TRIP_0(TRIP_0), \
  .TRIP_16(TRIP_16), .TRIP_31(TRIP_31), .TAU_COMP(TAU_COMP)

module records_tb;

  `include "model_parameters.svh"

  parameter int LANES = 1;
  parameter int NOISE_COLUMNS = 0;   // 0, 1 (one sequence for every lane) or LANES

  localparam real BIT = 1e-3;        // s
  localparam real OFFSET = 100e3;    // interferer above the carrier, Hz
  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = TIME_STEP * 1e9;

  // LANE TABLE
  // One line a lane: amplitude (V), interferer (V), start (s), first packet's bits, gap (s),
  // later packets' bits, later packets, run length (0 for 1-0-1-0), code, counting DOUT rises
  // from (s), stop (s).
  real amplitude [LANES], interferer [LANES], start [LANES], gap [LANES];
  real count_from [LANES], stop [LANES];
  int first_bits [LANES], bits [LANES], packets [LANES], run [LANES], code [LANES];
  bit loaded = 0;

  initial begin
    string path;
    int table_file, fields, extra;
    if (NOISE_COLUMNS != 0 && NOISE_COLUMNS != 1 && NOISE_COLUMNS != LANES)
      $fatal(1, "records: %0d noise columns for %0d lanes", NOISE_COLUMNS, LANES);
    if (!$value$plusargs("lanes=%s", path)) $fatal(1, "records: no +lanes=FILE");
    table_file = $fopen(path, "r");
    if (table_file == 0) $fatal(1, "records: cannot open lane table %s", path);
    for (int lane = 0; lane < LANES; lane++) begin
      fields = $fscanf(table_file, "%f %f %f %d %f %d %d %d %d %f %f\n", amplitude[lane],
                       interferer[lane], start[lane], first_bits[lane], gap[lane], bits[lane],
                       packets[lane], run[lane], code[lane], count_from[lane], stop[lane]);
      if (fields != 11) $fatal(1, "records: %s: lane %0d unparsed (%0d fields)", path, lane, fields);
      if (code[lane] < 0 || code[lane] > 31)
        $fatal(1, "records: %s: lane %0d has code %0d", path, lane, code[lane]);
    end
    extra = $fgetc(table_file);
    if (extra != -1) $fatal(1, "records: %s holds more than %0d lanes", path, LANES);
    $fclose(table_file);
    loaded = 1;
  end

  // NOISE
  // A quarter step after each model step, one value a column, so that the reader never races
  // the model. A lane without noise has a column of zeros.
  real noise_now [NOISE_COLUMNS > 0 ? NOISE_COLUMNS : 1];
  real noise_squares [NOISE_COLUMNS > 0 ? NOISE_COLUMNS : 1];
  longint noise_steps = 0;

  initial begin
    string path;
    int noise_file, fields;
    noise_now[0] = 0.0;
    noise_squares[0] = 0.0;
    if (NOISE_COLUMNS > 0) begin
      if (!$value$plusargs("noise=%s", path)) $fatal(1, "records: no +noise=FILE");
      noise_file = $fopen(path, "r");
      if (noise_file == 0) $fatal(1, "records: cannot open noise file %s", path);
      for (int column = 0; column < NOISE_COLUMNS; column++) noise_squares[column] = 0.0;
      wait (loaded);
      #(STEP_NS / 4);
      forever begin
        for (int column = 0; column < NOISE_COLUMNS; column++) begin
          fields = $fscanf(noise_file, "%f", noise_now[column]);
          if (fields != 1)
            $fatal(1, "records: %s ended or unparsed at step %0d, column %0d", path, noise_steps,
                   column);
          noise_squares[column] += noise_now[column] * noise_now[column];
        end
        noise_steps++;
        #(STEP_NS);
      end
    end
  end

  // LANES
  bit finished [LANES];

  for (genvar index = 0; index < LANES; index++) begin : lane
    real envelope = 0.0, vref, outamp;
    logic dout;
    logic [4:0] sel = 5'b10000;
    bit carrier = 0;
    int rises = 0;

    arcwake_model #(`MODEL_PARAMETERS) dut (
      .envelope(envelope), .noise(noise_now[NOISE_COLUMNS == LANES ? index : 0]), .sel(sel),
      .vref(vref), .outamp(outamp), .dout(dout)
    );

    function automatic bit value(input int position);
      if (run[index] == 0 || position < 4) value = position % 2 == 0;
      else if (position < 4 + run[index]) value = 1'b1;
      else if (position < 4 + 2 * run[index]) value = 1'b0;
      else value = (position - 4 - 2 * run[index]) % 2 == 0;
    endfunction

    function automatic real level(input bit on, input real now);
      real signal;
      signal = on ? amplitude[index] : 0.0;
      if (interferer[index] == 0.0) level = signal;
      else level = $sqrt(signal * signal + interferer[index] * interferer[index]
                         + 2.0 * signal * interferer[index] * $cos(2.0 * PI * OFFSET * now));
    endfunction

    // interferer, every step
    initial begin
      wait (loaded);
      sel = code[index][4:0];
      envelope = level(0, 0.0);
      if (interferer[index] != 0.0) begin
        #(STEP_NS * 3 / 4);
        forever begin
          envelope = level(carrier, $realtime * 1e-9);
          #(STEP_NS);
        end
      end
    end

    // packets, started half a step after a model step and sampled at three quarters of each bit
    initial begin
      real packet_start;
      int length;
      string received;
      wait (loaded);
      packet_start = start[index] + TIME_STEP / 2;
      for (int packet = 0; packet <= packets[index]; packet++) begin
        length = packet == 0 ? first_bits[index] : bits[index];
        received = "";
        for (int position = 0; position < length; position++) begin
          #((packet_start + position * BIT) * 1e9 - $realtime);
          carrier = value(position);
          if (interferer[index] == 0.0) envelope = level(carrier, 0.0);
          #((packet_start + (position + 0.75) * BIT) * 1e9 - $realtime);
          received = {received, dout === 1'b1 ? "1" : dout === 1'b0 ? "0" : "x"};
        end
        #((packet_start + length * BIT) * 1e9 - $realtime);
        carrier = 0;
        if (interferer[index] == 0.0) envelope = level(carrier, 0.0);
        if (length > 0) $display("packet %0d %0d %s", index, packet, received);
        packet_start += length * BIT + gap[index];
      end
      #(stop[index] * 1e9 - $realtime);
      $display("lane %0d rises %0d", index, rises);
      finished[index] = 1;
    end

    always @(posedge dout)
      if ($realtime * 1e-9 >= count_from[index] && $realtime * 1e-9 <= stop[index]) rises++;
  end

  // END
  initial begin
    wait (loaded);
    for (int index = 0; index < LANES; index++) wait (finished[index]);
    for (int column = 0; column < NOISE_COLUMNS; column++)
      $display("noise %0d %.9e %0d", column, noise_squares[column], noise_steps);
    $display("done %0d lanes", LANES);
    $finish;
  end

endmodule
