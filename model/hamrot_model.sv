`timescale 1ns / 1ps

// Real-number model of the charge-rotation filter, driven by the phase generator's outputs. Each
// transconductor output X_k is a current g v/2 with an output resistance, and in rotation state u
// it feeds history capacitor H_((k-u) mod 4). Its C_R joins it in PA and is reset to VCM in PB, so
// each history capacitor keeps alpha1 of its charge per update. The outputs are the differences
// H0 - H2 and H1 - H3, which the receiver reads at the end of PB. Voltages are taken from VCM.

module hamrot_model (
    input  logic       EN,
    input  logic [3:0] ROT,
    input  logic       PA,
    input  logic       PB,
    input  logic       PRE,
    input  real        vin_i,
    input  real        vin_q,
    output real        out_a,
    output real        out_b
);

  // Parameters from the model bench at tt_027C_1v80 (extracted rotor), overridden by +model_params=FILE
  real g         = 43.34e-6;  // S, g_mn + g_mp of one transconductor inverter
  real r_out     = 70.7e6;    // Ohm, at each transconductor output
  real c_r       = 1.530e-12; // F, C_R node with its switches and wiring
  real c_h       = 9.160e-12; // F, H node with the output pin's load, set to give alpha1
  real c_x       = 53.6e-15;  // F, X node: transconductor drains, rotator side and wiring
  real alpha1    = 0.8523;    // pole magnitude of a rotating run of the transistors
  real t_rot_on  = 2.92;      // ns, from a ROT edge to its rotator gates on or off
  real t_rot_off = 0.64;
  real t_con_on  = 10.33;     // ns, from a PA edge to the C_R connect gates on or off
  real t_con_off = 0.67;
  real t_rst_on  = 10.31;     // ns, from a PB edge to the C_R reset gates on or off
  real t_rst_off = 0.65;
  real step      = 0.25;      // ns, integration step

  // Node voltages against VCM
  real h[4];
  real x[4];
  real r[4];

  // Switches as the clock driver turns them, with its break-before-make delays
  logic [3:0] rotator = '0;
  logic       connect = 1'b0;
  logic       reset   = 1'b0;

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
        else if (name == "alpha1")    alpha1 = value;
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

  // One integration step: every X with what is joined to it shares its charge, then takes its
  // current less what its output resistance leaks
  always begin : integrate
    real charge, capacitance, v, decay;
    int  joined;

    #(step);
    for (int k = 0; k < 4; k++) begin
      joined = -1;
      for (int u = 0; u < 4; u++)
        if (rotator[u]) joined = (k - u + 4) % 4;

      charge      = c_x * x[k];
      capacitance = c_x;
      if (joined >= 0) begin
        charge      += c_h * h[joined];
        capacitance += c_h;
      end
      if (connect) begin
        charge      += c_r * r[k];
        capacitance += c_r;
      end

      // Exact for a current held over the step, so a floating X with little capacitance stays stable
      decay = $exp(-step * 1.0e-9 / (r_out * capacitance));
      v = charge / capacitance * decay + current(k) * r_out * (1.0 - decay);

      x[k] = v;
      if (joined >= 0) h[joined] = v;
      if (connect) r[k] = v;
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
