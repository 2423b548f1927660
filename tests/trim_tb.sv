// ----------------------------------------------------------------------------
// trim_tb.sv  Vector-file testbench for the trim logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_tb;

  parameter int PROBE_LOG2 = 14;

  logic       clk = 1'b0;
  logic       rst_n, enable, fallback, restart, arb;
  logic [7:0] block_len;
  logic [1:0] probe_select = 2'd0;
  logic [3:0] preset_code;
  logic [3:0] code;
  logic       saturated, settled, stepped;

  trim #(.PROBE_LOG2(PROBE_LOG2)) dut (.*);

  integer     file, fields, rows;
  string      line, extra;
  integer     rst_value, enable_value, fallback_value, restart_value;
  integer     length_value, preset_value, arb_value;
  real        zero, noise, lsb_ps;
  string      path;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "ERROR no +vectors= given");
    if (!$value$plusargs("lsb_ps=%f", lsb_ps)) lsb_ps = 5.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ERROR cannot open %s", path);
    rows = 0;

    // one row a cycle
    forever begin
      if ($fgets(line, file) == 0) break;
      if (line == "\n") continue;
      fields = $sscanf(line, "%d %d %d %d %d %d %d %f %f %s", rst_value, enable_value,
                       fallback_value, restart_value, length_value, preset_value,
                       arb_value, zero, noise, extra);
      if (fields != 9) $fatal(1, "ERROR row %0d has %0d fields", rows, fields);
      if ($isunknown({rst_value, enable_value, fallback_value, restart_value,
                      length_value, preset_value, arb_value}))
        $fatal(1, "ERROR row %0d holds an unknown value", rows);
      if (rst_value > 1 || enable_value > 1 || fallback_value > 1 || restart_value > 1
          || rst_value < 0 || enable_value < 0 || fallback_value < 0 || restart_value < 0
          || length_value < 0 || length_value > 255 || preset_value < 0 || preset_value > 15
          || arb_value < 0 || arb_value > 2)
        $fatal(1, "ERROR row %0d holds a value out of range", rows);

      rst_n       = rst_value[0];
      enable      = enable_value[0];
      fallback    = fallback_value[0];
      restart     = restart_value[0];
      block_len   = length_value[7:0];
      preset_code = preset_value[3:0];

      // arb_value 2 closes the loop on a static error in ps
      if (arb_value == 2) arb = ((zero - code) * lsb_ps + noise) > 0.0;
      else                arb = arb_value[0];

      #4 $write("%b %b %b %b ", code, saturated, settled, stepped);
      #1 clk = 1'b1;
      #1 $write("%b %b %b %b\n", code, saturated, settled, stepped);
      #4 clk = 1'b0;
      rows = rows + 1;
    end

    $display("DONE %0d", rows);
    $finish;
  end

endmodule
