// almslice_cal wrapper for d_cosim

// ngspice vlnggen reorders the ports of the top module, so the controller
// is packed into one input and one output vector. d_cosim maps the
// most significant bit to the first node of each list:
//   in  = {cmp, mode, rst_n, clk}
//   out = {done, cal, flp[7:0], en[7:0]}
module almslice_cal_cosim (
    input  logic [3:0]  in,
    output logic [17:0] out
);

  almslice_cal controller (
      .clk  (in[0]),
      .rst_n(in[1]),
      .mode (in[2]),
      .cmp  (in[3]),
      .en   (out[7:0]),
      .flp  (out[15:8]),
      .cal  (out[16]),
      .done (out[17])
  );

endmodule
