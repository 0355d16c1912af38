// Escalo model testbench

`timescale 1ns / 1ps

module tb_escalo;

  // tone, DC step, range, mode and record
  real    amplitude, frequency, offset, offset_time, settle, step;
  integer points, range_option, fast_option;
  reg [8*1024-1:0] out_path;

  real    vin = 0.0;
  real    vout;
  real    v_s;
  real    now;
  real    tone;
  logic   range_hi;
  logic   fast;
  logic   observe = 1'b0;
  logic   sample;
  integer out_file;

  escalo_model dut (
    .vin(vin),
    .range_hi(range_hi),
    .observe(observe),
    .fast(fast),
    .sample(sample),
    .vout(vout),
    .v_s(v_s)
  );

  function automatic real source(input real at);
    return amplitude * $sin(2.0 * 3.141592653589793 * frequency * at) + (at >= offset_time ? offset : 0.0);
  endfunction

  // the model takes its input as sample toggles
  always @(sample)
    vin = source($realtime / 1s);

  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_escalo: no +amplitude=V");
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "tb_escalo: no +frequency=HZ");
    if (!$value$plusargs("range_hi=%d", range_option)) $fatal(1, "tb_escalo: no +range_hi=0|1");
    if (!$value$plusargs("fast=%d", fast_option)) $fatal(1, "tb_escalo: no +fast=0|1");
    if (!$value$plusargs("offset=%f", offset)) $fatal(1, "tb_escalo: no +offset=V");
    if (!$value$plusargs("offset_time=%f", offset_time)) $fatal(1, "tb_escalo: no +offset_time=S");
    if (!$value$plusargs("settle=%f", settle)) $fatal(1, "tb_escalo: no +settle=S");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "tb_escalo: no +step=S");
    if (!$value$plusargs("points=%d", points)) $fatal(1, "tb_escalo: no +points=N");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_escalo: no +out=FILE");
    if (range_option != 0 && range_option != 1) $fatal(1, "tb_escalo: +range_hi must be 0 or 1");
    if (fast_option != 0 && fast_option != 1) $fatal(1, "tb_escalo: +fast must be 0 or 1");
    if (!(step > 0.0) || points < 2 || settle < 0.0 || offset_time < 0.0) $fatal(1, "tb_escalo: bad record");
    range_hi = range_option[0];
    fast = fast_option[0];

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "tb_escalo: cannot write %0s", out_path);

    // log time, input, output and the servo's level once the record has settled
    #(settle * 1s);
    repeat (points) begin
      observe = ~observe;
      now = $realtime / 1s;
      tone = source(now);
      $fstrobe(out_file, "%.12e %.12e %.12e %.12e", now, tone, vout, v_s);
      #(step * 1s);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
