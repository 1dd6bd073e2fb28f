`timescale 1ps / 1fs

module revel_record;
  import revel_model_pkg::*;

  localparam real PERIOD_PS = 16025.641;
  localparam real FIRST_EDGE_PS = 1000.0;
  localparam real BEFORE_PS = 300.0;
  localparam real AFTER_PS = 3200.0;

  logic clk = 0;
  logic [2:0] trim = 0;
  logic [1:0] drive = 0;
  real vctrl, vdd, pad;
  string path;
  integer out;

  revel dut (.clk(clk), .vctrl(vctrl), .trim(trim), .drive(drive), .vdd(vdd), .pad(pad));

  initial begin
    int drive_code;
    real swing, sigma, rising;
    if (!$value$plusargs("vctrl=%f", vctrl)) $fatal(1, "record: no +vctrl=VOLTS");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "record: no +vdd=VOLTS");
    if (!$value$plusargs("drive=%d", drive_code)) $fatal(1, "record: no +drive=CODE");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "record: no +out=FILE");
    if (drive_code < 0 || drive_code >= DRIVE_CODES) $fatal(1, "record: drive code %0d out of range", drive_code);
    drive = drive_code;
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "record: cannot write %s", path);

    // one burst per code, one clock period apart
    for (int code = 0; code < CODES; code++) begin
      rising = FIRST_EDGE_PS + code * PERIOD_PS;
      trim = code;
      #(rising - BEFORE_PS - $realtime);
      for (int i = 0; i < BEFORE_PS + AFTER_PS; i++) begin
        if ($realtime >= rising && !clk) clk = 1;
        $fwrite(out, "sample %0d %.6e %.9e\n", code, ($realtime - rising) * 1e-12, pad);
        #1;
      end
      #(rising + 0.5 * PERIOD_PS - $realtime) clk = 0;
      dut.burst_figures(code, vctrl, drive_code, vdd, swing, sigma);
      $fwrite(out, "figures %0d %.3f %.3f %.3f %.3f\n", code,
              dut.centre_frequency(code, vctrl, drive_code, vdd), swing, sigma,
              dut.burst_length(code, vctrl, vdd));
    end
    $fclose(out);
    $finish;
  end
endmodule
