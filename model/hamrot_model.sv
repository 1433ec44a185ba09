`timescale 1ns / 1ps

// Real-number model of the charge-rotation filter, driven by the phase generator's outputs. Each
// transconductor output X_k is a current g v/2 with an output resistance, and in rotation state u
// it feeds history capacitor H_((k-u) mod 4) through the rotator's on-resistance. Its C_R joins it
// through the connect gate in PA and is reset to VCM in PB, so each history capacitor loses a share
// of its charge per update. With NAR high one unit of each C_R is held at VCM, so C_R and its
// connect path take their narrow values. The outputs are the differences H0 - H2 and H1 - H3, which
// the receiver reads at the end of PB. Voltages are taken from VCM.

module hamrot_model (
    input  logic       EN,
    input  logic [3:0] ROT,
    input  logic       PA,
    input  logic       PB,
    input  logic       PRE,
    input  logic       NAR,
    input  real        vin_i,
    input  real        vin_q,
    output real        out_a,
    output real        out_b
);

  // Defaults: the model bench's parameters at tt_027C_1v80 (1.8 V, 27 C, extracted rotor), rounded.
  // Another corner's come from the model_params.txt that the bench writes there, via +model_params=FILE.
  real g         = 50.894e-6; // S, g_mn + g_mp of one transconductor inverter, magnitude at 1 MHz
  real r_out     = 9.098e6;   // Ohm, at each transconductor output in differential mode
  real c_r       = 1.5405e-12; // F, C_R node with its switches and wiring, the third unit joined
  real c_h       = 9.3319e-12; // F, H node with the output pin's load
  real c_x       = 76.78e-15; // F, X node: transconductor drains, rotator side and wiring
  real r_rot     = 1127.1;    // Ohm, rotator gate on, between X and H
  real r_con     = 672.2;     // Ohm, connect path on, between X and C_R, through the join gate
  real c_r_narrow   = 1.0272e-12; // F, C_R node with one unit held at VCM (NAR high)
  real r_con_narrow = 542.9;      // Ohm, connect gate on with one unit held
  real t_rot_on  = 2.924;     // ns, from a ROT edge to its rotator gates on or off
  real t_rot_off = 0.645;
  real t_con_on  = 10.314;    // ns, from a PA edge to the C_R connect gates on or off
  real t_con_off = 0.661;
  real t_rst_on  = 10.383;    // ns, from a PB edge to the C_R reset gates on or off
  real t_rst_off = 0.674;
  real step      = 0.25;      // ns, integration step

  localparam real UPDATE = 250.0e-9;  // s, two clocks of 8 MHz

  // Pole magnitude that these parameters give in each mode: the C_R share, the charge each X carries
  // on and the leak of the output resistance over one update. The logic bench takes its expected
  // responses from it.
  real alpha1;
  real alpha1_narrow;

  // Node voltages against VCM
  real h[4];
  real x[4];
  real r[4];

  // Switches as the clock driver turns them, with its break-before-make delays
  logic [3:0] rotator = '0;
  logic       connect = 1'b0;
  logic       reset   = 1'b0;
  logic       narrow  = 1'b0;

  initial begin : load_parameters
    string path, name;
    real value;
    integer file, count;

    for (int k = 0; k < 4; k++) begin
      h[k] = 0.0;
      x[k] = 0.0;
      r[k] = 0.0;
    end

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "hamrot_model: cannot open %0s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s = %g\n", name, value);
        if (count != 2) $fatal(1, "hamrot_model: a line of %0s is not 'name = value'", path);
        if      (name == "g")         g = value;
        else if (name == "r_out")     r_out = value;
        else if (name == "c_r")       c_r = value;
        else if (name == "c_h")       c_h = value;
        else if (name == "c_x")       c_x = value;
        else if (name == "r_rot")     r_rot = value;
        else if (name == "r_con")     r_con = value;
        else if (name == "c_r_narrow")   c_r_narrow = value;
        else if (name == "r_con_narrow") r_con_narrow = value;
        else if (name == "t_rot_on")  t_rot_on = value;
        else if (name == "t_rot_off") t_rot_off = value;
        else if (name == "t_con_on")  t_con_on = value;
        else if (name == "t_con_off") t_con_off = value;
        else if (name == "t_rst_on")  t_rst_on = value;
        else if (name == "t_rst_off") t_rst_off = value;
        else if (name == "step")      step = value;
        else $fatal(1, "hamrot_model: unknown parameter %0s in %0s", name, path);
      end
      $fclose(file);
    end

    if (!(g > 0 && r_out > 0 && c_r > 0 && c_h > 0 && c_x > 0 && r_rot > 0 && r_con > 0 && step > 0
          && c_r_narrow > 0 && r_con_narrow > 0))
      $fatal(1, "hamrot_model: every capacitance, resistance, g and the step must be positive");

    alpha1 = pole_estimate(c_r);
    alpha1_narrow = pole_estimate(c_r_narrow);
  end

  for (genvar u = 0; u < 4; u++) begin : rotator_gates
    always @(ROT[u])
      if (ROT[u]) rotator[u] <= #(t_rot_on) 1'b1;
      else        rotator[u] <= #(t_rot_off) 1'b0;
  end

  always @(PA)
    if (PA) connect <= #(t_con_on) 1'b1;
    else    connect <= #(t_con_off) 1'b0;

  always @(PB)
    if (PB) reset <= #(t_rst_on) 1'b1;
    else    reset <= #(t_rst_off) 1'b0;

  // Mode change. The phase generator moves NAR while C_R sits at VCM, where nothing changes, but a
  // unit that joins at any other time shares the charge of C_R from VCM.
  always @(NAR) begin
    if (NAR !== 1'b1 && narrow)
      for (int k = 0; k < 4; k++) r[k] = r[k] * c_r_narrow / c_r;
    narrow = NAR === 1'b1;
  end

  // Transconductor currents into X0..X3 (I+, Q+, I-, Q-); each inverter turns its input around
  function automatic real current(int k);
    if (!EN) return 0.0;
    case (k)
      0: return -g * vin_i / 2;
      1: return -g * vin_q / 2;
      2: return  g * vin_i / 2;
      default: return g * vin_q / 2;
    endcase
  endfunction

  function automatic real pole_estimate(input real c_rotating);
    real connected, share, carry;
    connected = (UPDATE / 2 - (t_con_on - t_con_off) * 1.0e-9) / UPDATE;
    share = (c_h + c_x) / (c_h + c_x + c_rotating);
    carry = $sqrt((1.0 - c_x / (c_h + c_x)) ** 2 + (c_x / (c_h + c_x)) ** 2);
    return share * carry * $exp(-UPDATE * (connected / (c_h + c_x + c_rotating) + (1.0 - connected) / (c_h + c_x)) / r_out);
  endfunction

  // One backward-Euler step for each X with what is joined to it: the history capacitor through the
  // rotator and C_R through the connect gate. The on-resistances matter because the X side runs ahead
  // of H by the drop of the current across the rotator, and C_R leaves with that excess.
  always begin : integrate
    real dt, c_node, g_leak, c_history, g_rotator, c_rotating, g_connect, diagonal, source, v;
    int  joined;

    #(step);
    dt = step * 1.0e-9;
    c_node     = c_x / dt;
    g_leak     = 1.0 / r_out;
    c_history  = c_h / dt;
    g_rotator  = 1.0 / r_rot;
    c_rotating = (narrow ? c_r_narrow : c_r) / dt;
    g_connect  = 1.0 / (narrow ? r_con_narrow : r_con);

    for (int k = 0; k < 4; k++) begin
      joined = -1;
      for (int u = 0; u < 4; u++)
        if (rotator[u]) joined = (k - u + 4) % 4;

      // Eliminate H and C_R, solve X, then give each its new voltage
      diagonal = c_node + g_leak;
      source   = c_node * x[k] + current(k);
      if (joined >= 0) begin
        diagonal += g_rotator * c_history / (c_history + g_rotator);
        source   += g_rotator * c_history * h[joined] / (c_history + g_rotator);
      end
      if (connect) begin
        diagonal += g_connect * c_rotating / (c_rotating + g_connect);
        source   += g_connect * c_rotating * r[k] / (c_rotating + g_connect);
      end
      v = source / diagonal;

      x[k] = v;
      if (joined >= 0) h[joined] = (c_history * h[joined] + g_rotator * v) / (c_history + g_rotator);
      if (connect) r[k] = (c_rotating * r[k] + g_connect * v) / (c_rotating + g_connect);
    end

    if (reset && !connect)
      for (int k = 0; k < 4; k++) r[k] = 0.0;

    // Precharge holds every node at VCM
    if (PRE || !EN)
      for (int k = 0; k < 4; k++) begin
        h[k] = 0.0;
        x[k] = 0.0;
        r[k] = 0.0;
      end

    out_a = h[0] - h[2];
    out_b = h[1] - h[3];
  end

endmodule
