`timescale 1ns / 1ps

// Phase generator and filter model with complex tones, or a free decay, at the mixer inputs
module model_bench;

  localparam int MAX_TONES = 200;
  localparam real PI = 3.141592653589793;

  real  stop      = 15000;   // ns
  real  enable_at = 100;     // ns
  real  flip_at   = 1.0e9;   // ns, where the flipped tones reverse their sign
  real  decay     = 0.0;     // V on H0 - H2 at the start of a free decay
  real  decay_at  = 4000;    // ns
  real  narrow_at = 1.0e9;   // ns, where NARROW rises (0 for narrow from the start)
  real  step      = 1.0;     // ns, mixer output update

  // Tones: frequency (Hz, negative for the lower side), differential amplitude (V), phase, flipped
  int   tones = 0;
  real  frequency[MAX_TONES];
  real  amplitude[MAX_TONES];
  real  phase[MAX_TONES];
  int   flipped[MAX_TONES];

  string path, tone_path;
  integer file, tone_file, count;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       narrow = 1'b0;
  logic [3:0] rot;
  logic       pa, pb, pre, nar, tben;
  logic [3:0] sel;
  real        vin_i = 0.0, vin_q = 0.0;
  real        out_a, out_b;

  phasegen logic_block (
      .CLK(clk), .EN(en), .TEST(1'b0), .NARROW(narrow), .TBUF(1'b0), .TSEL(2'b00),
      .ROT(rot), .PA(pa), .PB(pb), .PRE(pre), .NAR(nar), .TBEN(tben), .SEL(sel)
  );

  hamrot_model filter (
      .EN(en), .ROT(rot), .PA(pa), .PB(pb), .PRE(pre), .NAR(nar),
      .vin_i(vin_i), .vin_q(vin_q), .out_a(out_a), .out_b(out_b)
  );

  // 8 MHz clock, first rising edge at 62.5 ns as in the decks
  initial begin
    #62.5;
    forever begin
      clk = 1'b1;
      #62.5 clk = 1'b0;
      #62.5;
    end
  end

  initial begin
    void'($value$plusargs("stop=%g", stop));
    void'($value$plusargs("flip_at=%g", flip_at));
    void'($value$plusargs("decay=%g", decay));
    void'($value$plusargs("decay_at=%g", decay_at));
    void'($value$plusargs("narrow_at=%g", narrow_at));
    if ($value$plusargs("tones=%s", tone_path)) begin
      tone_file = $fopen(tone_path, "r");
      if (tone_file == 0) $fatal(1, "model_bench: cannot open %0s", tone_path);
      while (!$feof(tone_file)) begin
        if (tones == MAX_TONES) $fatal(1, "model_bench: more than %0d tones", MAX_TONES);
        count = $fscanf(tone_file, "%g %g %g %d\n", frequency[tones], amplitude[tones], phase[tones], flipped[tones]);
        if (count != 4) $fatal(1, "model_bench: a line of %0s is not 'frequency amplitude phase flipped'", tone_path);
        tones++;
      end
      $fclose(tone_file);
    end
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_bench: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_bench: cannot write %0s", path);
    $fdisplay(file, "time a b pa nar");

    #(enable_at) en = 1'b1;
    #(stop - enable_at);
    $fclose(file);
    $finish;
  end

  // Mixer outputs
  always begin : mixer
    real angle, sign, i_sum, q_sum;

    #(step);
    i_sum = 0.0;
    q_sum = 0.0;
    for (int k = 0; k < tones; k++) begin
      angle = 2.0 * PI * frequency[k] * $realtime * 1.0e-9 + phase[k];
      sign  = (flipped[k] != 0 && $realtime >= flip_at) ? -1.0 : 1.0;
      i_sum += sign * amplitude[k] * $cos(angle);
      q_sum += sign * amplitude[k] * $sin(angle);
    end
    vin_i = i_sum;
    vin_q = q_sum;
  end

  // Free decay from a differential start on the I pair
  initial if (decay != 0.0) begin
    #(decay_at);
    @(posedge pa);
    filter.h[0] = decay / 2;
    filter.h[2] = -decay / 2;
  end

  initial begin
    #(narrow_at);
    narrow = 1'b1;
  end

  // End of PB: the value at each rising edge of PA, before the switches move, with the mode of the
  // update that ends there. NAR moves on that same edge, so the mode is taken at PB.
  logic mode = 1'b0;
  always @(posedge pb) mode = nar === 1'b1;
  always @(posedge pa)
    $fdisplay(file, "%.6e %.9e %.9e 1 %0d", $realtime * 1.0e-9, out_a, out_b, mode);

endmodule
