// ----------------------------------------------------------------------------
// trim_cosim.sv  Trim logic with vector ports for ngspice d_cosim
// ----------------------------------------------------------------------------
// ivlng rounds ngspice event times to this module's time unit, so the unit is
// 1 ps to keep bridge delays and edges exact.
`timescale 1ps / 1ps

module trim_cosim (
    input  logic [17:0] in,
    output logic [6:0]  out
);

  // vector bits
  //   in   0 clk     1 rst_n      2 enable    3 fallback  4 restart  5 arb
  //        6 to 13 block_len      14 to 17 preset_code
  //   out  0 to 3 code            4 saturated 5 settled   6 stepped
  trim core (
      .clk         (in[0]),
      .rst_n       (in[1]),
      .enable      (in[2]),
      .fallback    (in[3]),
      .restart     (in[4]),
      .arb         (in[5]),
      .block_len   (in[13:6]),
      .probe_select(2'd0),
      .preset_code (in[17:14]),
      .code        (out[3:0]),
      .saturated   (out[4]),
      .settled     (out[5]),
      .stepped     (out[6])
  );

endmodule
