// Escalo channel model

`timescale 1ns / 1ps

module escalo_model (
  input  real  vin,
  input  logic range_hi,
  input  logic observe,
  input  logic fast,
  output logic sample = 1'b0,
  output real  vout = 0.0,
  output real  v_s = 0.0
);

  // parameters of the block simulations
  real f_chop, t_track_end, t_read;
  real a_0, c_in, c_fb_hi, c_fb_lo, c_p_hi, c_p_lo, r_ps;
  real g_b, k_rd, g_follower, f_lp;
  real v_n_hi, v_n_lo, v_os;
  real c_s, c_int, r_in, i_sat, g_f, y_clip;

  // run options
  integer seed;
  integer noise_on;

  // lines of the parameter file
  localparam int MOST_LINES = 64;
  reg [8*1024-1:0] parameter_path;
  reg [8*32-1:0]   file_names [0:MOST_LINES-1];
  real             file_values [0:MOST_LINES-1];
  bit              file_used [0:MOST_LINES-1];
  integer          file_lines;

  localparam real PI = 3.141592653589793;

  // sampler and follower state
  logic   take = 1'b0;
  integer k = 0;
  real    held = 0.0;
  real    held_next = 0.0;
  real    filter_state = 0.0;
  real    filter_time = 0.0;

  task automatic read_parameter_file;
    reg [8*256-1:0] line;
    reg [8*32-1:0]  name, extra;
    real            value;
    integer         file, fields;

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "escalo_model: no +params=FILE");
    file = $fopen(parameter_path, "r");
    if (file == 0)
      $fatal(1, "escalo_model: cannot open %0s", parameter_path);

    file_lines = 0;
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2)
        $fatal(1, "escalo_model: unparsed line in %0s: %0s", parameter_path, line);
      if (file_lines == MOST_LINES)
        $fatal(1, "escalo_model: more than %0d lines in %0s", MOST_LINES, parameter_path);
      file_names[file_lines] = name;
      file_values[file_lines] = value;
      file_used[file_lines] = 0;
      file_lines = file_lines + 1;
    end
    $fclose(file);
  endtask

  // value of one named parameter, which must appear exactly once
  function automatic real given(input reg [8*32-1:0] name);
    integer line, found;
    found = -1;
    for (line = 0; line < file_lines; line = line + 1)
      if (file_names[line] == name) begin
        if (found >= 0)
          $fatal(1, "escalo_model: %0s given twice in %0s", name, parameter_path);
        found = line;
      end
    if (found < 0)
      $fatal(1, "escalo_model: %0s missing from %0s", name, parameter_path);
    file_used[found] = 1;
    return file_values[found];
  endfunction

  function automatic real positive(input reg [8*32-1:0] name);
    real value;
    value = given(name);
    if (!(value > 0.0))
      $fatal(1, "escalo_model: %0s = %g must be positive", name, value);
    return value;
  endfunction

  task automatic load_parameters;
    integer line;

    read_parameter_file;

    // sequencer timing
    f_chop      = positive("f_chop");
    t_track_end = positive("t_track_end");
    t_read      = positive("t_read");

    // front end and OTA
    a_0     = positive("a_0");
    c_in    = positive("c_in");
    c_fb_hi = positive("c_fb_hi");
    c_fb_lo = positive("c_fb_lo");
    c_p_hi  = positive("c_p_hi");
    c_p_lo  = positive("c_p_lo");
    r_ps    = positive("r_ps");

    // demodulator and follower
    g_b        = positive("g_b");
    k_rd       = positive("k_rd");
    g_follower = positive("g_follower");
    f_lp       = positive("f_lp");

    // noise estimate and the mismatch sample's offset
    v_n_hi = positive("v_n_hi");
    v_n_lo = positive("v_n_lo");
    v_os   = given("v_os");

    // servo integrator and the OTA's clamp
    c_s    = positive("c_s");
    c_int  = positive("c_int");
    r_in   = positive("r_in");
    i_sat  = positive("i_sat");
    g_f    = positive("g_f");
    y_clip = positive("y_clip");

    for (line = 0; line < file_lines; line = line + 1)
      if (!file_used[line])
        $fatal(1, "escalo_model: unknown parameter %0s in %0s", file_names[line], parameter_path);
    if (t_track_end >= 0.5 / f_chop || t_read >= 0.5 / f_chop)
      $fatal(1, "escalo_model: a sample and its read must each fall within half a chop period");
  endtask

  // closed-loop gain of the front end and OTA
  function automatic real closed_loop_gain(input logic high);
    real c_fb, c_p, beta;
    c_fb = high ? c_fb_hi : c_fb_lo;
    c_p  = high ? c_p_hi : c_p_lo;
    beta = c_fb / (c_in + c_fb + c_p);
    return (c_in / c_fb) / (1.0 + 1.0 / (a_0 * beta));
  endfunction

  // held fraction of the settled level, with the pseudo-resistor across C_fb
  // In the periodic steady state each chopper edge steps the output by twice the level, which then
  // decays with tau = R_ps C_fb. A half period starts at 2 / (1 + exp(-T / 2 tau)) of the level and
  // is sampled t_track_end later, so the loss is about T / (4 tau), not T / (2 tau).
  function automatic real droop(input logic high);
    real tau;
    tau = r_ps * (high ? c_fb_hi : c_fb_lo);
    return 2.0 * $exp(-t_track_end / tau) / (1.0 + $exp(-0.5 / f_chop / tau));
  endfunction

  // gain from the input to the held differential level
  function automatic real hold_gain(input logic high);
    return g_b * k_rd * droop(high) * closed_loop_gain(high);
  endfunction

  // K, the output's change per volt of v_s, as C_s enters the summing node beside C_in
  function automatic real servo_gain(input logic high);
    return g_follower * hold_gain(high) * c_s / c_in;
  endfunction

  // current of one side's pseudo-resistor chain
  function automatic real pseudo_resistor(input real v);
    return i_sat * $tanh(v / (r_in * i_sat));
  endfunction

  // rms of n[k], white up to f_s / 2 with the density v_n times the gain
  function automatic real noise_rms(input logic high);
    real sample_rate;
    sample_rate = 2.0 * f_chop;
    return (high ? v_n_hi : v_n_lo) * hold_gain(high) * $sqrt(sample_rate / 2.0);
  endfunction

  // uniform in (0, 1], from the seeded generator of the standard
  function automatic real uniform;
    return ($unsigned($random(seed)) + 1.0) / 4294967296.0;
  endfunction

  // standard normal, Box-Muller
  function automatic real gaussian;
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // follower output before its gain, first order towards the held level
  function automatic real follower_filter(input real now);
    real tau;
    tau = 1.0 / (2.0 * PI * f_lp);
    return held + (filter_state - held) * $exp(-(now - filter_time) / tau);
  endfunction

  initial begin
    load_parameters;
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "escalo_model: no +seed=N");
    if (!$value$plusargs("noise=%d", noise_on) || (noise_on != 0 && noise_on != 1))
      $fatal(1, "escalo_model: +noise=0 or +noise=1 is needed");
    $display("escalo_model: %0s, high range %.4g, low range %.4g to the held level",
             parameter_path, hold_gain(1'b1), hold_gain(1'b0));
    $display("escalo_model: servo gain %.6e high range, %.6e low range",
             servo_gain(1'b1), servo_gain(1'b0));

    // bank A holds at the end of its track window in PH1, bank B half a period later
    #(t_track_end * 1s);
    forever begin
      // The source answers the toggle of sample at once, and take changes in the nonblocking
      // region after it, so the sample below reads v(t_k) and not the source's previous value.
      sample = ~sample;
      take <= ~take;

      // the read opens and the held level steps
      #(t_read * 1s);
      filter_state = follower_filter($realtime / 1s);
      filter_time = $realtime / 1s;
      held = held_next;

      #((0.5 / f_chop - t_read) * 1s);
    end
  end

  always @(take) begin
    real y_f, current;

    // servo: dv_s = -dt (2 i_pr(y_f / 2) + [FAST] G_f y_f) / C_int from the follower's output now
    y_f = g_follower * follower_filter($realtime / 1s);
    current = 2.0 * pseudo_resistor(y_f / 2.0) + (fast ? g_f * y_f : 0.0);
    v_s = v_s - 0.5 / f_chop * current / c_int;

    // y[k] = G_b k_rd (A_cl (v(t_k) + (C_s / C_in) v_s) + (-1)^k v_os) + n[k], drooped, then clamped
    held_next = g_b * k_rd * (droop(range_hi) * closed_loop_gain(range_hi) * (vin + c_s / c_in * v_s)
                              + (k % 2 == 0 ? 1.0 : -1.0) * v_os);
    if (noise_on)
      held_next = held_next + noise_rms(range_hi) * gaussian();
    if (held_next > y_clip)
      held_next = y_clip;
    else if (held_next < -y_clip)
      held_next = -y_clip;
    k = k + 1;
  end

  always @(observe)
    vout = g_follower * follower_filter($realtime / 1s);

endmodule
