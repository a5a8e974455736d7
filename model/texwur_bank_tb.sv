// The bank alone at X, fed by a Norton source of resistance r_lna.
module texwur_bank_tb;

  localparam int MAX_TONES = 16;
  localparam real TWO_PI = 6.283185307179586;

  real flo, r_lna, r_bank, c_bb, stop, dt;
  int  steps, decimation, tones, count, last;
  real tone_freq [MAX_TONES];
  real tone_amp [MAX_TONES];
  string record;
  int  file;
  logic load, back;
  logic [3:0] phase;
  real i_source, v_x, g_bank, j_bank;

  // PLUSARGS
  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s", name);
  endtask

  initial begin
    need("flo", flo);
    need("r_lna", r_lna);
    need("r_bank", r_bank);
    need("c_bb", c_bb);
    need("stop", stop);
    if (!$value$plusargs("steps=%d", steps)) steps = 128;
    if (!$value$plusargs("decimation=%d", decimation)) decimation = 4;
    if (!$value$plusargs("tones=%d", tones)) $fatal(1, "missing +tones");
    if (tones < 1 || tones > MAX_TONES) $fatal(1, "+tones out of range");
    for (int k = 0; k < tones; k++) begin
      need($sformatf("tone%0d_freq", k), tone_freq[k]);
      need($sformatf("tone%0d_amp", k), tone_amp[k]);
    end
    if (!$value$plusargs("record=%s", record)) $fatal(1, "missing +record");
    if (steps % 4 != 0) $fatal(1, "+steps must be a multiple of 4");
    dt = 1.0 / (flo * steps);
    last = $rtoi($ceil(stop / dt / decimation)) * decimation;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "cannot write %s", record);
  end

  // STEPS
  initial begin
    load = 0;
    back = 0;
    count = 0;
    #1;
    while (count <= last) begin
      i_source = 0.0;
      for (int k = 0; k < tones; k++)
        i_source += tone_amp[k] * $cos(TWO_PI * tone_freq[k] * count * dt);
      load = 1;
      #0 v_x = (i_source + j_bank) / (1.0 / r_lna + g_bank);
      back = 1;
      #0 {load, back} = 2'b0;
      if (count % decimation == 0) $fwrite(file, "%.12e %.12e %.12e\n", count * dt, i_source, v_x);
      count++;
    end
    $fclose(file);
    $finish;
  end

  // NODE X
  texwur_lo lo (.count(count), .steps(steps), .phase(phase));

  texwur_bank bank (.load(load), .back(back), .phase(phase), .dt(dt), .r_bank(r_bank), .c_bb(c_bb),
                    .v_x(v_x), .g_x(g_bank), .j_x(j_bank));

endmodule
