// Threshold trim register, loaded from TRIM on each rising TRIM_LD.
module arcwake_trim (
  input  logic       clk,    // TRIM_LD
  input  logic       rst_n,  // RST_N, asynchronous
  input  logic [4:0] trim,
  output logic [4:0] sel
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sel <= 5'b10000;
    else        sel <= trim;

endmodule
