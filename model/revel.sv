`timescale 1ps / 1fs

package revel_model_pkg;

  localparam int CODES = 8;
  localparam int DRIVE_CODES = 4;
  localparam int CONTROL_POINTS = 4;
  localparam int SLICES = 8;
  localparam int TAPS = SLICES + 1;

  // bench network at the pad
  localparam real PAD_CAPACITANCE = 100e-15;
  localparam real BOND_INDUCTANCE = 0.5e-9;
  localparam real BOND_RESISTANCE = 1.25;
  localparam real COUPLING_CAPACITANCE = 100e-12;
  localparam real PORT_RESISTANCE = 50.0;

  localparam real PI = 3.14159265358979;

  // spectral peak search, in MHz
  localparam real SEARCH_LOW = 2000.0;
  localparam real SEARCH_HIGH = 14000.0;
  localparam real SEARCH_STEP = 5.0;

  // burst figures are taken over the spectrum window after the clock edge
  localparam real WINDOW_PS = 3000.0;

endpackage

module revel #(
    parameter real STEP_PS = 0.5
) (
    input logic clk,
    input real vctrl,
    input logic [2:0] trim,
    input logic [1:0] drive,
    input real vdd,
    output real pad
);
  import revel_model_pkg::*;

  // parameters of one corner
  string corner;
  real supply;
  real control[CONTROL_POINTS];
  real clock_rx_delay;
  real first_delay[CODES][CONTROL_POINTS];
  real rise_delay[CODES][CONTROL_POINTS];
  real fall_delay[CODES][CONTROL_POINTS];
  real buffer_delay[CODES][TAPS];
  real supply_delay;
  real slice_current[DRIVE_CODES][SLICES];
  real slice_scale[CODES][SLICES];
  real stack_delay;
  real stack_edge;
  real supply_current;

  // burst under way
  real slice_start[TAPS];
  real slice_level[SLICES];

  // network state
  real stack_now;
  real pad_voltage;
  real bond_current;
  real coupling_voltage;

  // parameter file
  task automatic fail_line(input string path, input int number, input string reason);
    $fatal(1, "%s line %0d: %s", path, number, reason);
  endtask

  task automatic load(input string path);
    integer file;
    int number;
    int count;
    int index;
    string line;
    string key;
    string extra;
    real value[11];
    bit seen_corner, seen_supply, seen_control, seen_clock, seen_supply_delay;
    bit seen_stack_delay, seen_stack_edge, seen_supply_current;
    bit seen_first[CODES], seen_rise[CODES], seen_fall[CODES], seen_buffer[CODES];
    bit seen_slice[DRIVE_CODES];
    bit seen_scale[CODES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      key = "";
      if ($sscanf(line, "%s", key) != 1) continue;

      if (key == "corner") begin
        count = $sscanf(line, "%s %s %s", key, corner, extra);
        if (count != 2 || seen_corner) fail_line(path, number, "corner takes one name, once");
        seen_corner = 1;
      end else if (key == "supply_v" || key == "clock_rx_ps" || key == "supply_delay_per_v"
                   || key == "stack_delay_ps" || key == "stack_edge_ps"
                   || key == "supply_current_per_v") begin
        count = $sscanf(line, "%s %f %s", key, value[0], extra);
        if (count != 2) fail_line(path, number, {key, " takes one number"});
        if (key == "supply_v") begin
          if (seen_supply) fail_line(path, number, "supply_v given twice");
          supply = value[0];
          seen_supply = 1;
        end else if (key == "clock_rx_ps") begin
          if (seen_clock) fail_line(path, number, "clock_rx_ps given twice");
          clock_rx_delay = value[0];
          seen_clock = 1;
        end else if (key == "supply_delay_per_v") begin
          if (seen_supply_delay) fail_line(path, number, "supply_delay_per_v given twice");
          supply_delay = value[0];
          seen_supply_delay = 1;
        end else if (key == "stack_delay_ps") begin
          if (seen_stack_delay) fail_line(path, number, "stack_delay_ps given twice");
          stack_delay = value[0];
          seen_stack_delay = 1;
        end else if (key == "stack_edge_ps") begin
          if (seen_stack_edge) fail_line(path, number, "stack_edge_ps given twice");
          if (value[0] <= 0.0) fail_line(path, number, "stack_edge_ps must be positive");
          stack_edge = value[0];
          seen_stack_edge = 1;
        end else begin
          if (seen_supply_current) fail_line(path, number, "supply_current_per_v given twice");
          supply_current = value[0];
          seen_supply_current = 1;
        end
      end else if (key == "control_v") begin
        count = $sscanf(line, "%s %f %f %f %f %s", key, value[0], value[1], value[2], value[3], extra);
        if (count != 1 + CONTROL_POINTS || seen_control)
          fail_line(path, number, "control_v takes four rising voltages, once");
        for (int i = 0; i < CONTROL_POINTS; i++) control[i] = value[i];
        for (int i = 1; i < CONTROL_POINTS; i++)
          if (control[i] <= control[i-1]) fail_line(path, number, "control_v must rise");
        seen_control = 1;
      end else if (key == "first_ps" || key == "rise_ps" || key == "fall_ps") begin
        count = $sscanf(line, "%s %d %f %f %f %f %s", key, index, value[0], value[1], value[2],
                        value[3], extra);
        if (count != 2 + CONTROL_POINTS) fail_line(path, number, {key, " takes a code and four delays"});
        if (index < 0 || index >= CODES) fail_line(path, number, "code out of range");
        for (int i = 0; i < CONTROL_POINTS; i++)
          if (value[i] <= 0.0) fail_line(path, number, "a delay must be positive");
        if (key == "first_ps") begin
          if (seen_first[index]) fail_line(path, number, "first_ps given twice for a code");
          for (int i = 0; i < CONTROL_POINTS; i++) first_delay[index][i] = value[i];
          seen_first[index] = 1;
        end else if (key == "rise_ps") begin
          if (seen_rise[index]) fail_line(path, number, "rise_ps given twice for a code");
          for (int i = 0; i < CONTROL_POINTS; i++) rise_delay[index][i] = value[i];
          seen_rise[index] = 1;
        end else begin
          if (seen_fall[index]) fail_line(path, number, "fall_ps given twice for a code");
          for (int i = 0; i < CONTROL_POINTS; i++) fall_delay[index][i] = value[i];
          seen_fall[index] = 1;
        end
      end else if (key == "buffer_ps") begin
        count = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f %f %s", key, index, value[0], value[1],
                        value[2], value[3], value[4], value[5], value[6], value[7], value[8], extra);
        if (count != 2 + TAPS) fail_line(path, number, "buffer_ps takes a code and nine delays");
        if (index < 0 || index >= CODES) fail_line(path, number, "code out of range");
        if (seen_buffer[index]) fail_line(path, number, "buffer_ps given twice for a code");
        for (int i = 0; i < TAPS; i++) buffer_delay[index][i] = value[i];
        seen_buffer[index] = 1;
      end else if (key == "slice_ma") begin
        count = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f %s", key, index, value[0], value[1],
                        value[2], value[3], value[4], value[5], value[6], value[7], extra);
        if (count != 2 + SLICES) fail_line(path, number, "slice_ma takes a drive code and eight currents");
        if (index < 0 || index >= DRIVE_CODES) fail_line(path, number, "drive code out of range");
        if (seen_slice[index]) fail_line(path, number, "slice_ma given twice for a drive code");
        for (int i = 0; i < SLICES; i++) slice_current[index][i] = value[i];
        seen_slice[index] = 1;
      end else if (key == "slice_scale") begin
        count = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f %s", key, index, value[0], value[1],
                        value[2], value[3], value[4], value[5], value[6], value[7], extra);
        if (count != 2 + SLICES) fail_line(path, number, "slice_scale takes a code and eight factors");
        if (index < 0 || index >= CODES) fail_line(path, number, "code out of range");
        if (seen_scale[index]) fail_line(path, number, "slice_scale given twice for a code");
        for (int i = 0; i < SLICES; i++) slice_scale[index][i] = value[i];
        seen_scale[index] = 1;
      end else begin
        fail_line(path, number, {"unknown key ", key});
      end
    end
    $fclose(file);

    if (!seen_corner) $fatal(1, "%s: corner is missing", path);
    if (!seen_supply) $fatal(1, "%s: supply_v is missing", path);
    if (!seen_control) $fatal(1, "%s: control_v is missing", path);
    if (!seen_clock) $fatal(1, "%s: clock_rx_ps is missing", path);
    if (!seen_supply_delay) $fatal(1, "%s: supply_delay_per_v is missing", path);
    if (!seen_stack_delay) $fatal(1, "%s: stack_delay_ps is missing", path);
    if (!seen_stack_edge) $fatal(1, "%s: stack_edge_ps is missing", path);
    if (!seen_supply_current) $fatal(1, "%s: supply_current_per_v is missing", path);
    for (int code = 0; code < CODES; code++) begin
      if (!seen_first[code]) $fatal(1, "%s: first_ps is missing for code %0d", path, code);
      if (!seen_rise[code]) $fatal(1, "%s: rise_ps is missing for code %0d", path, code);
      if (!seen_fall[code]) $fatal(1, "%s: fall_ps is missing for code %0d", path, code);
      if (!seen_buffer[code]) $fatal(1, "%s: buffer_ps is missing for code %0d", path, code);
      if (!seen_scale[code]) $fatal(1, "%s: slice_scale is missing for code %0d", path, code);
    end
    for (int code = 0; code < DRIVE_CODES; code++)
      if (!seen_slice[code]) $fatal(1, "%s: slice_ma is missing for drive code %0d", path, code);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE given");
    load(path);
  end

  // stage delays, in ps
  localparam int FIRST = 0, RISE = 1, FALL = 2;

  function automatic real table_delay(input int kind, input int code, input int point);
    case (kind)
      FIRST: return first_delay[code][point];
      RISE: return rise_delay[code][point];
      default: return fall_delay[code][point];
    endcase
  endfunction

  function automatic real interpolate(input int kind, input int code, input real voltage);
    int i;
    real low, high;
    if (voltage <= control[0]) i = 0;
    else if (voltage >= control[CONTROL_POINTS-2]) i = CONTROL_POINTS - 2;
    else begin
      i = 0;
      while (voltage > control[i+1]) i++;
    end
    low = table_delay(kind, code, i);
    high = table_delay(kind, code, i + 1);
    return low + (high - low) * (voltage - control[i]) / (control[i+1] - control[i]);
  endfunction

  function automatic real supply_scale(input real voltage);
    return 1.0 + supply_delay * (voltage - supply);
  endfunction

  function automatic real stage_delay(input int code, input real voltage, input real supply_voltage,
                                      input bit rising);
    return interpolate(rising ? RISE : FALL, code, voltage) * supply_scale(supply_voltage);
  endfunction

  function automatic real first_stage_delay(input int code, input real voltage, input real supply_voltage);
    return interpolate(FIRST, code, voltage) * supply_scale(supply_voltage);
  endfunction

  // Tap k crosses mid-supply after the clock_rx delay and k stage delays: stage 1 is driven by
  // clock_rx, then falls and rises alternate. Slice k conducts from the moment that tap k's
  // stacks switch, its buffer delay and stack_delay later, to the moment that tap k+1's do.
  function automatic real slice_edge(input int code, input real voltage, input real supply_voltage,
                                     input int tap);
    real moment;
    moment = clock_rx_delay;
    for (int stage = 1; stage <= tap; stage++)
      if (stage == 1) moment += first_stage_delay(code, voltage, supply_voltage);
      else moment += stage_delay(code, voltage, supply_voltage, stage % 2 == 0);
    return moment + buffer_delay[code][tap] + stack_delay;
  endfunction

  function automatic real half_cycle(input int code, input real voltage, input real supply_voltage,
                                     input int slice);
    return slice_edge(code, voltage, supply_voltage, slice + 1) - slice_edge(code, voltage, supply_voltage, slice);
  endfunction

  function automatic real burst_length(input int code, input real voltage, input real supply_voltage);
    return slice_edge(code, voltage, supply_voltage, SLICES) - slice_edge(code, voltage, supply_voltage, 0);
  endfunction

  // slice current, in A; negative pulls the pad down. The code's scale carries the shrinkage of
  // short gate pulses at the stacks.
  function automatic real slice_amplitude(input int code, input int drive_code, input int slice,
                                          input real supply_voltage);
    return slice_current[drive_code][slice] * slice_scale[code][slice] * 1e-3
           * (1.0 + supply_current * (supply_voltage - supply));
  endfunction

  // network: stack current lags its target by the stack edge; pad capacitance, bond wire,
  // coupling capacitor and port
  task automatic derivative(input real target, input real stack, input real pad_node, input real bond,
                            input real coupling, output real stack_rate, output real pad_rate,
                            output real bond_rate, output real coupling_rate);
    stack_rate = (target - stack) / (stack_edge * 1e-12);
    pad_rate = (stack - bond) / PAD_CAPACITANCE;
    bond_rate = (pad_node - (BOND_RESISTANCE + PORT_RESISTANCE) * bond - coupling) / BOND_INDUCTANCE;
    coupling_rate = bond / COUPLING_CAPACITANCE;
  endtask

  // one fourth-order Runge-Kutta step of the network
  task automatic advance(inout real stack, inout real pad_node, inout real bond, inout real coupling,
                         input real target_start, input real target_middle, input real target_end,
                         input real step);
    real s1, p1, b1, c1, s2, p2, b2, c2, s3, p3, b3, c3, s4, p4, b4, c4;
    derivative(target_start, stack, pad_node, bond, coupling, s1, p1, b1, c1);
    derivative(target_middle, stack + 0.5 * step * s1, pad_node + 0.5 * step * p1, bond + 0.5 * step * b1,
               coupling + 0.5 * step * c1, s2, p2, b2, c2);
    derivative(target_middle, stack + 0.5 * step * s2, pad_node + 0.5 * step * p2, bond + 0.5 * step * b2,
               coupling + 0.5 * step * c2, s3, p3, b3, c3);
    derivative(target_end, stack + step * s3, pad_node + step * p3, bond + step * b3, coupling + step * c3,
               s4, p4, b4, c4);
    stack += step / 6.0 * (s1 + 2.0 * s2 + 2.0 * s3 + s4);
    pad_node += step / 6.0 * (p1 + 2.0 * p2 + 2.0 * p3 + p4);
    bond += step / 6.0 * (b1 + 2.0 * b2 + 2.0 * b3 + b4);
    coupling += step / 6.0 * (c1 + 2.0 * c2 + 2.0 * c3 + c4);
  endtask

  // stack target current at a moment, from the burst under way or from the figures' burst
  real figure_start[TAPS];
  real figure_level[SLICES];

  function automatic real target_current(input real moment, input bit figure);
    real first, last;
    first = figure ? figure_start[0] : slice_start[0];
    last = figure ? figure_start[SLICES] : slice_start[SLICES];
    if (moment < first || moment >= last) return 0.0;
    for (int k = 0; k < SLICES; k++)
      if (moment < (figure ? figure_start[k+1] : slice_start[k+1]))
        return figure ? figure_level[k] : slice_level[k];
    return 0.0;
  endfunction

  // timed output
  initial begin
    for (int k = 0; k < TAPS; k++) slice_start[k] = -1.0;
    for (int k = 0; k < SLICES; k++) slice_level[k] = 0.0;
    stack_now = 0.0;
    pad_voltage = 0.0;
    bond_current = 0.0;
    coupling_voltage = 0.0;
    pad = 0.0;
  end

  always @(posedge clk) begin
    int code;
    int drive_code;
    code = trim;
    drive_code = drive;
    if ($isunknown(trim) || $isunknown(drive)) $fatal(1, "model: trim or drive unknown at a clock edge");
    for (int k = 0; k < TAPS; k++) slice_start[k] = $realtime + slice_edge(code, vctrl, vdd, k);
    for (int k = 0; k < SLICES; k++) slice_level[k] = slice_amplitude(code, drive_code, k, vdd);
  end

  always begin
    real now;
    #(STEP_PS);
    now = $realtime;
    advance(stack_now, pad_voltage, bond_current, coupling_voltage, target_current(now - STEP_PS, 0),
            target_current(now - 0.5 * STEP_PS, 0), target_current(now, 0), STEP_PS * 1e-12);
    pad = PORT_RESISTANCE * bond_current;
  end

  // figures of one burst from rest, by the same equations
  function automatic void prepare_figures(input int code, input real voltage, input int drive_code,
                                          input real supply_voltage);
    for (int k = 0; k < TAPS; k++) figure_start[k] = slice_edge(code, voltage, supply_voltage, k);
    for (int k = 0; k < SLICES; k++) figure_level[k] = slice_amplitude(code, drive_code, k, supply_voltage);
  endfunction

  function automatic real spectrum_magnitude(input real frequency);
    real omega, real_part, imag_part, start, stop, level;
    real lag_real, lag_imag, series_real, series_imag, denominator;
    real source_real, source_imag, out_real, out_imag, transfer_real, transfer_imag;
    omega = 2.0 * PI * frequency;
    real_part = 0.0;
    imag_part = 0.0;

    // slices: level * (exp(-jw start) - exp(-jw stop)) / (jw)
    for (int k = 0; k < SLICES; k++) begin
      start = figure_start[k] * 1e-12;
      stop = figure_start[k+1] * 1e-12;
      level = figure_level[k];
      real_part += level * ($sin(omega * stop) - $sin(omega * start)) / omega;
      imag_part += level * ($cos(omega * stop) - $cos(omega * start)) / omega;
    end

    // stack lag 1 / (1 + jw tau)
    denominator = 1.0 + (omega * stack_edge * 1e-12) ** 2;
    lag_real = 1.0 / denominator;
    lag_imag = -omega * stack_edge * 1e-12 / denominator;
    source_real = real_part * lag_real - imag_part * lag_imag;
    source_imag = real_part * lag_imag + imag_part * lag_real;

    // series branch z = R + jwL + 1/(jwC) + Rport
    series_real = BOND_RESISTANCE + PORT_RESISTANCE;
    series_imag = omega * BOND_INDUCTANCE - 1.0 / (omega * COUPLING_CAPACITANCE);
    // port voltage per source current: Rport / z / (jwCpad + 1/z) = Rport / (1 + jwCpad z)
    denominator = (1.0 - omega * PAD_CAPACITANCE * series_imag) ** 2
                  + (omega * PAD_CAPACITANCE * series_real) ** 2;
    transfer_real = PORT_RESISTANCE * (1.0 - omega * PAD_CAPACITANCE * series_imag) / denominator;
    transfer_imag = -PORT_RESISTANCE * omega * PAD_CAPACITANCE * series_real / denominator;
    out_real = source_real * transfer_real - source_imag * transfer_imag;
    out_imag = source_real * transfer_imag + source_imag * transfer_real;
    return $sqrt(out_real ** 2 + out_imag ** 2);
  endfunction

  // spectral peak in MHz, parabola through the best grid point and its neighbours in dB
  function automatic real centre_frequency(input int code, input real voltage, input int drive_code,
                                           input real supply_voltage);
    real best, level, left, centre, right, curvature, offset, frequency;
    real peak;
    prepare_figures(code, voltage, drive_code, supply_voltage);
    best = -1.0;
    peak = SEARCH_LOW;
    for (int i = 0; SEARCH_LOW + i * SEARCH_STEP <= SEARCH_HIGH; i++) begin
      frequency = SEARCH_LOW + i * SEARCH_STEP;
      level = spectrum_magnitude(frequency * 1e6);
      if (level > best) begin
        best = level;
        peak = frequency;
      end
    end
    left = 20.0 * $log10(spectrum_magnitude((peak - SEARCH_STEP) * 1e6));
    centre = 20.0 * $log10(best);
    right = 20.0 * $log10(spectrum_magnitude((peak + SEARCH_STEP) * 1e6));
    curvature = left - 2.0 * centre + right;
    offset = curvature < 0.0 ? 0.5 * (left - right) / curvature : 0.0;
    return peak + offset * SEARCH_STEP;
  endfunction

  // peak-to-peak port voltage (mV) and envelope sigma (ps) of one burst from rest over the window
  task automatic burst_figures(input int code, input real voltage, input int drive_code,
                               input real supply_voltage, output real swing_mv, output real sigma_ps);
    real stack, pad_node, bond, coupling, moment;
    real port, highest, lowest, energy, first_moment, second_moment, mean;
    prepare_figures(code, voltage, drive_code, supply_voltage);
    stack = 0.0;
    pad_node = 0.0;
    bond = 0.0;
    coupling = 0.0;
    highest = 0.0;
    lowest = 0.0;
    energy = 0.0;
    first_moment = 0.0;
    second_moment = 0.0;
    for (moment = STEP_PS; moment <= WINDOW_PS; moment += STEP_PS) begin
      advance(stack, pad_node, bond, coupling, target_current(moment - STEP_PS, 1),
              target_current(moment - 0.5 * STEP_PS, 1), target_current(moment, 1), STEP_PS * 1e-12);
      port = PORT_RESISTANCE * bond;
      if (port > highest) highest = port;
      if (port < lowest) lowest = port;
      energy += port * port;
      first_moment += moment * port * port;
      second_moment += moment * moment * port * port;
    end
    swing_mv = (highest - lowest) * 1e3;
    if (energy == 0.0) begin
      sigma_ps = 0.0;
      return;
    end
    mean = first_moment / energy;
    sigma_ps = $sqrt(2.0 * (second_moment / energy - mean * mean));
  endtask

endmodule
