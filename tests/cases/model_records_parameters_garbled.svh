// The model's default parameters, for the tests of benches/model_records.py.
localparam real TIME_STEP = 2e-06;
localparam real K_RECT = 1.305e-06;
localparam real R_O = 667 MOhm;
localparam real GM1_RO = 78.6;
localparam real N_SLOPE = 1.228;
localparam real F_POLE = 1517.0;
localparam real GAIN_FOL = 0.707;
localparam real TAU_FB = 2.44;
localparam real V_T = 0.02586;
localparam real OUT_REST = 0.2064;
localparam real VREF_REST = 0.2054;
localparam real OUT_FLOOR = 0.0814;
localparam real TRIP_0 = -0.01814;
localparam real TRIP_16 = -0.00889;
localparam real TRIP_31 = -0.00035;
localparam real TAU_COMP = 70.9e-6;
