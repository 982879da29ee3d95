// Micromixer real-number model

`timescale 1ps / 1fs

module micromixer #(
  parameter bit ADD_NOISE = 1,
  parameter int NOISE_SEED = 1,
  parameter real STEP = 1.0e-12,

  parameter real G1_HG = micromixer_params::G1_HG,
  parameter real G3_HG = micromixer_params::G3_HG,
  parameter real V_TURN_HG = micromixer_params::V_TURN_HG,
  parameter real K_LO_HG = micromixer_params::K_LO_HG,
  parameter real R_T_HG = micromixer_params::R_T_HG,
  parameter real B3_HG = micromixer_params::B3_HG,
  parameter real I_TURN_HG = micromixer_params::I_TURN_HG,
  parameter real V_CLIP_HG = micromixer_params::V_CLIP_HG,
  parameter real F_IF_HG = micromixer_params::F_IF_HG,
  parameter real VCM_IF_HG = micromixer_params::VCM_IF_HG,
  parameter real NF_DSB_HG = micromixer_params::NF_DSB_HG,

  parameter real G1_LG = micromixer_params::G1_LG,
  parameter real G3_LG = micromixer_params::G3_LG,
  parameter real V_TURN_LG = micromixer_params::V_TURN_LG,
  parameter real K_LO_LG = micromixer_params::K_LO_LG,
  parameter real R_T_LG = micromixer_params::R_T_LG,
  parameter real B3_LG = micromixer_params::B3_LG,
  parameter real I_TURN_LG = micromixer_params::I_TURN_LG,
  parameter real V_CLIP_LG = micromixer_params::V_CLIP_LG,
  parameter real F_IF_LG = micromixer_params::F_IF_LG,
  parameter real VCM_IF_LG = micromixer_params::VCM_IF_LG,
  parameter real NF_DSB_LG = micromixer_params::NF_DSB_LG
) (
  input real rf,
  input real lo,
  input logic gain,
  output real if_p,
  output real if_n
);

  localparam real PI = 3.14159265358979324;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real F_IMAGE = 1.5e9;

  // Select the mode's parameters
  real g1, g3, v_turn, k_lo, r_t, b3, i_turn, v_clip, f_if, vcm_if, nf_dsb;

  assign g1 = gain ? G1_HG : G1_LG;
  assign g3 = gain ? G3_HG : G3_LG;
  assign v_turn = gain ? V_TURN_HG : V_TURN_LG;
  assign k_lo = gain ? K_LO_HG : K_LO_LG;
  assign r_t = gain ? R_T_HG : R_T_LG;
  assign b3 = gain ? B3_HG : B3_LG;
  assign i_turn = gain ? I_TURN_HG : I_TURN_LG;
  assign v_clip = gain ? V_CLIP_HG : V_CLIP_LG;
  assign f_if = gain ? F_IF_HG : F_IF_LG;
  assign vcm_if = gain ? VCM_IF_HG : VCM_IF_LG;
  assign nf_dsb = gain ? NF_DSB_HG : NF_DSB_LG;

  // Size the input noise from the DSB figure
  // Commutation scales the signal by 2/pi but keeps the density of white noise, hence 8/pi^2.
  // The source's own noise is taken out, since rf carries none.
  real noise_density, noise_sigma, pole;

  assign noise_density = (10.0 ** (nf_dsb / 10.0) * 8.0 / PI ** 2 - 1.0) * BOLTZMANN * 290.0 * 50.0;
  assign noise_sigma = $sqrt((noise_density > 0.0 ? noise_density : 0.0) / (2.0 * STEP));
  assign pole = 1.0 - $exp(-2.0 * PI * f_if * STEP);

  // Design the image filter, Butterworth, bilinear with the corner prewarped
  localparam real WARP = $tan(PI * F_IMAGE * STEP);
  localparam real NORM = 1.0 / (1.0 + $sqrt(2.0) * WARP + WARP ** 2);
  localparam real B0 = WARP ** 2 * NORM;
  localparam real B1 = 2.0 * B0;
  localparam real B2 = B0;
  localparam real A1 = 2.0 * (WARP ** 2 - 1.0) * NORM;
  localparam real A2 = (1.0 - $sqrt(2.0) * WARP + WARP ** 2) * NORM;

  // Bound each cube with the same first and third order terms
  // A compressive cube becomes limit*tanh(linear*x/limit) with limit = sqrt(linear^3/(3*|cubic|)). An expansive
  // one follows the cube up to the turn that its block run showed. The front end holds its value beyond the
  // turn. The IF stage goes on at the turn's gain, since its output still rises there, up to the clip.
  bit front_compressive, if_compressive;
  real front_limit, if_limit;

  assign front_compressive = g1 * g3 < 0.0;
  assign front_limit = front_compressive ? $sqrt(g1 ** 3 / (-3.0 * g3)) : 0.0;
  assign if_compressive = b3 < 0.0;
  assign if_limit = if_compressive ? $sqrt(1.0 / (-3.0 * b3)) : 0.0;

  // Step the noise generator, a 32-bit xorshift
  function automatic logic [31:0] shuffle(input logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  real v, held, noise, spare, radius, angle, i_rf;
  real lo_last, fraction, commutation, i_mix;
  real i_if, z1, z2, v_static, v_if, v_out;
  bit spare_ready;
  logic [31:0] state;

  initial begin
    // Start from an odd multiple of an odd constant, so that the state is never zero and every seed
    // below 2^31 starts the generator elsewhere
    state = {NOISE_SEED[30:0], 1'b1} * 32'h9E3779B9;
    spare_ready = 0;
    noise = 0.0;
    lo_last = 0.0;
    z1 = 0.0;
    z2 = 0.0;
    v_if = 0.0;
    if_p = vcm_if;
    if_n = vcm_if;

    forever begin
      #(STEP * 1.0e12);

      // Draw the input noise, two samples per Box-Muller pair
      if (ADD_NOISE && spare_ready) begin
        noise = spare;
        spare_ready = 0;
      end else if (ADD_NOISE) begin
        state = shuffle(state);
        radius = $sqrt(-2.0 * $ln((state + 0.5) / 4294967296.0));
        state = shuffle(state);
        angle = 2.0 * PI * (state + 0.5) / 4294967296.0;
        noise = radius * $cos(angle);
        spare = radius * $sin(angle);
        spare_ready = 1;
      end

      // Apply the RF stage
      v = rf + noise_sigma * noise;
      if (front_compressive) begin
        i_rf = front_limit * $tanh(g1 * v / front_limit);
      end else begin
        held = v > v_turn ? v_turn : (v < -v_turn ? -v_turn : v);
        i_rf = g1 * held + g3 * held ** 3;
      end

      // Commutate, with the LO edge placed inside the step by linear interpolation
      // A square wave sampled on the step repeats every 10 ns and puts spurs on the IM3 products.
      if ((lo >= 0.0) != (lo_last >= 0.0)) begin
        fraction = lo_last / (lo_last - lo);
        commutation = (lo >= 0.0) ? 1.0 - 2.0 * fraction : 2.0 * fraction - 1.0;
      end else begin
        commutation = (lo >= 0.0) ? 1.0 : -1.0;
      end
      lo_last = lo;
      i_mix = k_lo * commutation * i_rf;

      // Filter out the products near LO + RF before the IF stage's cube
      i_if = B0 * i_mix + z1;
      z1 = B1 * i_mix - A1 * i_if + z2;
      z2 = B2 * i_mix - A2 * i_if;

      // Apply the IF stage and its pole, then clip at the stage's swing
      if (if_compressive) begin
        v_static = r_t * if_limit * $tanh(i_if / if_limit);
      end else begin
        held = i_if > i_turn ? i_turn : (i_if < -i_turn ? -i_turn : i_if);
        v_static = r_t * (held + b3 * held ** 3 + (1.0 + 3.0 * b3 * i_turn ** 2) * (i_if - held));
      end
      v_if = v_if + pole * (v_static - v_if);
      v_out = v_if > v_clip ? v_clip : (v_if < -v_clip ? -v_clip : v_if);
      if_p = vcm_if + v_out / 2.0;
      if_n = vcm_if - v_out / 2.0;
    end
  end

endmodule
