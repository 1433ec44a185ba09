// Self-checking testbench of the phase generator driving the filter's real-number model
`timescale 1ns / 1ps

// Upsets are forced on the nets that the registers drive. The routed netlist buffers every output
// and a force on its ports would miss the registers, so flow/upset_nets.py names those nets for it.
`ifndef UPSET_ROT
`define UPSET_ROT dut.ROT
`define UPSET_PA dut.PA
`define UPSET_PB dut.PB
`endif

module bench_phasegen;

  localparam real HALF_PERIOD = 62.5;
  localparam real UPDATE_NS = 250.0;
  localparam real PI = 3.141592653589793;
  localparam real CENTRE_HZ = 1.0e6;
  localparam real INPUT_STEP = 0.25;
  localparam int RELEASE_EDGE = 18;  // two synchroniser edges and 16 precharge clocks
  localparam int SETTLE_UPDATES = 48;
  localparam int MEASURE_UPDATES = 16;

  // The closed form puts every loss of the pole into the C_R share, while the model also has its
  // output resistance, the charge that each X node carries to the next history capacitor, the
  // break-before-make gaps and the drop across the rotator that C_R carries off. At the model's
  // typical parameters the centre gain reads 0.56 dB below the closed form, the test-mode gain
  // 0.24 dB below and the image ratio 0.04 dB above. 1 dB still fails a factor of 2 (6 dB) and a
  // swapped channel, which turns the 22 dB image ratio into -22 dB.
  localparam real GAIN_TOLERANCE_DB = 1.0;
  localparam real IMAGE_TOLERANCE_DB = 1.0;

  // NARROW takes one of the three units out of each C_R, and the closed form raises the centre gain
  // by 3.4 dB. The output resistance and the X carry weigh more against the smaller C_R share, so at
  // the model's typical parameters the narrow gain reads 0.80 dB below the closed form and the step
  // 0.24 dB short of it. The narrow gain is therefore held through the step, against the wide gain
  // that was measured, and a model that ignores NAR misses the step by 3.4 dB. The pole of a free
  // decay over 10 updates agrees with the model's own estimate to 0.0001 in both modes, and the two
  // modes' poles are 0.04 apart.
  localparam real STEP_TOLERANCE_DB = 0.5;
  localparam real SMALLEST_STEP_DB = 2.0;
  localparam real POLE_TOLERANCE = 0.005;
  localparam int DECAY_UPDATES = 10;

  logic       CLK = 1'b0;
  logic       EN = 1'b1;
  logic       TEST = 1'b0;
  logic       NARROW = 1'b0;
  logic       TBUF = 1'b0;
  logic [1:0] TSEL = 2'd0;
  logic [3:0] ROT;
  logic       PA, PB, PRE, NAR, TBEN;
  logic [3:0] SEL;

  real vin_i = 0.0, vin_q = 0.0;
  real out_a, out_b;

  logic clock_on = 1'b0;
  logic watch_unknown = 1'b0;
  int failures = 0;
  string first_failure = "";
  logic [3:0] upset_value;  // static, because Icarus forces no automatic variable
  logic       upset_level;

  phasegen dut (.*);

  hamrot_model model (
      .EN(EN), .ROT(ROT), .PA(PA), .PB(PB), .PRE(PRE), .NAR(NAR),
      .vin_i(vin_i), .vin_q(vin_q), .out_a(out_a), .out_b(out_b)
  );

  always #(HALF_PERIOD) CLK = clock_on ? ~CLK : 1'b0;

  // Mixer outputs: a complex tone plus DC on each pair, updated between the model's steps
  real tone_hz = 0.0, tone_v = 0.0, dc_i = 0.0, dc_q = 0.0;
  initial begin
    #(INPUT_STEP / 2);
    forever begin
      vin_i = dc_i + tone_v * $cos(2.0 * PI * tone_hz * $realtime * 1.0e-9);
      vin_q = dc_q + tone_v * $sin(2.0 * PI * tone_hz * $realtime * 1.0e-9);
      #(INPUT_STEP);
    end
  end

  // Outputs read at the end of every PB, just before the edge that moves the switches
  event end_of_pb;
  real sample_a, sample_b;
  always @(negedge CLK)
    if (PB === 1'b1 && PRE === 1'b0) begin
      #(HALF_PERIOD - INPUT_STEP / 2);
      sample_a = out_a;
      sample_b = out_b;
      ->end_of_pb;
    end

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (first_failure == "") first_failure = $sformatf("%s at %0.1f ns", message, $realtime);
      $display("error: %s at %0.1f ns", message, $realtime);
    end
  endtask

  task automatic check_cleared(input string when);
    check({PRE, PB, PA, NAR} === 4'b1100, {"PRE, PB, PA or NAR not cleared ", when});
    check(ROT === 4'b0001, {"ROT not 0001 ", when});
    check(TBEN === 1'b0 && SEL === 4'b0000, {"TBEN or SEL on ", when});
  endtask

  function automatic logic one_hot(input logic [3:0] value);
    return value === 4'b0001 || value === 4'b0010 || value === 4'b0100 || value === 4'b1000;
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Every output known once EN has first fallen. The reduction XOR stands in for $isunknown,
  // which Icarus 13 gets wrong inside a logical AND.
  always @(ROT, PA, PB, PRE, NAR, TBEN, SEL, watch_unknown) begin
    if (watch_unknown && ^{ROT, PA, PB, PRE, NAR, TBEN, SEL} === 1'bx)
      check(1'b0, $sformatf("unknown output (ROT %b PA %b PB %b PRE %b NAR %b TBEN %b SEL %b)", ROT, PA, PB, PRE, NAR, TBEN, SEL));
  end

  // NAR takes NARROW through two flops. It follows at every edge of precharge and at the edge that
  // ends each PB while running, and holds at every other edge. The bench never moves NARROW on a
  // rising edge, so the flops' samples are known here.
  logic [1:0] narrow_sampled = 2'b00;
  logic       pre_before, pb_before, nar_before, narrow_before;
  logic       enabled_before = 1'b0;
  realtime    last_edge = 0.0, last_check = 0.0, nar_moved = 0.0;
  int         nar_moves_running = 0;

  always @(posedge CLK or negedge EN)
    if (EN !== 1'b1) narrow_sampled <= 2'b00;
    else             narrow_sampled <= {narrow_sampled[0], NARROW};

  always @(posedge CLK) last_edge = $realtime;
  always @(NAR) nar_moved = $realtime;
  always @(negedge EN) enabled_before = 1'b0;

  always @(negedge CLK) begin
    if (watch_unknown && enabled_before && EN === 1'b1) begin
      check(NAR === ((pre_before || pb_before) ? narrow_before : nar_before),
            $sformatf("NAR %b after an edge with PRE %b, PB %b, NAR %b and NARROW synchronised %b",
                      NAR, pre_before, pb_before, nar_before, narrow_before));
      check(nar_moved <= last_check || nar_moved == last_edge, $sformatf("NAR moved at %0.1f ns, between clock edges", nar_moved));
      if (NAR !== nar_before && !pre_before && !PRE) nar_moves_running++;
    end
    pre_before = PRE;
    pb_before = PB;
    nar_before = NAR;
    narrow_before = narrow_sampled[1];
    enabled_before = EN === 1'b1;
    last_check = $realtime;
  end

  // TBEN is TBUF and EN, and SEL is one-hot on TSEL while TBEN is high: A, B, VCM, bias monitor
  task automatic check_select(input string when);
    logic       saved_tbuf;
    logic [1:0] saved_tsel;
    saved_tbuf = TBUF;
    saved_tsel = TSEL;
    for (int buffer = 0; buffer < 2; buffer++)
      for (int select = 0; select < 4; select++) begin
        TBUF = buffer[0];
        TSEL = select[1:0];
        #0.1;
        check(TBEN === (buffer[0] & EN), $sformatf("TBEN %b with TBUF %0d and EN %b %s", TBEN, buffer, EN, when));
        check(SEL === ((buffer[0] & EN) ? 4'b0001 << select : 4'b0000),
              $sformatf("SEL %b with TBUF %0d, TSEL %0d and EN %b %s", SEL, buffer, select, EN, when));
      end
    TBUF = saved_tbuf;
    TSEL = saved_tsel;
    #0.1;
  endtask

  // Wake-up: PRE holds the switches through two synchroniser edges and 16 clocks, and falls at the
  // 18th edge after EN together with the first PA
  task automatic wake(input real enable_offset);
    @(posedge CLK);
    #(enable_offset) EN = 1'b1;
    for (int edge_count = 1; edge_count <= RELEASE_EDGE; edge_count++) begin
      @(posedge CLK);
      #1;
      if (edge_count < RELEASE_EDGE) begin
        check(PRE === 1'b1, $sformatf("PRE fell at edge %0d after EN (enable %0.1f ns after an edge)", edge_count, enable_offset));
        check({PA, PB, ROT} === 6'b01_0001, $sformatf("PA, PB or ROT moved during PRE, edge %0d", edge_count));
      end else begin
        check(PRE === 1'b0, $sformatf("PRE still high at edge %0d after EN (enable %0.1f ns after an edge)", edge_count, enable_offset));
      end
    end
  endtask

  // Phases and rotation from the release on: state u+1 follows state u
  task automatic follow(input int phases, input logic held);
    for (int phase = 0; phase < phases; phase++) begin
      @(negedge CLK);
      check(PRE === 1'b0, "PRE came back while running");
      check(PA === (phase % 2 == 0) && PB === (phase % 2 == 1), $sformatf("PA, PB wrong in phase %0d", phase));
      if (held) check(ROT === 4'b0001, $sformatf("ROT %b in phase %0d of test mode", ROT, phase));
      else      check(ROT === 4'b0001 << ((phase / 2) % 4), $sformatf("ROT %b in phase %0d", ROT, phase));
    end
  endtask

  // Mean of the end-of-PB outputs (A + jB) at DC and at the output's Nyquist frequency, over whole rotations
  task automatic measure(output real dc_re, output real dc_im, output real nyquist_re, output real nyquist_im);
    real sign;
    dc_re = 0.0;
    dc_im = 0.0;
    nyquist_re = 0.0;
    nyquist_im = 0.0;
    repeat (SETTLE_UPDATES) @(end_of_pb);
    for (int update = 0; update < MEASURE_UPDATES; update++) begin
      @(end_of_pb);
      sign = update % 2 == 0 ? 1.0 : -1.0;
      dc_re += sample_a;
      dc_im += sample_b;
      nyquist_re += sign * sample_a;
      nyquist_im += sign * sample_b;
    end
    dc_re /= MEASURE_UPDATES;
    dc_im /= MEASURE_UPDATES;
    nyquist_re /= MEASURE_UPDATES;
    nyquist_im /= MEASURE_UPDATES;
  endtask

  // Upset of the rotation state: the value is forced on the ROT registers' nets across a PA-to-PB
  // edge, where the ring holds, so the registers take it whether they are RTL variables or flops.
  // It must be one-hot within three updates and step in order from the first one-hot update on.
  task automatic upset_rotation(input logic [3:0] value);
    logic [3:0] previous;
    upset_value = value;
    while (PA !== 1'b1) @(negedge CLK);
    force `UPSET_ROT = upset_value;
    @(posedge CLK);
    #1 release `UPSET_ROT;
    check(ROT === value, $sformatf("upset %b did not take", value));
    for (int update = 1; update <= 8; update++) begin
      previous = ROT;
      repeat (2) @(negedge CLK);
      check(PA === 1'b1 && PB === 1'b0, $sformatf("PA, PB wrong %0d updates after upset %b", update, value));
      if (one_hot(previous))
        check(ROT === {previous[2:0], previous[3]}, $sformatf("ROT %b after %b, %0d updates after upset %b", ROT, previous, update, value));
      if (update == 3) check(one_hot(ROT), $sformatf("ROT %b three updates after upset %b", ROT, value));
    end
  endtask

  // Upset of the phases: PA and PB forced equal across one edge
  task automatic upset_phases(input logic level);
    logic previous;
    logic [3:0] earlier;
    upset_level = level;
    while (PA !== 1'b1) @(negedge CLK);
    force `UPSET_PA = upset_level;
    force `UPSET_PB = upset_level;
    @(posedge CLK);
    #1 release `UPSET_PA;
    release `UPSET_PB;
    @(negedge CLK);
    for (int phase = 0; phase < 8; phase++) begin
      previous = PA;
      @(negedge CLK);
      check(PA === ~PB && ^{PA, PB} !== 1'bx, $sformatf("PA %b PB %b, %0d clocks after PA = PB = %b", PA, PB, phase + 2, level));
      check(PA === ~previous, $sformatf("PA stopped %0d clocks after PA = PB = %b", phase + 2, level));
    end
    for (int update = 0; update < 8; update++) begin
      while (PA !== 1'b1) @(negedge CLK);
      earlier = ROT;
      repeat (2) @(negedge CLK);
      check(one_hot(ROT) && ROT === {earlier[2:0], earlier[3]}, $sformatf("ROT %b after %b following PA = PB = %b", ROT, earlier, level));
    end
  endtask

  // Pole of a free decay: the tone stops at the end of a PB, and the ratio of successive end-of-PB
  // outputs is fitted from the third update on
  task automatic decay_pole(output real pole);
    real a[DECAY_UPDATES + 1], b[DECAY_UPDATES + 1];
    real cross_re, cross_im, power, level;
    level = tone_v;
    @(end_of_pb);
    tone_v = 0.0;
    repeat (2) @(end_of_pb);
    for (int update = 0; update <= DECAY_UPDATES; update++) begin
      @(end_of_pb);
      a[update] = sample_a;
      b[update] = sample_b;
    end
    cross_re = 0.0;
    cross_im = 0.0;
    power = 0.0;
    for (int update = 0; update < DECAY_UPDATES; update++) begin
      cross_re += a[update] * a[update + 1] + b[update] * b[update + 1];
      cross_im += a[update] * b[update + 1] - b[update] * a[update + 1];
      power += a[update] ** 2 + b[update] ** 2;
    end
    pole = power > 0.0 ? $sqrt(cross_re ** 2 + cross_im ** 2) / power : 0.0;
    tone_v = level;
  endtask

  // Rotation and phases across a change of NARROW, made 'offset' ns after the middle of a PA: each
  // update is PA then PB and steps ROT one place, whatever NAR does
  task automatic keep_order(input real offset, input int updates);
    logic [3:0] previous;
    while (PA !== 1'b1) @(negedge CLK);
    fork
      #(offset) NARROW = ~NARROW;
    join_none
    for (int update = 0; update < updates; update++) begin
      previous = ROT;
      check(PA === 1'b1 && PB === 1'b0 && one_hot(ROT),
            $sformatf("PA %b PB %b ROT %b, update %0d after NARROW moved %0.1f ns past mid-PA", PA, PB, ROT, update, offset));
      @(negedge CLK);
      check(PA === 1'b0 && PB === 1'b1 && ROT === previous,
            $sformatf("PA %b PB %b ROT %b in PB, update %0d after NARROW moved %0.1f ns past mid-PA", PA, PB, ROT, update, offset));
      @(negedge CLK);
      check(ROT === {previous[2:0], previous[3]},
            $sformatf("ROT %b after %b, update %0d after NARROW moved %0.1f ns past mid-PA", ROT, previous, update, offset));
    end
  endtask

  // Expected responses from the model's own parameters
  real g, c_r, alpha1, theta, window;
  real expected_dc_gain, expected_gain, expected_image_db;
  real c_r_narrow, alpha1_narrow, expected_narrow_gain, expected_narrow_image_db;
  real re, im, nyquist_re, nyquist_im;
  real centre_gain, image_gain, test_gain, test_q_ratio;
  real narrow_gain, narrow_image_gain, pole, narrow_pole;

  function automatic real window_gain(input real pole);
    return 2.0 * $sin(theta / 2.0) / theta * $sqrt((pole + $cos(theta)) ** 2 + $sin(theta) ** 2) / (1.0 + pole);
  endfunction

  function automatic real dc_gain(input real c_rotating, input real pole);
    return g * UPDATE_NS * 1.0e-9 / c_rotating * (1.0 + pole) / (2.0 * pole);
  endfunction


  initial begin
    #1;
    g = model.g;
    c_r = model.c_r;
    alpha1 = model.alpha1;

    c_r_narrow = model.c_r_narrow;
    alpha1_narrow = model.alpha1_narrow;

    // Window weighted alpha1 in PA and 1 in PB, against DC, for a tone at the centre
    theta = PI * CENTRE_HZ * UPDATE_NS * 1.0e-9;
    window = window_gain(alpha1);
    expected_dc_gain = dc_gain(c_r, alpha1);
    expected_gain = expected_dc_gain * window;
    expected_image_db = db((1.0 + alpha1) / (1.0 - alpha1));
    expected_narrow_gain = dc_gain(c_r_narrow, alpha1_narrow) * window_gain(alpha1_narrow);
    expected_narrow_image_db = db((1.0 + alpha1_narrow) / (1.0 - alpha1_narrow));

    // Power-down with no clock at all
    #19 EN = 1'b0;
    #0.1 watch_unknown = 1'b1;
    check_cleared("after EN fell with no clock");
    check_select("with EN low");

    #100 clock_on = 1'b1;
    repeat (4) @(negedge CLK);
    check_cleared("with EN low and the clock running");

    // Centre tone: rotation order, then the channel's gain
    tone_hz = CENTRE_HZ;
    tone_v = 1.0e-3;
    wake(30.0);
    follow(24, 1'b0);
    measure(re, im, nyquist_re, nyquist_im);
    centre_gain = $sqrt(re ** 2 + im ** 2) / tone_v;
    decay_pole(pole);

    // EN falls between edges with the clock running
    @(posedge CLK);
    #40 EN = 1'b0;
    #0.1 check_cleared("within 0.1 ns of EN falling, clock running");
    repeat (4) @(negedge CLK);
    check_cleared("four clocks after EN fell");

    // Image tone, woken 1 ns after an edge
    tone_hz = -CENTRE_HZ;
    wake(1.0);
    follow(8, 1'b0);
    measure(re, im, nyquist_re, nyquist_im);
    image_gain = $sqrt(nyquist_re ** 2 + nyquist_im ** 2) / tone_v;

    check(centre_gain > 0.0 && image_gain > 0.0, "no output from the model");
    if (centre_gain > 0.0 && image_gain > 0.0) begin
      check($abs(db(centre_gain / expected_gain)) <= GAIN_TOLERANCE_DB,
            $sformatf("centre gain %0.2f dB, expected %0.2f dB", db(centre_gain), db(expected_gain)));
      check($abs(db(centre_gain / image_gain) - expected_image_db) <= IMAGE_TOLERANCE_DB,
            $sformatf("image rejection %0.2f dB, expected %0.2f dB", db(centre_gain / image_gain), expected_image_db));
    end

    // Narrow mode from the middle of a PA, on the image and then the centre tone, then its decay
    tone_v = 1.0e-3;
    while (PA !== 1'b1) @(negedge CLK);
    #20 NARROW = 1'b1;
    measure(re, im, nyquist_re, nyquist_im);
    narrow_image_gain = $sqrt(nyquist_re ** 2 + nyquist_im ** 2) / tone_v;
    tone_hz = CENTRE_HZ;
    measure(re, im, nyquist_re, nyquist_im);
    narrow_gain = $sqrt(re ** 2 + im ** 2) / tone_v;
    decay_pole(narrow_pole);

    check(narrow_gain > 0.0 && narrow_image_gain > 0.0, "no output from the model in narrow mode");
    if (narrow_gain > 0.0 && narrow_image_gain > 0.0 && centre_gain > 0.0) begin
      check($abs(db(narrow_gain / narrow_image_gain) - expected_narrow_image_db) <= IMAGE_TOLERANCE_DB,
            $sformatf("narrow image rejection %0.2f dB, expected %0.2f dB", db(narrow_gain / narrow_image_gain), expected_narrow_image_db));
      check($abs(db(narrow_gain / centre_gain) - db(expected_narrow_gain / expected_gain)) <= STEP_TOLERANCE_DB,
            $sformatf("narrow gain %0.2f dB above wide, expected %0.2f dB", db(narrow_gain / centre_gain), db(expected_narrow_gain / expected_gain)));
    end
    check(db(expected_narrow_gain / expected_gain) >= SMALLEST_STEP_DB,
          $sformatf("the model's narrow parameters give %0.2f dB more gain, not a narrower band", db(expected_narrow_gain / expected_gain)));
    check($abs(pole - alpha1) <= POLE_TOLERANCE, $sformatf("wide decay pole %0.4f, expected %0.4f", pole, alpha1));
    check($abs(narrow_pole - alpha1_narrow) <= POLE_TOLERANCE, $sformatf("narrow decay pole %0.4f, expected %0.4f", narrow_pole, alpha1_narrow));

    // NARROW moved at every point of an update while running, and held for a single clock
    tone_v = 0.0;
    keep_order(20.0, 6);
    keep_order(100.0, 6);
    keep_order(185.0, 6);
    keep_order(60.0, 6);
    keep_order(140.0, 6);
    keep_order(185.0, 6);
    for (int offset = 0; offset < 4; offset++) begin
      while (PA !== 1'b1) @(negedge CLK);
      #(30.0 + 62.5 * offset) NARROW = ~NARROW;
      #(2 * HALF_PERIOD) NARROW = ~NARROW;
      repeat (6) @(negedge CLK);
    end
    check(nar_moves_running >= 8, $sformatf("NAR moved only %0d times while running", nar_moves_running));
    NARROW = 1'b0;
    repeat (8) @(negedge CLK);

    // Test mode holds state 0 from the next update boundary, so DC folds onto the pass-band
    TEST = 1'b1;
    tone_v = 0.0;
    dc_i = 1.0e-3;
    dc_q = -0.5e-3;
    repeat (6) @(negedge CLK);
    while (PB !== 1'b1) @(negedge CLK);
    follow(16, 1'b1);
    measure(re, im, nyquist_re, nyquist_im);
    test_gain = $abs(re) / dc_i;
    test_q_ratio = im / re;
    check(test_gain > 0.0 && $abs(db(test_gain / expected_dc_gain)) <= GAIN_TOLERANCE_DB,
          $sformatf("test-mode DC gain %0.2f dB, expected %0.2f dB", db(test_gain), db(expected_dc_gain)));
    check($abs(test_q_ratio - dc_q / dc_i) <= 0.05 * $abs(dc_q / dc_i),
          $sformatf("test-mode B over A %0.4f, expected %0.4f", test_q_ratio, dc_q / dc_i));
    dc_i = 0.0;
    dc_q = 0.0;

    // Rotation resumes at state 1 after test mode
    while (PB !== 1'b1) @(negedge CLK);
    TEST = 1'b0;
    for (int wait_clocks = 0; wait_clocks < 8 && ROT === 4'b0001; wait_clocks++) @(negedge CLK);
    check(ROT === 4'b0010 && PA === 1'b1, "rotation did not resume at state 1");
    for (int step = 0; step < 6; step++) begin
      logic [3:0] expected;
      expected = {ROT[2:0], ROT[3]};
      repeat (2) @(negedge CLK);
      check(ROT === expected, $sformatf("rotation order broken after test mode, ROT %b", ROT));
    end

    // Upsets of every rotation value and of the phases
    for (int value = 0; value < 16; value++) upset_rotation(value[3:0]);
    upset_phases(1'b1);
    upset_phases(1'b0);

    check_select("with EN high");

    // EN falls in the middle of a PA with the clock stopped
    TBUF = 1'b1;
    while (!(PA === 1'b1 && ROT !== 4'b0001)) @(negedge CLK);
    clock_on = 1'b0;
    #200 check(PA === 1'b1 && TBEN === 1'b1, "state lost before EN fell");
    EN = 1'b0;
    #0.1 check_cleared("within 0.1 ns of EN falling, no clock");
    #1000 check_cleared("1 us after EN fell, no clock");
    TBUF = 1'b0;

    // Wake-up in test mode, EN 0.5 ns before an edge, NARROW high and moving during precharge
    clock_on = 1'b1;
    TEST = 1'b1;
    NARROW = 1'b1;
    repeat (3) @(negedge CLK);
    check_cleared("after the clock restarted with EN low and NARROW high");
    fork
      wake(HALF_PERIOD * 2 - 0.5);
      begin
        repeat (6) @(negedge CLK);
        check(NAR === 1'b1, "NAR did not follow NARROW during precharge");
        #10 NARROW = 1'b0;
        repeat (4) @(negedge CLK);
        #30 NARROW = 1'b1;
        @(negedge CLK);
        #30 NARROW = 1'b0;
        repeat (2) @(negedge CLK);
        #30 NARROW = 1'b1;
      end
    join
    follow(16, 1'b1);
    check(NAR === 1'b1, "NAR low in test mode with NARROW high");
    EN = 1'b0;
    #0.1 check_cleared("within 0.1 ns of EN falling in test mode with NARROW high");
    TEST = 1'b0;
    NARROW = 1'b0;

    $display("centre_gain_db = %0.3f", db(centre_gain));
    $display("expected_gain_db = %0.3f", db(expected_gain));
    $display("image_db = %0.3f", db(centre_gain / image_gain));
    $display("expected_image_db = %0.3f", expected_image_db);
    $display("narrow_gain_db = %0.3f", db(narrow_gain));
    $display("expected_narrow_gain_db = %0.3f", db(expected_narrow_gain));
    $display("narrow_image_db = %0.3f", db(narrow_gain / narrow_image_gain));
    $display("expected_narrow_image_db = %0.3f", expected_narrow_image_db);
    $display("pole = %0.4f", pole);
    $display("expected_pole = %0.4f", alpha1);
    $display("narrow_pole = %0.4f", narrow_pole);
    $display("expected_narrow_pole = %0.4f", alpha1_narrow);
    $display("test_gain_db = %0.3f", db(test_gain));
    $display("expected_test_gain_db = %0.3f", db(expected_dc_gain));
    $display("simulated_us = %0.1f", $realtime / 1000.0);
    finish(failures, "");
  end

  task automatic finish(input int count, input string reason);
    $display("failures = %0d", count);
    if (count == 0) $display("PASS");
    else if (reason != "") $display("FAIL: %s", reason);
    else $display("FAIL: %s", first_failure);
    $display("end of bench_phasegen");
    $finish(0);
  endtask

  initial begin
    #400000;
    if (first_failure == "") finish(failures + 1, "timeout");
    else finish(failures + 1, {"timeout after ", first_failure});
  end

endmodule
