// Vector wrapper of birpipe_digital for ngspice d_cosim with Icarus.
`timescale 1ns / 1ps

// Icarus hands d_cosim each port as one 32-bit word, so no port may be wider than 32 bits.
// Ascending ranges keep bit k of a port at position k of the bridge list.
module birpipe_cosim (
  input  logic [0:20] control,           // clk, rst_n, pd, cal_req, w_we, w_addr, w_wdata
  input  logic [0:26] decision,          // d1, d2, d3, d4, f
  output logic [0:24] result,            // code, code_valid, cal_done, w_rdata
  output logic [0:15] drive              // cal_en, cal_therm, cal_vcm, cal_shift
);

  logic [2:0]  w_addr;
  logic [12:0] w_wdata;
  logic [5:0]  d1, d2, d3, d4;
  logic [2:0]  f;
  logic [9:0]  code;
  logic        code_valid, cal_done;
  logic [12:0] w_rdata;
  logic        cal_en;
  logic [5:0]  cal_therm;
  logic [7:0]  cal_vcm;
  logic        cal_shift;

  // INPUT UNPACKING
  for (genvar i = 0; i < 3; i++) begin : g_addr
    assign w_addr[i] = control[5 + i];
    assign f[i]      = decision[24 + i];
  end

  for (genvar i = 0; i < 13; i++) begin : g_wdata
    assign w_wdata[i] = control[8 + i];
  end

  for (genvar i = 0; i < 6; i++) begin : g_decision
    assign d1[i] = decision[i];
    assign d2[i] = decision[6 + i];
    assign d3[i] = decision[12 + i];
    assign d4[i] = decision[18 + i];
  end

  birpipe_digital digital (
    .clk       (control[0]),
    .rst_n     (control[1]),
    .pd        (control[2]),
    .cal_req   (control[3]),
    .w_we      (control[4]),
    .w_addr    (w_addr),
    .w_wdata   (w_wdata),
    .d1        (d1),
    .d2        (d2),
    .d3        (d3),
    .d4        (d4),
    .f         (f),
    .code      (code),
    .code_valid(code_valid),
    .cal_done  (cal_done),
    .w_rdata   (w_rdata),
    .cal_en    (cal_en),
    .cal_therm (cal_therm),
    .cal_vcm   (cal_vcm),
    .cal_shift (cal_shift)
  );

  // OUTPUT PACKING
  for (genvar i = 0; i < 10; i++) begin : g_code
    assign result[i] = code[i];
  end

  assign result[10] = code_valid;
  assign result[11] = cal_done;

  for (genvar i = 0; i < 13; i++) begin : g_rdata
    assign result[12 + i] = w_rdata[i];
  end

  assign drive[0] = cal_en;

  for (genvar i = 0; i < 6; i++) begin : g_therm
    assign drive[1 + i] = cal_therm[i];
  end

  for (genvar i = 0; i < 8; i++) begin : g_vcm
    assign drive[7 + i] = cal_vcm[i];
  end

  assign drive[15] = cal_shift;

endmodule
