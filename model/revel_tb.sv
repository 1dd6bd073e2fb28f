`timescale 1ps / 1fs

module revel_tb;
  import revel_model_pkg::*;

  localparam real PERIOD_PS = 16025.641;
  localparam real TOLERANCE_PS = 1e-6;

  // tests/cases/model_params.txt: clock_rx 60 ps, every buffer 50 ps, stack delay 5 ps; code 3
  // has a first stage of 80 ps, rise 90, 90, 100, 110 ps and fall 4 ps more over vctrl 0.1, 0.6,
  // 0.85 and 1.1 V; delays fall 0.5 per volt of supply
  localparam int CODE = 3;
  localparam real FIRST_PS = 80.0;
  localparam real RISE_PS = 90.0;
  localparam real FALL_PS = 94.0;
  localparam real START_PS = 60.0 + 50.0 + 5.0;

  logic clk = 0;
  logic [2:0] trim = CODE;
  logic [1:0] drive = 0;
  real vctrl = 0.6;
  real vdd = 1.2;
  real pad;
  int failures = 0;

  revel dut (.clk(clk), .vctrl(vctrl), .trim(trim), .drive(drive), .vdd(vdd), .pad(pad));

  task automatic expect_near(input string name, input real value, input real goal, input real tolerance);
    if (value < goal - tolerance || value > goal + tolerance) begin
      $display("FAIL %s: %f, expected %f", name, value, goal);
      failures++;
    end else $display("ok   %s: %f", name, value);
  endtask

  initial begin
    real rising, first_moment, first_value, swing_low, swing_high, sigma, quiet;
    int lobes, sign, last_sign;

    // stage delays
    #1;
    expect_near("rise delay at 0.6 V", dut.stage_delay(CODE, 0.6, 1.2, 1), RISE_PS, TOLERANCE_PS);
    expect_near("fall delay at 0.6 V", dut.stage_delay(CODE, 0.6, 1.2, 0), FALL_PS, TOLERANCE_PS);
    expect_near("rise delay between points", dut.stage_delay(CODE, 0.725, 1.2, 1), 95.0, TOLERANCE_PS);
    expect_near("rise delay below the range", dut.stage_delay(CODE, 0.0, 1.2, 1), 90.0, TOLERANCE_PS);
    expect_near("rise delay at 1.32 V", dut.stage_delay(CODE, 0.6, 1.32, 1), RISE_PS * 0.94, TOLERANCE_PS);
    expect_near("first stage", dut.first_stage_delay(CODE, 0.6, 1.2), FIRST_PS, TOLERANCE_PS);

    // half-cycles alternate from the first stage
    expect_near("half-cycle 0", dut.half_cycle(CODE, 0.6, 1.2, 0), FIRST_PS, TOLERANCE_PS);
    expect_near("half-cycle 1", dut.half_cycle(CODE, 0.6, 1.2, 1), RISE_PS, TOLERANCE_PS);
    expect_near("half-cycle 2", dut.half_cycle(CODE, 0.6, 1.2, 2), FALL_PS, TOLERANCE_PS);
    expect_near("burst length", dut.burst_length(CODE, 0.6, 1.2), FIRST_PS + 4 * RISE_PS + 3 * FALL_PS,
                TOLERANCE_PS);

    // drive code scales the amplitude
    dut.burst_figures(CODE, 0.6, 0, 1.2, swing_low, sigma);
    dut.burst_figures(CODE, 0.6, 3, 1.2, swing_high, sigma);
    expect_near("swing ratio of drive codes 3 and 0", swing_high / swing_low, 1.75, 1e-3);

    // one timed burst: nothing before the clock-to-burst delay, a falling first half-cycle and
    // eight lobes
    #(1000 - $realtime);
    rising = $realtime;
    clk = 1;
    first_moment = -1.0;
    lobes = 0;
    last_sign = 0;
    while ($realtime < rising + 1500) begin
      #1;
      sign = pad > 1e-3 ? 1 : pad < -1e-3 ? -1 : 0;
      if (sign != 0 && first_moment < 0) begin
        first_moment = $realtime - rising;
        first_value = pad;
      end
      if (sign != 0 && sign != last_sign) begin
        lobes++;
        last_sign = sign;
      end
    end
    if (first_moment < START_PS) begin
      $display("FAIL burst starts %f ps after the edge, before %f ps", first_moment, START_PS);
      failures++;
    end else $display("ok   burst starts %f ps after the edge", first_moment);
    if (first_value >= 0) begin
      $display("FAIL first half-cycle pulls the port up");
      failures++;
    end else $display("ok   first half-cycle pulls the port down");
    if (lobes != SLICES) begin
      $display("FAIL %0d lobes, expected %0d", lobes, SLICES);
      failures++;
    end else $display("ok   %0d lobes", lobes);

    // the falling edge sends nothing
    #(rising + 0.5 * PERIOD_PS - $realtime);
    clk = 0;
    quiet = 0.0;
    repeat (2000) begin
      #1;
      if (pad > quiet) quiet = pad;
      if (-pad > quiet) quiet = -pad;
    end
    if (quiet > 1e-3) begin
      $display("FAIL %f mV after the falling edge", quiet * 1e3);
      failures++;
    end else $display("ok   quiet after the falling edge");

    if (failures) $fatal(1, "revel_tb: %0d checks failed", failures);
    $display("revel_tb: PASS");
    $finish;
  end
endmodule
