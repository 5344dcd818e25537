// Calibration FSM for d_cosim

`timescale 1ns / 1ps

module pawgap_cal_cosim (
  input  logic [10:0] in,
  output logic [14:0] out
);

  pawgap_cal cal (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .ready  (in[2]),
    .comp   (in[3]),
    .hold   (in[4]),
    .fuse   (in[10:5]),
    .trim   (out[4:0]),
    .en     (out[5]),
    .az     (out[6]),
    .strobe (out[7]),
    .done   (out[8]),
    .slope  (out[14:9])
  );

endmodule
