// bg_cal_cosim: bg_cal with one input and one output vector, for ngspice d_cosim.
// vlnggen reorders scalar ports, so the wrapper has one vector each way.

module bg_cal_cosim (
  input  logic [6:0]  din,   // {endc, valid, keep, ok, cmp, rst_n, clk}
  output logic [10:0] dout   // {flag, done, cmp_clk, pre, cal, trim[5:0]}
);

  bg_cal u_cal (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .cmp     (din[2]),
    .ok      (din[3]),
    .keep    (din[4]),
    .valid   (din[5]),
    .endc    (din[6]),
    .trim    (dout[5:0]),
    .cal     (dout[6]),
    .pre     (dout[7]),
    .cmp_clk (dout[8]),
    .done    (dout[9]),
    .flag    (dout[10])
  );

endmodule
