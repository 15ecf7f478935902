// Generated file: the parameters that model/model.tcl wrote at tt with no mismatch
// (signoff sim signoff/readout.toml model --corner tt --samples 0), kept for the trim channel test
// Model parameters at tt, written by model/model.tcl
localparam real VREF = 0.6;
localparam real F0 = 15e3;
localparam real CMP_OFFSET = -1.734723475976807e-18;
localparam real CMP_NOISE = 4.8366621587048215e-5;
localparam integer SEED = 1;
localparam logic [64*9-1:0] CAPS_P = {64'h3d7ed3bf693431b6, 64'h3d6ed3bd1ae8777c, 64'h3d5ed3bf693431b6, 64'h3d4ed3bf693431b6, 64'h3d3ed3bf693431b6, 64'h3d2ed3bf693431b6, 64'h3d1ed3bf693431b6, 64'h3d0ed3bf693431b6, 64'h3cfed3bf693431b6};
localparam real DUMMY_P = 0.0;
localparam real PARASITIC_P = 4.511600000000023e-14;
localparam logic [64*9-1:0] CAPS_N = {64'h3d7ed3bf693431b6, 64'h3d6ed3bd1ae8777c, 64'h3d5ed3bf693431b6, 64'h3d4ed3bf693431b6, 64'h3d3ed3bf693431b6, 64'h3d2ed3bf693431b6, 64'h3d1ed3bf693431b6, 64'h3d0ed3bf693431b6, 64'h3cfed3bf693431b6};
localparam real DUMMY_N = 0.0;
localparam real PARASITIC_N = 4.511600000000023e-14;
localparam real VDD = 1.8;
localparam real VCM = 0.3;
localparam real C0 = 200e-15;
localparam real CM = 100e-15;
localparam real CP = 4.2e-12;
localparam real TRIM_STEP = 0.13e-3;
localparam real CS_OVER_CI = 0.6684163551221405;
localparam real OTA_GAIN = 188268;
localparam real RESIDUAL = 0.0;
localparam real CF_P = 1.16946635567693e-13;
localparam real CINJ_P = 5.247283723437921e-14;
localparam real LOOP_GAIN_P = 18.2399;
localparam real LOOP_PHASE_P = -89.2399;
localparam real OFFSET_P = 0.000136236;
localparam real NOISE_P = 8.559241307222414e-6;
localparam int TRIMP_CODE = 63;
localparam real CF_N = 1.16946635567693e-13;
localparam real CINJ_N = 5.247283723437921e-14;
localparam real LOOP_GAIN_N = 18.2399;
localparam real LOOP_PHASE_N = -89.2399;
localparam real OFFSET_N = 0.000136236;
localparam real NOISE_N = 8.559267945219491e-6;
localparam int TRIMN_CODE = 63;
