// Micromixer model low-gain two-tone testbench

`timescale 1ps / 1fs

// The low-gain parameters can be set from the command line (iverilog -P, verilator -G). The high-gain
// ones keep the package's values, which GAIN held low never selects.
module micromixer_two_tone_tb #(
  parameter real G1 = micromixer_params::G1_LG,
  parameter real G3 = micromixer_params::G3_LG,
  parameter real V_TURN = micromixer_params::V_TURN_LG,
  parameter real K_LO = micromixer_params::K_LO_LG,
  parameter real R_T = micromixer_params::R_T_LG,
  parameter real B3 = micromixer_params::B3_LG,
  parameter real I_TURN = micromixer_params::I_TURN_LG,
  parameter real V_CLIP = micromixer_params::V_CLIP_LG,
  parameter real F_IF = micromixer_params::F_IF_LG,
  parameter real VCM_IF = micromixer_params::VCM_IF_LG
);

  localparam real PI = 3.14159265358979324;
  localparam real F_LO = 3.9e9;
  localparam real F_TONE_1 = 4.0e9;
  localparam real F_TONE_2 = 4.01e9;

  // Windows as in micromixer_tb: 1 ps steps averaged over 25 ps, 100 ns after 10 ns of settling
  localparam int DECIMATION = 25;
  localparam int WINDOW = 4000;
  localparam int SETTLE_PS = 10000;
  localparam int WINDOW_PS = 100000;
  localparam int RECORD = 2 * WINDOW + 1000;
  localparam real IM3_CUBIC_LIMIT = -40.0;

  real tone_1 = 0.0, tone_2 = 0.0;
  real rf, lo, if_p, if_n;

  micromixer #(
    .ADD_NOISE(0), .G1_LG(G1), .G3_LG(G3), .V_TURN_LG(V_TURN), .K_LO_LG(K_LO), .R_T_LG(R_T), .B3_LG(B3),
    .I_TURN_LG(I_TURN), .V_CLIP_LG(V_CLIP), .F_IF_LG(F_IF), .VCM_IF_LG(VCM_IF)
  ) mixer (
    .rf(rf), .lo(lo), .gain(1'b0), .if_p(if_p), .if_n(if_n)
  );

  int failures = 0;
  int samples = 0;
  real record[RECORD];
  real cosine[WINDOW], sine[WINDOW];
  bit output_bad = 0;

  // Drive the sources half a step after the model, check and record the output
  initial begin : sources
    real t, sum;
    sum = 0.0;
    rf = 0.0;
    lo = 0.0;
    #0.5;
    for (int step = 0; ; step++) begin
      if (!output_bad && !(finite(if_p) && finite(if_n))) begin
        output_bad = 1;
        fail($sformatf("IF output not finite at %.3f ns: if_p %f, if_n %f", $realtime / 1000.0, if_p, if_n));
      end

      // Average before recording
      sum += if_p - if_n;
      if (step % DECIMATION == DECIMATION - 1 && samples < RECORD) begin
        record[samples] = sum / DECIMATION;
        sum = 0.0;
        samples++;
      end

      // Step the sources, with the time taken from the step count as in micromixer_tb
      t = (step + 0.5) * 1.0e-12;
      rf = tone_1 * $sin(2.0 * PI * F_TONE_1 * t) + tone_2 * $sin(2.0 * PI * F_TONE_2 * t);
      lo = $sin(2.0 * PI * F_LO * t);
      #1;
    end
  end

  function automatic bit finite(input real x);
    return x - x == 0.0;
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endfunction

  function automatic real absolute(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real db(input real x);
    return 20.0 * $log10(x);
  endfunction

  function automatic real amplitude_of(input real dbm);
    return $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  // Amplitude of one 10 MHz bin over a window of recorded samples
  function automatic real amplitude(input int first, input int bin);
    real real_part, imaginary_part;
    int index;
    real_part = 0.0;
    imaginary_part = 0.0;
    index = 0;
    for (int n = 0; n < WINDOW; n++) begin
      real_part += record[first + n] * cosine[index];
      imaginary_part -= record[first + n] * sine[index];
      index += bin;
      if (index >= WINDOW) index -= WINDOW;
    end
    return 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / WINDOW;
  endfunction

  // Two tones at one level: IM3 in dB and IIP3 in dBm
  task automatic two_tone(input real dbm, output real im3_db, output real iip3);
    int first;
    real fundamental, im3;
    tone_1 = amplitude_of(dbm);
    tone_2 = tone_1;
    #(SETTLE_PS);
    first = samples;
    #(WINDOW_PS);
    if (samples - first < WINDOW)
      fail($sformatf("window at %.1f ns has %0d samples", $realtime / 1000.0, samples - first));
    fundamental = (amplitude(first, 10) + amplitude(first, 11)) / 2.0;
    im3 = (amplitude(first, 9) + amplitude(first, 12)) / 2.0;
    im3_db = db(im3);
    iip3 = dbm + (db(fundamental) - im3_db) / 2.0;
    $display("iip3_lg_m%0d_dbm = %.3f", $rtoi(-dbm), iip3);
  endtask

  initial begin : run
    real im3_low, im3_high, iip3_low, iip3_high, slope;
    for (int n = 0; n < WINDOW; n++) begin
      cosine[n] = $cos(2.0 * PI * n / WINDOW);
      sine[n] = $sin(2.0 * PI * n / WINDOW);
    end
    $display("micromixer model, two tones in low gain, -35 and -30 dBm per tone");
    $display("low-gain parameters: G1 %.6e, G3 %.6e, K_LO %.6e, R_T %.6e, B3 %.6e, F_IF %.6e", G1, G3, K_LO, R_T, B3, F_IF);

    two_tone(-35.0, im3_low, iip3_low);
    two_tone(-30.0, im3_high, iip3_high);
    slope = (im3_high - im3_low) / 5.0;
    $display("im3_slope_lg = %.3f", slope);
    $display("iip3_lg_dbm = %.3f", iip3_low < iip3_high ? iip3_low : iip3_high);

    // Hold the slope to 3:1 only where the products are small, as micromixer_tb does
    if (2.0 * (-30.0 - iip3_high) > IM3_CUBIC_LIMIT)
      $display("IM3 at -30 dBm per tone is over %.0f dBc, so its slope is not held to 3", IM3_CUBIC_LIMIT);
    else if (!(absolute(slope - 3.0) <= 0.1))
      fail($sformatf("im3_slope_lg is %.3f, limit 3 +- 0.1", slope));
    if (!output_bad) $display("IF output finite at every step");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
