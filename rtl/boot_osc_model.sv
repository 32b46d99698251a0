// Boot oscillator real-number model
`timescale 1ns / 1fs

module boot_osc_model #(
    parameter string PARAMETERS = "model_parameters.txt",
    parameter real   WAKE_NS = 0.0
) (
    input  logic       en,
    input  logic       pd,
    input  logic [3:0] trim,
    input  real        temperature_c,
    output logic       clk
);

  localparam int CODES = 16;
  localparam int MAX_POINTS = 8;

  // Parameter sets by temperature, from the block benches
  int  points;
  real point_temperature_c[MAX_POINTS];
  real point_current_a[MAX_POINTS];
  real point_threshold_v[MAX_POINTS];
  real point_start_v[MAX_POINTS];
  real point_loop_delay_s[MAX_POINTS];
  real point_capacitance_f[MAX_POINTS][CODES];

  // Read one set a line: temperature, I, V_th, V_0, t_loop, then C(0) to C(15)
  // Lines that start with # are comments.
  initial begin
    int file, found;
    string line;
    real value[5 + CODES];

    points = 0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", PARAMETERS);
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      found = $sscanf(line, "%g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g",
                      value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7],
                      value[8], value[9], value[10], value[11], value[12], value[13], value[14],
                      value[15], value[16], value[17], value[18], value[19], value[20]);
      if (found != 5 + CODES) $fatal(1, "model: %s has a line of %0d numbers, not %0d", PARAMETERS, found, 5 + CODES);
      if (points == MAX_POINTS) $fatal(1, "model: %s has more than %0d lines", PARAMETERS, MAX_POINTS);
      if (points > 0 && value[0] <= point_temperature_c[points - 1])
        $fatal(1, "model: %s is not in rising temperature", PARAMETERS);
      if (value[1] <= 0.0 || value[2] <= value[3] || value[4] < 0.0)
        $fatal(1, "model: %s has a line with no ramp", PARAMETERS);
      point_temperature_c[points] = value[0];
      point_current_a[points]     = value[1];
      point_threshold_v[points]   = value[2];
      point_start_v[points]       = value[3];
      point_loop_delay_s[points]  = value[4];
      for (int code = 0; code < CODES; code++) point_capacitance_f[points][code] = value[5 + code];
      points++;
    end
    $fclose(file);
    if (points == 0) $fatal(1, "model: %s holds no parameter set", PARAMETERS);
  end

  // Interpolate a set's quantity linearly in temperature, held flat outside the sets
  function automatic real between(input real temperature, input int lower, input real low, input real high);
    real share;
    share = (temperature - point_temperature_c[lower]) / (point_temperature_c[lower + 1] - point_temperature_c[lower]);
    return low + share * (high - low);
  endfunction

  // Half-period: C(code)·(V_th − V_0)/I + t_loop, in ns
  function automatic real half_period_ns(input logic [3:0] code, input real temperature);
    int  lower;
    real current, threshold, start, loop_delay, capacitance;

    if (points == 1 || temperature <= point_temperature_c[0]) lower = -1;
    else if (temperature >= point_temperature_c[points - 1]) lower = points - 1;
    else begin
      lower = 0;
      while (temperature > point_temperature_c[lower + 1]) lower++;
    end

    if (lower < 0 || lower == points - 1) begin
      int index = lower < 0 ? 0 : lower;
      current     = point_current_a[index];
      threshold   = point_threshold_v[index];
      start       = point_start_v[index];
      loop_delay  = point_loop_delay_s[index];
      capacitance = point_capacitance_f[index][code];
    end else begin
      current     = between(temperature, lower, point_current_a[lower], point_current_a[lower + 1]);
      threshold   = between(temperature, lower, point_threshold_v[lower], point_threshold_v[lower + 1]);
      start       = between(temperature, lower, point_start_v[lower], point_start_v[lower + 1]);
      loop_delay  = between(temperature, lower, point_loop_delay_s[lower], point_loop_delay_s[lower + 1]);
      capacitance = between(temperature, lower, point_capacitance_f[lower][code], point_capacitance_f[lower + 1][code]);
    end
    return (capacitance * (threshold - start) / current + loop_delay) * 1e9;
  endfunction

  // Bias: pd removes it, and it is back WAKE_NS after pd falls
  // A pd pulse during the wake-up starts the count again.
  logic awake = 1'b1;

  always begin
    wait (pd !== 1'b0);
    awake = 1'b0;
    wait (pd === 1'b0);
    fork : wake_up
      #(WAKE_NS) awake = 1'b1;
      wait (pd !== 1'b0);
    join_any
    disable wake_up;
  end

  // Run while en is high, pd low and the bias back
  logic run;
  assign run = en === 1'b1 && pd === 1'b0 && awake;

  // Latch: a low run condition holds phase B with both nodes in reset and clk low
  // A falling run condition is seen only in phase B, so a high phase always runs to its end.
  // The code is read just after each release, so a change made at the rising clk edge
  // takes effect on the node that the edge releases.
  initial begin
    clk = 1'b0;
    forever begin
      wait (run === 1'b1);
      while (run === 1'b1) begin
        fork : phase_b
          begin
            #0.001;
            #(half_period_ns(trim, temperature_c) - 0.001);
          end
          @(negedge run);
        join_any
        disable phase_b;
        if (run !== 1'b1) break;
        clk = 1'b1;
        #0.001;
        #(half_period_ns(trim, temperature_c) - 0.001);
        clk = 1'b0;
      end
    end
  end

endmodule
