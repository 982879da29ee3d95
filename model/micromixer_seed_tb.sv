// Micromixer model noise seed testbench

`timescale 1ps / 1fs

module micromixer_seed_tb;
  localparam int STEPS = 20000;

  real lo = 1.0;
  logic gain = 1'b1;
  real first_p, first_n, again_p, again_n, other_p, other_n;

  micromixer #(.ADD_NOISE(1), .NOISE_SEED(1)) first (
    .rf(0.0), .lo(lo), .gain(gain), .if_p(first_p), .if_n(first_n)
  );

  micromixer #(.ADD_NOISE(1), .NOISE_SEED(1)) again (
    .rf(0.0), .lo(lo), .gain(gain), .if_p(again_p), .if_n(again_n)
  );

  micromixer #(.ADD_NOISE(1), .NOISE_SEED(2)) other (
    .rf(0.0), .lo(lo), .gain(gain), .if_p(other_p), .if_n(other_n)
  );

  int failures = 0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endfunction

  // Compare the outputs half a step after each model step
  initial begin : compare
    int same, differ;
    real first_power, other_power, first_rms, other_rms;
    same = 0;
    differ = 0;
    first_power = 0.0;
    other_power = 0.0;
    #0.5;
    for (int step = 0; step < STEPS; step++) begin
      if (first_p - first_n == again_p - again_n) same++;
      if (first_p - first_n != other_p - other_n) differ++;
      first_power += (first_p - first_n) ** 2;
      other_power += (other_p - other_n) ** 2;
      #1;
    end

    // Report the counts and the noise of each seed
    first_rms = $sqrt(first_power / STEPS);
    other_rms = $sqrt(other_power / STEPS);
    $display("same_seed_equal_steps = %0d of %0d", same, STEPS);
    $display("other_seed_unequal_steps = %0d of %0d", differ, STEPS);
    $display("noise_rms_seed_1_uv = %.3f", first_rms * 1.0e6);
    $display("noise_rms_seed_2_uv = %.3f", other_rms * 1.0e6);
    if (same != STEPS)
      fail($sformatf("two instances with seed 1 differ at %0d of %0d steps", STEPS - same, STEPS));

    // Every step but the first, before the model has stepped, must differ
    if (differ < STEPS - 1)
      fail($sformatf("seeds 1 and 2 give the same output at %0d of %0d steps", STEPS - differ, STEPS));
    if (!(first_rms > 0.0 && other_rms > 0.0))
      fail("an instance with noise gives no noise");
    if (!(first_rms < 2.0 * other_rms && other_rms < 2.0 * first_rms))
      fail($sformatf("the two seeds give %.3f and %.3f uV rms", first_rms * 1.0e6, other_rms * 1.0e6));

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
