// Testbench: plusarg parameters and tones, a fixed step of the LO period, a text record.
module texwur_tb;

  localparam int MAX_TONES = 4;
  localparam real TWO_PI = 6.283185307179586;

  real flo, stop, dt;
  real r_source, c_in, c_x, r_bank, c_bb, r_lna;
  real gm_cg, g2_cg, g3_cg, r_cg, c_cg;
  real gm_cs, g2_cs, g3_cs, r_cs, c_cs;
  real c_couple, c_sw, r_mixer, c_mx;
  real r_buffer, r_branch, c_branch, k_buffer, k2_buffer, k3_buffer, i_buffer, r_b, c_b, r_top, c_load;
  int  steps, decimation, tones, count, last, file, skip;
  string record;

  real tone_amp [MAX_TONES];
  real tone_freq [MAX_TONES];
  real tone_cos [MAX_TONES];             // tone phasors, turned by one step at a time
  real tone_sin [MAX_TONES];
  real turn_cos [MAX_TONES];
  real turn_sin [MAX_TONES];
  real turned;

  logic load, front, back, out;
  real v_source, v_rf, i_rf, bb_ip, bb_in, bb_qp, bb_qn;

  texwur dut (.*);

  // PLUSARGS
  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s", name);
  endtask

  initial begin
    need("flo", flo);
    need("stop", stop);
    need("r_source", r_source);
    need("c_in", c_in);
    need("c_x", c_x);
    need("r_bank", r_bank);
    need("c_bb", c_bb);
    need("r_lna", r_lna);
    need("gm_cg", gm_cg);
    need("g2_cg", g2_cg);
    need("g3_cg", g3_cg);
    need("r_cg", r_cg);
    need("c_cg", c_cg);
    need("gm_cs", gm_cs);
    need("g2_cs", g2_cs);
    need("g3_cs", g3_cs);
    need("r_cs", r_cs);
    need("c_cs", c_cs);
    need("c_couple", c_couple);
    need("c_sw", c_sw);
    need("r_mixer", r_mixer);
    need("c_mx", c_mx);
    need("r_buffer", r_buffer);
    need("r_branch", r_branch);
    need("c_branch", c_branch);
    need("k_buffer", k_buffer);
    need("k2_buffer", k2_buffer);
    need("k3_buffer", k3_buffer);
    need("i_buffer", i_buffer);
    need("r_b", r_b);
    need("c_b", c_b);
    need("r_top", r_top);
    need("c_load", c_load);
    if (!$value$plusargs("steps=%d", steps)) steps = 128;
    if (!$value$plusargs("decimation=%d", decimation)) decimation = 4;
    if (!$value$plusargs("tones=%d", tones)) $fatal(1, "missing +tones");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "missing +record");
    if (tones < 1 || tones > MAX_TONES) $fatal(1, "+tones must be 1 to %0d", MAX_TONES);
    if (steps < 4 || steps % 4 != 0) $fatal(1, "+steps must be a multiple of 4");
    if (decimation < 1) $fatal(1, "+decimation must be positive");

    // f_LO is exact because the step is a whole fraction of its period
    dt = 1.0 / (flo * steps);
    last = $rtoi($ceil(stop / dt / decimation)) * decimation;

    for (int k = 0; k < MAX_TONES; k++) begin
      tone_amp[k] = 0.0;
      tone_cos[k] = 1.0;
      tone_sin[k] = 0.0;
      turn_cos[k] = 1.0;
      turn_sin[k] = 0.0;
    end
    for (int k = 0; k < tones; k++) begin
      need($sformatf("tone%0d_freq", k), tone_freq[k]);
      need($sformatf("tone%0d_amp", k), tone_amp[k]);
      turn_cos[k] = $cos(TWO_PI * tone_freq[k] * dt);
      turn_sin[k] = $sin(TWO_PI * tone_freq[k] * dt);
    end

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "cannot write %s", record);
  end

  // STEPS
  // Each step runs as four strobes: the bank and mixer present their
  // backward Euler loads, the LNA solves X and its outputs, the bank and
  // mixer solve their own nodes, and the buffers update their outputs. Every
  // node is then at time count*dt and the record is written. The #0 after
  // each strobe lets the blocks it wakes finish before the next one.
  initial begin
    {load, front, back, out} = 4'b0;
    count = 0;
    skip = 0;
    #1;
    while (count <= last) begin
      v_source = 0.0;
      for (int k = 0; k < MAX_TONES; k++) v_source += tone_amp[k] * tone_cos[k];
      load = 1;
      #0 front = 1;
      #0 back = 1;
      #0 out = 1;
      #0 {load, front, back, out} = 4'b0;

      if (skip == 0) begin
        $fwrite(file, "%.12e %.12e %.12e %.12e %.12e\n", count * dt, v_rf, i_rf, bb_ip - bb_in, bb_qp - bb_qn);
        skip = decimation;
      end
      skip--;

      for (int k = 0; k < MAX_TONES; k++) begin
        turned = tone_cos[k] * turn_cos[k] - tone_sin[k] * turn_sin[k];
        tone_sin[k] = tone_sin[k] * turn_cos[k] + tone_cos[k] * turn_sin[k];
        tone_cos[k] = turned;
      end
      count++;
    end
    $fclose(file);
    $finish;
  end

endmodule
