// naicap real-number model
`timescale 1ns/1ps

module naicap_model #(
  parameter real STEP_NS = 50.0,
  parameter DEFAULT_PARAMS = "naicap_model.params"
) (
  input  real        imbalance_ff,
  input  logic [4:0] gain,
  input  logic       osign,
  input  logic [3:0] ofs,
  input  logic       rst,
  output real        out_v
);

  // carrier and chopper phases
  localparam real PERIOD_NS = 10000.0;
  localparam real BLANK_NS = 1000.0;
  localparam real EARLY_NS = 50.0;
  localparam real PI = 3.14159265358979;
  localparam integer COUNT = 18;

  // block figures of one corner
  real cf0_ff, cf_step_ff, ofs_unit_ff, ca_offset_ff, vcar_v;
  real ca_gain, hp_corner_hz, cl_bandwidth_hz, ota_swing_v;
  real chop_loss, lpf_gain, lpf_f0_hz, lpf_q, lpf_offset_v;
  real amp_noise_v, lpf_noise_v;
  integer amp_seed, lpf_seed;
  bit noiseless;

  // state
  real dt, step_hp, step_cl, tau_c1, tau_c2;
  real held_v, hp_state, cl_state, ca_v;
  real lpf_c1_v, lpf_c2_v, lpf_v;
  real amp_sigma, lpf_sigma;
  longint unsigned steps;

  // Read the parameter file, refusing unknown, repeated or missing names.
  task automatic load_parameters;
    string path, name;
    real value;
    integer fd, fields;
    bit [COUNT-1:0] seen;
    integer index;
    if (!$value$plusargs("params=%s", path))
      path = DEFAULT_PARAMS;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "naicap_model: no parameter file %s; give one with +params=PATH", path);
    seen = '0;
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %f\n", name, value);
      if (fields != 2)
        $fatal(1, "naicap_model: %s: unreadable line after '%s'", path, name);
      if (name == "cf0_ff") begin index = 0; cf0_ff = value; end
      else if (name == "cf_step_ff") begin index = 1; cf_step_ff = value; end
      else if (name == "ofs_unit_ff") begin index = 2; ofs_unit_ff = value; end
      else if (name == "ca_offset_ff") begin index = 3; ca_offset_ff = value; end
      else if (name == "vcar_v") begin index = 4; vcar_v = value; end
      else if (name == "ca_gain") begin index = 5; ca_gain = value; end
      else if (name == "hp_corner_hz") begin index = 6; hp_corner_hz = value; end
      else if (name == "cl_bandwidth_hz") begin index = 7; cl_bandwidth_hz = value; end
      else if (name == "ota_swing_v") begin index = 8; ota_swing_v = value; end
      else if (name == "chop_loss") begin index = 9; chop_loss = value; end
      else if (name == "lpf_gain") begin index = 10; lpf_gain = value; end
      else if (name == "lpf_f0_hz") begin index = 11; lpf_f0_hz = value; end
      else if (name == "lpf_q") begin index = 12; lpf_q = value; end
      else if (name == "lpf_offset_v") begin index = 13; lpf_offset_v = value; end
      else if (name == "amp_noise_v") begin index = 14; amp_noise_v = value; end
      else if (name == "lpf_noise_v") begin index = 15; lpf_noise_v = value; end
      else if (name == "amp_seed") begin index = 16; amp_seed = $rtoi(value); end
      else if (name == "lpf_seed") begin index = 17; lpf_seed = $rtoi(value); end
      else $fatal(1, "naicap_model: %s: unknown parameter %s", path, name);
      if (seen[index])
        $fatal(1, "naicap_model: %s: %s given twice", path, name);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1)
      $fatal(1, "naicap_model: %s: %0d of %0d parameters missing", path,
             COUNT - $countones(seen), COUNT);
    if (cf0_ff <= 0 || cf_step_ff <= 0 || ca_gain <= 0 || hp_corner_hz <= 0 ||
        cl_bandwidth_hz <= 0 || ota_swing_v <= 0 || lpf_gain <= 0 || lpf_f0_hz <= 0 ||
        lpf_q <= 0 || amp_noise_v < 0 || lpf_noise_v < 0)
      $fatal(1, "naicap_model: %s: a gain, capacitance, frequency or density is not positive", path);
  endtask

  // Draw a unit normal value from a seeded sequence.
  task automatic normal(inout integer seed, output real value);
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    value = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endtask

  initial begin : setup
    real omega, discriminant;
    load_parameters();
    noiseless = $test$plusargs("noiseless");
    dt = STEP_NS * 1e-9;

    // pole steps of the exact first-order update
    step_hp = 1.0 - $exp(-2.0 * PI * hp_corner_hz * dt);
    step_cl = 1.0 - $exp(-2.0 * PI * cl_bandwidth_hz * dt);

    // R C1 and R C2 of the equal-resistor Sallen-Key with follower gain G,
    // from w0^2 = 1 / (R^2 C1 C2) and w0 / Q = (2 R C2 + (1 - G) R C1) w0^2
    omega = 2.0 * PI * lpf_f0_hz;
    discriminant = 1.0 / (lpf_q * lpf_q) - 8.0 * (1.0 - lpf_gain);
    if (discriminant < 0)
      $fatal(1, "naicap_model: no Sallen-Key with f0 %g Hz, Q %g and gain %g",
             lpf_f0_hz, lpf_q, lpf_gain);
    tau_c2 = (1.0 / lpf_q + $sqrt(discriminant)) / (4.0 * omega);
    tau_c1 = 1.0 / (omega * omega * tau_c2);

    // White noise of a one-sided density over the model's Nyquist band
    // needs a standard deviation of density / sqrt(2 dt). The low-pass's
    // density is shared equally by its two resistors.
    amp_sigma = noiseless ? 0.0 : amp_noise_v / $sqrt(2.0 * dt);
    lpf_sigma = noiseless ? 0.0 : lpf_noise_v / $sqrt(4.0 * dt);

    held_v = 0.0;
    hp_state = 0.0;
    cl_state = 0.0;
    ca_v = 0.0;
    lpf_c1_v = 0.0;
    lpf_c2_v = 0.0;
    lpf_v = 0.0;
    out_v = lpf_offset_v;
    steps = 0;
  end

  always #(STEP_NS) begin : step
    real phase_ns, carrier, delta_ff, cf_ff, charge_v, hp_v, amp_n, lpf_n1, lpf_n2;
    real closed, chopped_v, middle_v, r2_v;
    integer units;

    phase_ns = (steps * STEP_NS) - PERIOD_NS * $floor(steps * STEP_NS / PERIOD_NS);
    carrier = phase_ns < PERIOD_NS / 2.0 ? 1.0 : -1.0;
    steps = steps + 1;

    // sensor, offset array and amplifier offset charge over the feedback capacitor
    units = osign ? -int'(ofs) : int'(ofs);
    delta_ff = imbalance_ff + units * ofs_unit_ff + ca_offset_ff;
    cf_ff = cf0_ff + cf_step_ff * gain;
    charge_v = ca_gain * delta_ff * carrier * vcar_v / 2.0 / cf_ff;

    // The reset switch shorts Cf, so the charge at its release is the
    // amplifier's zero, and the dc feedback starts from it.
    if (rst)
      held_v = charge_v;

    // dc feedback high-pass
    hp_state = hp_state + step_hp * (charge_v - held_v - hp_state);
    hp_v = charge_v - held_v - hp_state;

    // closed-loop bandwidth, amplifier noise and the OTA's output range
    normal(amp_seed, amp_n);
    cl_state = cl_state + step_cl * (hp_v + amp_sigma * amp_n - cl_state);
    if (rst) begin
      hp_state = 0.0;
      cl_state = 0.0;
    end
    ca_v = cl_state > ota_swing_v ? ota_swing_v :
           cl_state < -ota_swing_v ? -ota_swing_v : cl_state;

    // Chopper into the low-pass input resistor. Both switches are open in
    // the blank, so the resistor carries no current then.
    if (phase_ns >= BLANK_NS && phase_ns < PERIOD_NS / 2.0 - EARLY_NS) begin
      closed = 1.0;
      chopped_v = (1.0 - chop_loss) * ca_v;
    end else if (phase_ns >= PERIOD_NS / 2.0 + BLANK_NS && phase_ns < PERIOD_NS - EARLY_NS) begin
      closed = 1.0;
      chopped_v = -(1.0 - chop_loss) * ca_v;
    end else begin
      closed = 0.0;
      chopped_v = 0.0;
    end

    // Sallen-Key nodes: X between the resistors, C1 from X to the output,
    // C2 at the follower's gate. Each resistor carries half the filter's own
    // noise power in series, and the input resistor's passes only while a
    // switch is closed.
    normal(lpf_seed, lpf_n1);
    normal(lpf_seed, lpf_n2);
    middle_v = lpf_c1_v + lpf_v;
    r2_v = middle_v + lpf_sigma * lpf_n2 - lpf_c2_v;
    lpf_c1_v = lpf_c1_v + dt / tau_c1 * (closed * (chopped_v + lpf_sigma * lpf_n1 - middle_v) - r2_v);
    lpf_c2_v = lpf_c2_v + dt / tau_c2 * r2_v;
    lpf_v = lpf_gain * lpf_c2_v;
    out_v = lpf_v + lpf_offset_v;
  end

endmodule
