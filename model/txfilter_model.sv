// Real-number model of the transmit filter

// Every voltage is differential. Each op-amp is
//   A(s) = A0 / ((1 + s/p1) (1 + s/(Q w0) + s^2/w0^2)),
// driving its output as a voltage with its inverting input at the virtual
// ground vg, so that vo = -A(s) vg in the half circuit. A0, p1, w0 and Q are
// those of the op-amp's own operating point: in WCDMA each op-amp runs its own
// bias, and in GSM op-amps 1 and 3 share one point at about a quarter of the
// bias with a larger nulling resistance, while op-amp 2 is powered down. Each
// section is its network as built, reduced to conductances between its nodes.
// States advance by one fourth-order Runge-Kutta step of dt on each rising
// clock edge, with the input held over the step.
module txfilter_model (
    input  logic       clk,
    input  logic       reset,
    input  real        dt,
    input  logic       mode,
    input  logic [3:0] trim,
    input  logic       pd,
    input  real        vin,
    output real        vout
);

  // op-amp: DC gain, dominant pole, non-dominant pair at each operating point
  localparam logic [1:0] WCDMA1 = 2'd0, WCDMA2 = 2'd1, WCDMA3 = 2'd2, GSM = 2'd3;
  real a0[4], p1[4], w0[4], q[4];

  // input: the source's Thevenin voltage gain, folded into section 1's input conductance
  real input_gain;

  // conductances (S) in WCDMA [0] and GSM [1]
  real g1_in[2], g1_fb[2];
  real g2_in[2], g2_out_x[2], g2_x_vg[2];
  real g3_in[2], g3_in_gsm[2], g3_out_x[2], g3_x_vg[2];

  // capacitances (F): fixed part and the unit switched by each TRIM bit
  real c1_fb_fixed, c1_fb_bit[4];
  real c2_x_fixed, c2_x_bit[4], c2_fb_fixed, c2_fb_bit[4];
  real c3_x_fixed, c3_x_bit[4], c3_fb_fixed, c3_fb_bit[4];

  // state vector
  localparam int STATES = 14;
  localparam int Q1 = 0;                  // section 1 capacitor, vo1 - vg1
  localparam int X2 = 1, Q2 = 2;          // section 2 node X and C2, vo2 - vg2
  localparam int X3 = 3, Q3 = 4;          // section 3 node X and C2, vo3 - vg3
  localparam int A1 = 5, Y1 = 6, D1 = 7;  // op-amp 1: pole, pair output, its slope
  localparam int A2 = 8, Y2 = 9, D2 = 10;
  localparam int A3 = 11, Y3 = 12, D3 = 13;

  real x[STATES];

  // read the network file named by +network=
  initial begin
    string path, name;
    int file, found;
    real value;
    foreach (x[i]) x[i] = 0.0;
    if (!$value$plusargs("network=%s", path)) $fatal(1, "txfilter_model: no +network=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "txfilter_model: can't open %s", path);
    found = 0;
    while ($fscanf(file, "%s %f", name, value) == 2) begin
      found++;
      case (name)
        "a0_wcdma1": a0[WCDMA1] = value;
        "a0_wcdma2": a0[WCDMA2] = value;
        "a0_wcdma3": a0[WCDMA3] = value;
        "a0_gsm": a0[GSM] = value;
        "p1_wcdma1": p1[WCDMA1] = value;
        "p1_wcdma2": p1[WCDMA2] = value;
        "p1_wcdma3": p1[WCDMA3] = value;
        "p1_gsm": p1[GSM] = value;
        "w0_wcdma1": w0[WCDMA1] = value;
        "w0_wcdma2": w0[WCDMA2] = value;
        "w0_wcdma3": w0[WCDMA3] = value;
        "w0_gsm": w0[GSM] = value;
        "q_wcdma1": q[WCDMA1] = value;
        "q_wcdma2": q[WCDMA2] = value;
        "q_wcdma3": q[WCDMA3] = value;
        "q_gsm": q[GSM] = value;
        "input_gain": input_gain = value;
        "g1_in_wcdma": g1_in[0] = value;
        "g1_in_gsm": g1_in[1] = value;
        "g1_fb_wcdma": g1_fb[0] = value;
        "g1_fb_gsm": g1_fb[1] = value;
        "g2_in_wcdma": g2_in[0] = value;
        "g2_in_gsm": g2_in[1] = value;
        "g2_out_x_wcdma": g2_out_x[0] = value;
        "g2_out_x_gsm": g2_out_x[1] = value;
        "g2_x_vg_wcdma": g2_x_vg[0] = value;
        "g2_x_vg_gsm": g2_x_vg[1] = value;
        "g3_in_wcdma": g3_in[0] = value;
        "g3_in_gsm": g3_in[1] = value;
        "g3_in_gsm_wcdma": g3_in_gsm[0] = value;
        "g3_in_gsm_gsm": g3_in_gsm[1] = value;
        "g3_out_x_wcdma": g3_out_x[0] = value;
        "g3_out_x_gsm": g3_out_x[1] = value;
        "g3_x_vg_wcdma": g3_x_vg[0] = value;
        "g3_x_vg_gsm": g3_x_vg[1] = value;
        "c1_fb_fixed": c1_fb_fixed = value;
        "c1_fb_bit0": c1_fb_bit[0] = value;
        "c1_fb_bit1": c1_fb_bit[1] = value;
        "c1_fb_bit2": c1_fb_bit[2] = value;
        "c1_fb_bit3": c1_fb_bit[3] = value;
        "c2_x_fixed": c2_x_fixed = value;
        "c2_x_bit0": c2_x_bit[0] = value;
        "c2_x_bit1": c2_x_bit[1] = value;
        "c2_x_bit2": c2_x_bit[2] = value;
        "c2_x_bit3": c2_x_bit[3] = value;
        "c2_fb_fixed": c2_fb_fixed = value;
        "c2_fb_bit0": c2_fb_bit[0] = value;
        "c2_fb_bit1": c2_fb_bit[1] = value;
        "c2_fb_bit2": c2_fb_bit[2] = value;
        "c2_fb_bit3": c2_fb_bit[3] = value;
        "c3_x_fixed": c3_x_fixed = value;
        "c3_x_bit0": c3_x_bit[0] = value;
        "c3_x_bit1": c3_x_bit[1] = value;
        "c3_x_bit2": c3_x_bit[2] = value;
        "c3_x_bit3": c3_x_bit[3] = value;
        "c3_fb_fixed": c3_fb_fixed = value;
        "c3_fb_bit0": c3_fb_bit[0] = value;
        "c3_fb_bit1": c3_fb_bit[1] = value;
        "c3_fb_bit2": c3_fb_bit[2] = value;
        "c3_fb_bit3": c3_fb_bit[3] = value;
        default: $fatal(1, "txfilter_model: unknown value %s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (found != 60) $fatal(1, "txfilter_model: %s holds %0d values, expected 60", path, found);
  end

  // trimmed capacitance
  function automatic real trimmed(input real fixed, input real bits[4], input logic [3:0] code);
    trimmed = fixed;
    for (int j = 0; j < 4; j++) if (code[j]) trimmed += bits[j];
  endfunction

  // op-amp at operating point k: first-order pole, then the second-order pair
  function automatic void opamp(input real vg, input real a, input real y, input real d, input logic [1:0] k,
                                output real da, output real dy, output real dd);
    da = p1[k] * (-a0[k] * vg - a);
    dy = d;
    dd = w0[k] * w0[k] * (a - y) - (w0[k] / q[k]) * d;
  endfunction

  // state derivatives
  function automatic void slope(input real s[STATES], input real u, input logic m,
                                input logic [3:0] code, output real ds[STATES]);
    real vo1, vo2, vo3, vg1, vg2, vg3, u3_gsm;
    real c1_fb, c2_x, c2_fb, c3_x, c3_fb;
    bit k;
    k = m;
    c1_fb = trimmed(c1_fb_fixed, c1_fb_bit, code);
    c2_x = trimmed(c2_x_fixed, c2_x_bit, code);
    c2_fb = trimmed(c2_fb_fixed, c2_fb_bit, code);
    c3_x = trimmed(c3_x_fixed, c3_x_bit, code);
    c3_fb = trimmed(c3_fb_fixed, c3_fb_bit, code);

    // outputs and virtual grounds
    vo1 = s[Y1];
    vo2 = s[Y2];
    vo3 = s[Y3];
    vg1 = vo1 - s[Q1];
    vg2 = vo2 - s[Q2];
    vg3 = vo3 - s[Q3];

    // section 1: (u - vg1) g_in + (vo1 - vg1) g_fb + C_fb d(vo1 - vg1)/dt = 0
    ds[Q1] = -((input_gain * u - vg1) * g1_in[k] + (vo1 - vg1) * g1_fb[k]) / c1_fb;

    // section 2, multiple feedback: node X, then the virtual ground
    ds[X2] = ((vo1 - s[X2]) * g2_in[k] + (vo2 - s[X2]) * g2_out_x[k] + (vg2 - s[X2]) * g2_x_vg[k]) / c2_x;
    ds[Q2] = -(s[X2] - vg2) * g2_x_vg[k] / c2_fb;

    // section 3, fed by section 2 in WCDMA and by section 1, crossed, in GSM
    u3_gsm = -vo1;
    ds[X3] = ((vo2 - s[X3]) * g3_in[k] + (u3_gsm - s[X3]) * g3_in_gsm[k] + (vo3 - s[X3]) * g3_out_x[k]
              + (vg3 - s[X3]) * g3_x_vg[k]) / c3_x;
    ds[Q3] = -(s[X3] - vg3) * g3_x_vg[k] / c3_fb;

    // op-amps, each at its own point in WCDMA
    opamp(vg1, s[A1], s[Y1], s[D1], m ? GSM : WCDMA1, ds[A1], ds[Y1], ds[D1]);
    // op-amp 2 is off in GSM; the GSM values only keep its discarded slopes finite
    opamp(vg2, s[A2], s[Y2], s[D2], m ? GSM : WCDMA2, ds[A2], ds[Y2], ds[D2]);
    opamp(vg3, s[A3], s[Y3], s[D3], m ? GSM : WCDMA3, ds[A3], ds[Y3], ds[D3]);

    // section 2 is powered down in GSM
    if (m) begin
      ds[X2] = 0.0;
      ds[Q2] = 0.0;
      ds[A2] = 0.0;
      ds[Y2] = 0.0;
      ds[D2] = 0.0;
    end
  endfunction

  // one Runge-Kutta step
  always_ff @(posedge clk) begin
    real k1[STATES], k2[STATES], k3[STATES], k4[STATES], t[STATES];
    if (reset || pd) begin
      foreach (x[i]) x[i] <= 0.0;
    end else begin
      slope(x, vin, mode, trim, k1);
      foreach (t[i]) t[i] = x[i] + 0.5 * dt * k1[i];
      slope(t, vin, mode, trim, k2);
      foreach (t[i]) t[i] = x[i] + 0.5 * dt * k2[i];
      slope(t, vin, mode, trim, k3);
      foreach (t[i]) t[i] = x[i] + dt * k3[i];
      slope(t, vin, mode, trim, k4);
      foreach (x[i]) x[i] <= x[i] + dt / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);

      // discharge the idle section, as its power-down pulls its outputs low
      if (mode) begin
        x[X2] <= 0.0;
        x[Q2] <= 0.0;
        x[A2] <= 0.0;
        x[Y2] <= 0.0;
        x[D2] <= 0.0;
      end
    end
  end

  // the filter output is crossed
  assign vout = -x[Y3];

endmodule
