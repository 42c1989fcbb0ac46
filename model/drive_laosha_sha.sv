`timescale 1ns / 1ps
`include "laosha_params.svh"

module drive_laosha_sha;

  localparam real VDD = 3.3;
  localparam real PI = 3.14159265358979323846;
  localparam real EN_RISE_NS = 202.0;

  real  inp = 1.5, inn = 1.5;
  logic clk = 1'b1, speed = 1'b1, en = 1'b0;
  real  outp, outn;
  logic p2e;

  laosha_sha #(`LAOSHA_PARAMS) dut (
    .inp(inp), .inn(inn), .clk(clk), .speed(speed), .en(en),
    .outp(outp), .outn(outn), .p2e(p2e)
  );

  string  out_path, stimulus, levels_path;
  integer out_file;
  integer periods, samples, cycles, speed_level;
  real    period_ns, step_v, amplitude;
  real    levels [$];

  // WAVEFORM TABLE
  // Rows are written once their time step has passed, so that every time
  // appears once. A phase edge gets a row of the old values 1 ps before it,
  // because readers interpolate linearly between rows. v(p2) is the model's
  // hold, the time the flip switches are closed.
  logic   recording = 1'b0;
  real    row_time = -1.0, row_p2, row_p2e, row_outp, row_outn;
  real    last_time = -1.0, last_p2, last_p2e, last_outp, last_outn;

  task automatic write_row(input real time_ns, input real hold, input real sample, input real plus, input real minus);
    $fwrite(out_file, "%.12e %.1f %.1f %.12e %.12e %.12e\n", time_ns * 1e-9, hold, sample, plus, minus, dut.VCM);
  endtask

  task automatic flush_row;
    if (row_time >= 0.0) begin
      if (last_time >= 0.0 && (row_p2 != last_p2 || row_p2e != last_p2e) && row_time - 0.001 > last_time + 0.0005)
        write_row(row_time - 0.001, last_p2, last_p2e, last_outp, last_outn);
      write_row(row_time, row_p2, row_p2e, row_outp, row_outn);
      last_time = row_time;
      last_p2 = row_p2;
      last_p2e = row_p2e;
      last_outp = row_outp;
      last_outn = row_outn;
    end
  endtask

  always @(outp or outn or p2e or dut.holding or recording)
    if (recording) begin
      if ($realtime != row_time)
        flush_row();
      row_time = $realtime;
      row_p2 = dut.holding === 1'b1 ? VDD : 0.0;
      row_p2e = p2e === 1'b1 ? VDD : 0.0;
      row_outp = outp;
      row_outn = outn;
    end

  // STEPS AND LEVELS STIMULI
  // Edges of clk and the inputs are placed at the start of their 2 ns ramps in the
  // transistor benches' sources, and en at the end of its ramp. Settling is read
  // from the hold's start, so the 1 ns against the ramp midpoints does not matter.
  // Level k of a levels file is the differential input sampled in period k.
  task automatic run_waveform;
    real stop_ns;

    stop_ns = (periods + 0.05) * period_ns;
    $fwrite(out_file, "time v(p2) v(p2e) v(outp) v(outn) v(vcm)\n");
    recording = 1'b1;

    fork
      begin
        #(EN_RISE_NS) en = 1'b1;
      end
      forever begin
        #(period_ns / 2.0) clk = 1'b0;
        #(period_ns / 2.0) clk = 1'b1;
      end
      begin : inputs
        real    sign, vid;
        integer index;
        sign = 1.0;
        index = 0;
        forever begin
          if (stimulus == "levels")
            vid = levels[index < levels.size() ? index : levels.size() - 1];
          else
            vid = sign * step_v / 2.0;
          inp = 1.5 + vid / 2.0;
          inn = 1.5 - vid / 2.0;
          sign = -sign;
          index = index + 1;
          #(index == 1 ? 0.75 * period_ns : period_ns);
        end
      end
      #(stop_ns) begin
        recording = 1'b0;
        flush_row();
        $fclose(out_file);
        $finish;
      end
    join
  endtask

  task automatic read_levels;
    integer file, count;
    real    value;

    file = $fopen(levels_path, "r");
    if (file == 0)
      $fatal(1, "drive_laosha_sha: cannot read %s", levels_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f", value);
      if (count == 1)
        levels.push_back(value);
      else if (!$feof(file))
        $fatal(1, "drive_laosha_sha: %s holds something other than numbers", levels_path);
    end
    $fclose(file);
    if (levels.size() == 0)
      $fatal(1, "drive_laosha_sha: %s holds no levels", levels_path);
  endtask

  // TONE STIMULUS
  // The input is set at the start of the sample phase to its value at the
  // coming sampling instant, and the held value is read 1 ps before p2e falls.
  // The first hold after enable starts from zero and is left out.
  task automatic run_tone;
    real    instant, vid;
    integer index, skip;

    $fwrite(out_file, "index held_v input_v\n");
    fork
      #(EN_RISE_NS) en = 1'b1;
    join_none

    index = 0;
    skip = 1;
    instant = period_ns / 2.0;
    while (index < samples) begin
      vid = amplitude * $sin(2.0 * PI * cycles * instant / (samples * period_ns));
      inp = 1.5 + vid / 2.0;
      inn = 1.5 - vid / 2.0;
      #(instant - $realtime) clk = 1'b0;
      #(period_ns / 2.0 - 0.001);

      if (p2e === 1'b1) begin
        if (skip > 0)
          skip = skip - 1;
        else begin
          $fwrite(out_file, "%0d %.12e %.12e\n", index, outp - outn, vid);
          index = index + 1;
        end
      end

      #0.001 clk = 1'b1;
      instant = instant + period_ns;
    end
    $fclose(out_file);
    $finish;
  endtask

  function automatic integer greatest_divisor(input integer first, input integer second);
    integer rest;
    while (second != 0) begin
      rest = first % second;
      first = second;
      second = rest;
    end
    return first;
  endfunction

  // PLUSARGS
  initial begin
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "drive_laosha_sha: +out=FILE is required");
    if (!$value$plusargs("stimulus=%s", stimulus))
      stimulus = "steps";
    if (!$value$plusargs("speed=%d", speed_level))
      speed_level = 1;
    if (!$value$plusargs("period_ns=%f", period_ns))
      period_ns = speed_level ? 1000.0 : 8000.0;
    if (!$value$plusargs("periods=%d", periods))
      periods = 6;
    if (!$value$plusargs("step=%f", step_v))
      step_v = 2.0;
    if (!$value$plusargs("samples=%d", samples))
      samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 0;
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 1.0;
    speed = speed_level != 0;

    if (stimulus != "steps" && stimulus != "levels" && stimulus != "tone")
      $fatal(1, "drive_laosha_sha: +stimulus must be steps, levels or tone, not %s", stimulus);
    if (stimulus == "levels") begin
      if (!$value$plusargs("levels=%s", levels_path))
        $fatal(1, "drive_laosha_sha: +levels=FILE is required with +stimulus=levels");
      read_levels();
    end
    if (stimulus == "tone" && (cycles <= 0 || greatest_divisor(samples, cycles) != 1))
      $fatal(1, "drive_laosha_sha: +cycles must be set and share no factor with +samples=%0d", samples);

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "drive_laosha_sha: cannot write %s", out_path);

    if (stimulus == "tone")
      run_tone();
    else
      run_waveform();
  end

endmodule
