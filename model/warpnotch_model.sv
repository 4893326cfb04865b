// warpnotch real-number model

`timescale 1ps / 1fs

module warpnotch_model #(
    parameter int STEPS = 32
) (
    input  logic       test,
    input  logic       boost,
    input  logic       kick,
    input  logic       hold,
    input  logic       hold_state,
    input  logic       clock_on,
    input  logic [4:0] cap,
    input  logic [4:0] qtrim,
    input  real        inject,  // a bench's current into node A, no part of the circuit
    output logic       clk,
    output logic       out,
    output real        va,
    output real        vb
);

  localparam int CODES = 32;
  localparam int POINTS = 61;
  localparam int BINS = 501;
  localparam real PERIOD = 2.5e-9;
  localparam real DT = PERIOD / STEPS;
  localparam real PI = 3.14159265358979;

  // Block curves, currents into each node against a differential voltage, one row a curve
  localparam int FAA = 0;
  localparam int FAB = 2 * CODES;
  localparam int FBA = 4 * CODES;
  localparam int FBB = 6 * CODES;
  localparam int FIN = 8 * CODES;
  localparam int FLIM = 8 * CODES + 1;
  localparam int CURVES = 8 * CODES + 2;
  localparam int BIAS = 9;
  localparam real HIGHPASS = 5e6;
  real sweep_low, sweep_step;
  real curves [0:CURVES*POINTS-1];

  // Admittance at 100 MHz that the curves do not hold: capacitance by cap code, and its change and
  // the conductance by Q code, index 0 for node A from node A, 1 A from B, 2 B from A, 3 B from B
  real g [0:3][0:1][0:CODES-1];
  real c [0:3][0:1][0:CODES-1];
  real dc [0:3][0:1][0:CODES-1];
  real bias_point [0:BIAS-1];
  real dcv [0:3][0:1][0:BIAS-1];
  real dgv [0:3][0:1][0:BIAS-1];
  real gin, cin;
  real gain_a [0:1];
  real cin_a [0:1];
  real gin_b [0:1];
  real cin_b [0:1];
  real tau_limiter;

  // DAC charge over a period by (previous decision, decision), and the kick
  real dac_charge [0:8*BINS-1];
  real dac1_step [0:1][0:1][0:STEPS-1];
  real dac2_step [0:1][0:1][0:STEPS-1];
  real kick_current;

  // Comparator, noise and stimulus
  real sample_delay, offset, hysteresis, test_hysteresis, threshold;
  real noise_current, noise_sigma, noise_scale;
  real tone_amp, tone_freq, tone_phase, int_amp, int_freq;
  int  seed;

  // State: the limiter's lag and each node's slow part, which the 100 MHz conductance leaves out
  real vl, sa, sb;
  real idac1, idac2, inoise;
  int  mode;
  real time_s;
  int  step_index;
  logic decision, previous, launched;
  real vb_edge;

  // Read parameters
  // Every parameter once: curves, admittances, bias terms, input terms, DAC charges and scalars
  localparam int PARAMETER_LINES = 2 + BIAS + 8 * CODES * POINTS + 24 * CODES + 16 * BIAS + 8 + 2 * POINTS + 7
                                   + 8 * BINS;

  function automatic void load(string path);
    int fd, count, i, j, lines;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "warpnotch_model: cannot open %s", path);
    lines = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %d %f\n", name, i, j, value);
      if (count != 4) $fatal(1, "warpnotch_model: unreadable line in %s", path);
      lines++;
      // An if chain, because Icarus mishandles a case on a string
      if (name == "sweep_low") sweep_low = value;
      else if (name == "sweep_step") sweep_step = value;
      else if (name == "faa") curves[(FAA + i) * POINTS + j] = value;
      else if (name == "fab") curves[(FAB + i) * POINTS + j] = value;
      else if (name == "fba") curves[(FBA + i) * POINTS + j] = value;
      else if (name == "fbb") curves[(FBB + i) * POINTS + j] = value;
      else if (name == "fin") curves[FIN * POINTS + j] = value;
      else if (name == "flim") curves[FLIM * POINTS + j] = value;
      else if (name == "gaa") g[0][i][j] = value;
      else if (name == "gab") g[1][i][j] = value;
      else if (name == "gba") g[2][i][j] = value;
      else if (name == "gbb") g[3][i][j] = value;
      else if (name == "caa") c[0][i][j] = value;
      else if (name == "cab") c[1][i][j] = value;
      else if (name == "cba") c[2][i][j] = value;
      else if (name == "cbb") c[3][i][j] = value;
      else if (name == "dcaa") dc[0][i][j] = value;
      else if (name == "dcab") dc[1][i][j] = value;
      else if (name == "dcba") dc[2][i][j] = value;
      else if (name == "dcbb") dc[3][i][j] = value;
      else if (name == "bias_point") bias_point[i] = value;
      else if (name == "dcvaa") dcv[0][i][j] = value;
      else if (name == "dcvab") dcv[1][i][j] = value;
      else if (name == "dcvba") dcv[2][i][j] = value;
      else if (name == "dcvbb") dcv[3][i][j] = value;
      else if (name == "dgvaa") dgv[0][i][j] = value;
      else if (name == "dgvab") dgv[1][i][j] = value;
      else if (name == "dgvba") dgv[2][i][j] = value;
      else if (name == "dgvbb") dgv[3][i][j] = value;
      else if (name == "gin") gin = value;
      else if (name == "cin") cin = value;
      else if (name == "gain_a") gain_a[i] = value;
      else if (name == "cin_a") cin_a[i] = value;
      else if (name == "gin_b") gin_b[i] = value;
      else if (name == "cin_b") cin_b[i] = value;
      else if (name == "tau_limiter") tau_limiter = value;
      else if (name == "dac1") dac_charge[i * BINS + j] = value;
      else if (name == "dac2") dac_charge[(4 + i) * BINS + j] = value;
      else if (name == "kick") kick_current = value;
      else if (name == "sample_delay") sample_delay = value;
      else if (name == "test_hysteresis") test_hysteresis = value;
      else if (name == "noise_current") noise_current = value;
      else $fatal(1, "warpnotch_model: unknown parameter %s", name);
    end
    $fclose(fd);

    // Stop on a short or padded file, which would leave parameters at zero or overwritten
    if (lines != PARAMETER_LINES)
      $fatal(1, "warpnotch_model: %s holds %0d parameter lines where the model reads %0d", path, lines,
             PARAMETER_LINES);
    if (sweep_step <= 0.0 || sweep_low + (POINTS - 1) * sweep_step + sweep_low > 1e-9
        || sweep_low + (POINTS - 1) * sweep_step + sweep_low < -1e-9)
      $fatal(1, "warpnotch_model: %s holds curves that are not %0d points symmetric about zero", path, POINTS);
  endfunction

  // Linear interpolation, extended by the end slopes
  function automatic real curve(input int row, input real v);
    real position, fraction;
    int index, base;
    position = (v - sweep_low) / sweep_step;
    index = $rtoi($floor(position));
    if (index < 0) index = 0;
    if (index > POINTS - 2) index = POINTS - 2;
    fraction = position - index;
    base = row * POINTS + index;
    return curves[base] + fraction * (curves[base + 1] - curves[base]);
  endfunction

  // Change of an admittance term with the DC differential of its driving node
  function automatic real bias(input int term, input real v, input bit conductance);
    int k;
    real fraction, low, high;
    k = 0;
    while (k < BIAS - 2 && v > bias_point[k + 1]) k++;
    fraction = (v - bias_point[k]) / (bias_point[k + 1] - bias_point[k]);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    low = conductance ? dgv[term][mode][k] : dcv[term][mode][k];
    high = conductance ? dgv[term][mode][k + 1] : dcv[term][mode][k + 1];
    return low + fraction * (high - low);
  endfunction

  // Charge of a template between two instants of its period, by interpolation
  function automatic real charge_at(input int row, input real fraction);
    real position, part;
    int index, base;
    position = fraction * (BINS - 1);
    index = $rtoi($floor(position));
    base = row * BINS;
    if (index < 0) return dac_charge[base];
    if (index >= BINS - 1) return dac_charge[base + BINS - 1];
    part = position - index;
    return dac_charge[base + index] + part * (dac_charge[base + index + 1] - dac_charge[base + index]);
  endfunction

  // Average DAC current in each step of a period
  function automatic void prepare_steps();
    for (int a = 0; a < 2; a++)
      for (int b = 0; b < 2; b++)
        for (int k = 0; k < STEPS; k++) begin
          dac1_step[a][b][k] = (charge_at(2 * a + b, real'(k + 1) / STEPS)
                                - charge_at(2 * a + b, real'(k) / STEPS)) / DT;
          dac2_step[a][b][k] = (charge_at(4 + 2 * a + b, real'(k + 1) / STEPS)
                                - charge_at(4 + 2 * a + b, real'(k) / STEPS)) / DT;
        end
  endfunction

  // Seeded Gaussian samples: xorshift and Box-Muller
  int unsigned rng;
  function automatic real uniform();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return (real'(rng) + 1.0) / 4294967297.0;
  endfunction
  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // Input voltage and its slope
  function automatic real vin_at(input real t);
    return tone_amp * $sin(2.0 * PI * tone_freq * t + tone_phase) + int_amp * $sin(2.0 * PI * int_freq * t);
  endfunction
  function automatic real dvin_at(input real t);
    return 2.0 * PI * tone_freq * tone_amp * $cos(2.0 * PI * tone_freq * t + tone_phase)
           + 2.0 * PI * int_freq * int_amp * $cos(2.0 * PI * int_freq * t);
  endfunction

  // Node currents: C(v) dv/dt = f(v) + G (v - slow part) + external
  task automatic slopes(input real a, input real b, input real l, input real pa, input real pb,
                        input real t, output real da, output real db, output real dl,
                        output real dpa, output real dpb);
    real ia, ib, v, dv, ha, hb, c11, c12, c21, c22, det;
    int row;
    v = vin_at(t);
    dv = dvin_at(t);
    ha = a - pa;
    hb = b - pb;
    row = mode * CODES + qtrim;
    ia = curve(FAA + row, a) + curve(FAB + row, b)
         + (g[0][mode][qtrim] + bias(0, a, 1)) * ha + (g[1][mode][qtrim] + bias(1, b, 1)) * hb + idac1 + inoise;
    ib = curve(FBA + row, a) + curve(FBB + row, b)
         + (g[2][mode][qtrim] + bias(2, a, 1)) * ha + (g[3][mode][qtrim] + bias(3, b, 1)) * hb + idac2
         + gin_b[mode] * v - cin_b[mode] * dv;
    if (mode == 0) ia += curve(FIN, v) + gin * v - cin * dv;
    else ia += gain_a[mode] * v - cin_a[mode] * dv;
    if (test && boost) ib += curve(FLIM, l);
    c11 = c[0][mode][cap] + dc[0][mode][qtrim] + bias(0, a, 0);
    c12 = c[1][mode][cap] + dc[1][mode][qtrim] + bias(1, b, 0);
    c21 = c[2][mode][cap] + dc[2][mode][qtrim] + bias(2, a, 0);
    c22 = c[3][mode][cap] + dc[3][mode][qtrim] + bias(3, b, 0);
    det = c11 * c22 - c12 * c21;
    da = (c22 * ia - c12 * ib) / det;
    db = (c11 * ib - c21 * ia) / det;
    dl = (tau_limiter > 0.0) ? (b - l) / tau_limiter : 0.0;
    dpa = 2.0 * PI * HIGHPASS * ha;
    dpb = 2.0 * PI * HIGHPASS * hb;
  endtask

  // One RK4 step of the tank, the limiter's lag and the slow parts
  task automatic advance();
    real k1 [0:4];
    real k2 [0:4];
    real k3 [0:4];
    real k4 [0:4];
    slopes(va, vb, vl, sa, sb, time_s, k1[0], k1[1], k1[2], k1[3], k1[4]);
    slopes(va + 0.5 * DT * k1[0], vb + 0.5 * DT * k1[1], vl + 0.5 * DT * k1[2], sa + 0.5 * DT * k1[3],
           sb + 0.5 * DT * k1[4], time_s + 0.5 * DT, k2[0], k2[1], k2[2], k2[3], k2[4]);
    slopes(va + 0.5 * DT * k2[0], vb + 0.5 * DT * k2[1], vl + 0.5 * DT * k2[2], sa + 0.5 * DT * k2[3],
           sb + 0.5 * DT * k2[4], time_s + 0.5 * DT, k3[0], k3[1], k3[2], k3[3], k3[4]);
    slopes(va + DT * k3[0], vb + DT * k3[1], vl + DT * k3[2], sa + DT * k3[3], sb + DT * k3[4],
           time_s + DT, k4[0], k4[1], k4[2], k4[3], k4[4]);
    va += DT / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]);
    vb += DT / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]);
    vl += DT / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2]);
    sa += DT / 6.0 * (k1[3] + 2.0 * k2[3] + 2.0 * k3[3] + k4[3]);
    sb += DT / 6.0 * (k1[4] + 2.0 * k2[4] + 2.0 * k3[4] + k4[4]);
    if (tau_limiter <= 0.0) vl = vb;
    time_s += DT;
  endtask

  // Set up from plusargs
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "warpnotch_model: no +params=FILE");
    load(path);
    prepare_steps();
    offset = 0.0;
    hysteresis = 0.0;
    tone_amp = 0.0;
    tone_freq = 100e6;
    tone_phase = 0.0;
    int_amp = 0.0;
    int_freq = 101e6;
    seed = 1;
    noise_scale = 1.0;
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("noise=%f", noise_scale));
    void'($value$plusargs("hysteresis=%f", hysteresis));
    void'($value$plusargs("tone_amp=%f", tone_amp));
    void'($value$plusargs("tone_freq=%f", tone_freq));
    void'($value$plusargs("tone_phase=%f", tone_phase));
    void'($value$plusargs("int_amp=%f", int_amp));
    void'($value$plusargs("int_freq=%f", int_freq));
    void'($value$plusargs("seed=%d", seed));
    if (seed == 0) $fatal(1, "warpnotch_model: the seed must not be 0");
    rng = seed;
    noise_sigma = noise_scale * noise_current * $sqrt(0.5 / DT);
    va = 0.0;
    vb = 0.0;
    vl = 0.0;
    sa = 0.0;
    sb = 0.0;
    time_s = 0.0;
    step_index = 0;
    decision = 1'b0;
    previous = 1'b0;
    launched = 1'b0;
    clk = 1'b0;
    out = 1'b0;
  end

  // Step the circuit: clock, comparator and retiming, DACs, tank
  always begin
    #(DT * 1e12);
    mode = test ? 1 : 0;

    // Clock and decisions
    if (clock_on && step_index == 0) begin
      clk = 1'b1;
      previous = launched;
      launched = decision;
      vb_edge = vb;
    end
    if (clock_on && step_index == STEPS / 2) clk = 1'b0;
    if (clock_on && step_index == 1) begin
      out = launched;
      // The Q step's hysteresis favours the last decision, with test high and boost low
      threshold = hysteresis + ((test && !boost) ? test_hysteresis : 0.0);
      decision = (vb_edge + (vb - vb_edge) * sample_delay / DT + offset
                  + threshold * (decision ? 1.0 : -1.0)) > 0.0;
    end

    // Feedback currents
    if (test) begin
      idac1 = kick ? kick_current : 0.0;
      idac2 = 0.0;
    end else if (hold) begin
      idac1 = dac1_step[hold_state][hold_state][STEPS / 2];
      idac2 = dac2_step[hold_state][hold_state][STEPS / 2];
    end else begin
      idac1 = dac1_step[previous][launched][step_index];
      idac2 = dac2_step[previous][launched][step_index];
    end
    idac1 += inject;
    inoise = noise_sigma * gaussian();

    advance();
    step_index = (step_index + 1) % STEPS;
  end

endmodule
