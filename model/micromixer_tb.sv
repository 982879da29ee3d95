// Micromixer model testbench

`timescale 1ps / 1fs

module micromixer_tb;
  import micromixer_params::*;

  localparam real PI = 3.14159265358979324;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real F_LO = 3.9e9;
  localparam real F_TONE_1 = 4.0e9;
  localparam real F_TONE_2 = 4.01e9;
  localparam real F_IMAGE = 1.5e9;

  // Sources step every 1 ps, outputs are averaged over 25 ps, windows are 100 ns
  localparam int DECIMATION = 25;
  localparam real SAMPLE = 25.0e-12;
  localparam int WINDOW = 4000;
  localparam real WINDOW_TIME = WINDOW * SAMPLE;
  localparam real BIN = 1.0 / WINDOW_TIME;
  localparam int SETTLE_PS = 10000;
  localparam int WINDOW_PS = 100000;
  localparam int RECORD = 48000;

  // Noise windows per mode, each by an FFT, and the bins averaged up to 3 GHz
  localparam int NOISE_WINDOWS = 5;
  localparam int FFT_BITS = 12;
  localparam int FFT = 1 << FFT_BITS;
  localparam real FFT_TIME = FFT * SAMPLE;
  localparam int NOISE_BINS = 307;
  localparam int NOISE_SEED = 17;

  // Single-tone sweep per mode in 2 dB steps, each held for two IF periods so that every window starts
  // at the same IF phase: 10 ns to settle, then one period
  localparam int SWEEP_FIRST = -30;
  localparam int SWEEP_LAST = 6;
  localparam int SWEEP_SETTLE_PS = 10000;
  localparam int SWEEP_WINDOW = 400;
  localparam real STEP_LIMIT = -1.0;
  localparam real PHASE_LIMIT = 5.0;
  localparam real IM3_CUBIC_LIMIT = -40.0;

  real tone_1 = 0.0, tone_2 = 0.0, sweep_tone = 0.0;
  real rf, lo, sweep_rf;
  logic gain, noise_gain, sweep_gain;
  real if_p, if_n, noise_if_p, noise_if_n, sweep_if_p, sweep_if_n;

  micromixer #(.ADD_NOISE(0)) mixer (
    .rf(rf), .lo(lo), .gain(gain), .if_p(if_p), .if_n(if_n)
  );

  micromixer #(.ADD_NOISE(1), .NOISE_SEED(NOISE_SEED)) noisy (
    .rf(0.0), .lo(lo), .gain(noise_gain), .if_p(noise_if_p), .if_n(noise_if_n)
  );

  micromixer #(.ADD_NOISE(0)) sweeper (
    .rf(sweep_rf), .lo(lo), .gain(sweep_gain), .if_p(sweep_if_p), .if_n(sweep_if_n)
  );

  int failures = 0;
  int samples = 0;
  real mixer_record[RECORD];
  real noisy_record[RECORD];
  real sweep_record[RECORD];
  real cosine[WINDOW], sine[WINDOW];
  real fft_cosine[FFT / 2], fft_sine[FFT / 2], fft_real[FFT], fft_imaginary[FFT];
  int reversed[FFT];
  bit output_bad = 0;

  // Drive the sources, check and record the outputs
  // The loop runs half a step after the model so that neither reads a value being written.
  initial begin : sources
    real t, mixer_sum, noisy_sum, sweep_sum;
    mixer_sum = 0.0;
    noisy_sum = 0.0;
    sweep_sum = 0.0;
    rf = 0.0;
    sweep_rf = 0.0;
    lo = 0.0;
    #0.5;
    for (int step = 0; ; step++) begin
      // Check the outputs, reporting the first bad step only
      if (!output_bad && !(finite(if_p) && finite(if_n) && finite(noise_if_p) && finite(noise_if_n)
                           && finite(sweep_if_p) && finite(sweep_if_n))) begin
        output_bad = 1;
        fail($sformatf("IF output not finite at %.3f ns: if_p %f, if_n %f, noisy if_p %f, if_n %f, sweep if_p %f, if_n %f",
                       $realtime / 1000.0, if_p, if_n, noise_if_p, noise_if_n, sweep_if_p, sweep_if_n));
      end

      // Average before recording, so that products near multiples of 40 GHz do not alias onto IF
      mixer_sum += if_p - if_n;
      noisy_sum += noise_if_p - noise_if_n;
      sweep_sum += sweep_if_p - sweep_if_n;
      if (step % DECIMATION == DECIMATION - 1 && samples < RECORD) begin
        mixer_record[samples] = mixer_sum / DECIMATION;
        noisy_record[samples] = noisy_sum / DECIMATION;
        sweep_record[samples] = sweep_sum / DECIMATION;
        mixer_sum = 0.0;
        noisy_sum = 0.0;
        sweep_sum = 0.0;
        samples++;
      end

      // Step the sources
      // The time is taken from the step count, because Verilator rounds $realtime to whole
      // picoseconds inside an expression.
      t = (step + 0.5) * 1.0e-12;
      rf = tone_1 * $sin(2.0 * PI * F_TONE_1 * t) + tone_2 * $sin(2.0 * PI * F_TONE_2 * t);
      sweep_rf = sweep_tone * $sin(2.0 * PI * F_TONE_1 * t);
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
  function automatic real amplitude(input bit from_noisy, input int first, input int bin);
    real x, real_part, imaginary_part;
    int index;
    real_part = 0.0;
    imaginary_part = 0.0;
    index = 0;
    for (int n = 0; n < WINDOW; n++) begin
      x = from_noisy ? noisy_record[first + n] : mixer_record[first + n];
      real_part += x * cosine[index];
      imaginary_part -= x * sine[index];
      index += bin;
      if (index >= WINDOW) index -= WINDOW;
    end
    return 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / WINDOW;
  endfunction

  // Expected magnitude of the image filter and the IF pole
  function automatic real response(input real f, input bit high);
    real f_if;
    f_if = high ? F_IF_HG : F_IF_LG;
    return 1.0 / $sqrt((1.0 + (f / F_IMAGE) ** 4) * (1.0 + (f / f_if) ** 2));
  endfunction

  // Magnitude of the average taken before recording
  function automatic real averaging(input real f);
    return $sin(PI * f * SAMPLE) / (DECIMATION * $sin(PI * f * SAMPLE / DECIMATION));
  endfunction

  function automatic real expected_cg(input bit high);
    if (high) return db(2.0 / PI * K_LO_HG * G1_HG * R_T_HG * response(100.0e6, 1));
    else return db(2.0 / PI * K_LO_LG * G1_LG * R_T_LG * response(100.0e6, 0));
  endfunction

  // Settle, then record one window and return its first sample
  task automatic take_window(output int first);
    #(SETTLE_PS);
    first = samples;
    #(WINDOW_PS);
    if (samples - first < WINDOW)
      fail($sformatf("window at %.1f ns has %0d samples", $realtime / 1000.0, samples - first));
  endtask

  // Single tone at -40 dBm, conversion gain of the mode now selected
  task automatic single_tone(input string name, input real limit, output real cg);
    int first;
    real expected;
    tone_1 = amplitude_of(-40.0);
    tone_2 = 0.0;
    take_window(first);
    cg = db(amplitude(0, first, 10) / tone_1);
    expected = expected_cg(gain);
    $display("%s = %.3f", name, cg);
    if (!(absolute(cg - expected) <= limit))
      fail($sformatf("%s is %.3f dB against %.3f dB expected, limit %.1f dB", name, cg, expected, limit));
  endtask

  // Two tones at one level: fundamental and IM3 in dB, IIP3 in dBm
  task automatic two_tone(input string mode, input real dbm, input string spectrum,
                         output real im3_db, output real iip3);
    int first, file;
    real fundamental, im3;
    tone_1 = amplitude_of(dbm);
    tone_2 = tone_1;
    take_window(first);
    fundamental = (amplitude(0, first, 10) + amplitude(0, first, 11)) / 2.0;
    im3 = (amplitude(0, first, 9) + amplitude(0, first, 12)) / 2.0;
    im3_db = db(im3);
    iip3 = dbm + (db(fundamental) - im3_db) / 2.0;
    $display("iip3_%s_m%0d_dbm = %.3f", mode, $rtoi(-dbm), iip3);

    // Write the spectrum when asked
    if (spectrum != "") begin
      file = $fopen(spectrum, "w");
      if (file == 0) begin
        fail($sformatf("cannot write the spectrum to %s", spectrum));
      end else begin
        for (int bin = 1; bin <= 40; bin++)
          $fdisplay(file, "%.6e %.3f", bin * BIN, db(amplitude(0, first, bin) + 1.0e-30));
        $fclose(file);
        $display("spectrum written to %s", spectrum);
      end
    end
  endtask

  // IM3 slope and IIP3 of one mode, the worse of -35 and -30 dBm per tone
  task automatic intercept(input bit high, input string spectrum);
    string mode, title;
    real im3_low, im3_high, iip3_low, iip3_high, slope, relative;
    mode = high ? "hg" : "lg";
    title = high ? "high gain" : "low gain";
    gain = high;
    $display("two tones, %s, -35 and -30 dBm per tone", title);
    two_tone(mode, -35.0, "", im3_low, iip3_low);
    two_tone(mode, -30.0, spectrum, im3_high, iip3_high);
    slope = (im3_high - im3_low) / 5.0;
    $display("im3_slope_%s = %.3f", mode, slope);
    $display("iip3_%s_dbm = %.3f", mode, iip3_low < iip3_high ? iip3_low : iip3_high);

    // Hold the slope to 3:1 only where the products are small
    // The tanh forms add a fifth order that bends the slope by about 8 times the IM3 ratio, 0.1 at -38 dBc.
    relative = 2.0 * (-30.0 - iip3_high);
    if (relative > IM3_CUBIC_LIMIT)
      $display("IM3 at -30 dBm per tone is %.1f dBc, over %.0f dBc, so its slope is not held to 3", relative, IM3_CUBIC_LIMIT);
    else if (!(absolute(slope - 3.0) <= 0.1))
      fail($sformatf("im3_slope_%s is %.3f, limit 3 +- 0.1", mode, slope));
  endtask

  // Phasor of the 100 MHz IF tone over one IF period of the sweep's record
  task automatic sweep_phasor(input int first, output real size, output real degrees);
    real real_part, imaginary_part;
    int index, stride;
    real_part = 0.0;
    imaginary_part = 0.0;
    index = 0;
    stride = WINDOW / SWEEP_WINDOW;
    for (int n = 0; n < SWEEP_WINDOW; n++) begin
      real_part += sweep_record[first + n] * cosine[index];
      imaginary_part -= sweep_record[first + n] * sine[index];
      index += stride;
    end
    size = 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / SWEEP_WINDOW;
    degrees = $atan2(imaginary_part, real_part) * 180.0 / PI;
  endtask

  // Name of a level in dBm as the figures spell it: m10 for -10, p2 for +2
  function automatic string level_name(input int dbm);
    if (dbm < 0) return $sformatf("m%0d", -dbm);
    if (dbm > 0) return $sformatf("p%0d", dbm);
    return "0";
  endfunction

  // Single tone from -30 to +6 dBm: the IF amplitude must never fall by more than 1 dB a step,
  // and its phase must stay within 5 deg of the first level's
  task automatic sweep(input bit high);
    string mode, title;
    int first;
    real size, degrees, last_size, first_degrees, step, step_min, turn, turn_max;
    mode = high ? "hg" : "lg";
    title = high ? "high gain" : "low gain";
    sweep_gain = high;
    $display("single tone sweep, %s, %0d to %0d dBm", title, SWEEP_FIRST, SWEEP_LAST);
    step_min = 1.0e9;
    turn_max = 0.0;
    for (int dbm = SWEEP_FIRST; dbm <= SWEEP_LAST; dbm += 2) begin
      sweep_tone = amplitude_of(dbm);
      #(SWEEP_SETTLE_PS);
      first = samples;
      #(SWEEP_WINDOW * DECIMATION);
      if (samples - first < SWEEP_WINDOW)
        fail($sformatf("sweep window at %.1f ns has %0d samples", $realtime / 1000.0, samples - first));
      sweep_phasor(first, size, degrees);
      $display("sweep_%s_%s_db = %.4f", mode, level_name(dbm), db(size / sweep_tone));
      $display("sweep_%s_%s_deg = %.3f", mode, level_name(dbm), degrees);
      if (dbm == SWEEP_FIRST) begin
        first_degrees = degrees;
      end else begin
        step = db(size / last_size);
        turn = absolute(degrees - first_degrees);
        if (turn > 180.0) turn = 360.0 - turn;
        if (step < step_min) step_min = step;
        if (turn > turn_max) turn_max = turn;
        if (!(step >= STEP_LIMIT))
          fail($sformatf("sweep %s: the IF tone falls %.3f dB from %0d to %0d dBm, limit %.1f dB",
                         mode, -step, dbm - 2, dbm, -STEP_LIMIT));
        if (!(turn <= PHASE_LIMIT))
          fail($sformatf("sweep %s: the IF phase turns %.2f deg at %0d dBm, limit %.1f deg", mode, turn, dbm, PHASE_LIMIT));
      end
      last_size = size;
    end
    $display("sweep_step_min_%s_db = %.4f", mode, step_min);
    $display("sweep_phase_turn_%s_deg = %.3f", mode, turn_max);
  endtask

  // Transform one window of the noisy record in place, radix 2
  function automatic void transform(input int first);
    int a, b, half, stride;
    real twiddle_real, twiddle_imaginary, product_real, product_imaginary;
    // Load in bit-reversed order
    for (int n = 0; n < FFT; n++) begin
      fft_real[reversed[n]] = noisy_record[first + n];
      fft_imaginary[reversed[n]] = 0.0;
    end
    // Combine pairs of ever larger transforms
    for (int size = 2; size <= FFT; size *= 2) begin
      half = size / 2;
      stride = FFT / size;
      for (int start = 0; start < FFT; start += size) begin
        for (int k = 0; k < half; k++) begin
          a = start + k;
          b = a + half;
          twiddle_real = fft_cosine[k * stride];
          twiddle_imaginary = -fft_sine[k * stride];
          product_real = twiddle_real * fft_real[b] - twiddle_imaginary * fft_imaginary[b];
          product_imaginary = twiddle_real * fft_imaginary[b] + twiddle_imaginary * fft_real[b];
          fft_real[b] = fft_real[a] - product_real;
          fft_imaginary[b] = fft_imaginary[a] - product_imaginary;
          fft_real[a] += product_real;
          fft_imaginary[a] += product_imaginary;
        end
      end
    end
  endfunction

  // Output noise density of one mode, each bin divided by the response's shape
  task automatic noise_density(input bit high, output real density);
    int first;
    real a, shape, reference;
    noise_gain = high;
    #(SETTLE_PS);
    first = samples;
    #(NOISE_WINDOWS * FFT_TIME * 1.0e12);
    density = 0.0;
    reference = response(100.0e6, high) * averaging(100.0e6);
    for (int window = 0; window < NOISE_WINDOWS; window++) begin
      transform(first + window * FFT);
      for (int bin = 1; bin <= NOISE_BINS; bin++) begin
        a = 2.0 * $sqrt(fft_real[bin] ** 2 + fft_imaginary[bin] ** 2) / FFT;
        shape = response(bin / FFT_TIME, high) * averaging(bin / FFT_TIME) / reference;
        density += a ** 2 * FFT_TIME / 2.0 / shape ** 2;
      end
    end
    density /= NOISE_WINDOWS * NOISE_BINS;
  endtask

  // Refer the density to the input through the conversion gain, counting both sidebands
  function automatic void check_noise_figure(input bit high, input real density, input real cg);
    string name;
    real source, nf, expected;
    name = high ? "nf_dsb_hg_db" : "nf_dsb_lg_db";
    expected = high ? NF_DSB_HG : NF_DSB_LG;
    source = BOLTZMANN * 290.0 * 50.0;
    nf = 10.0 * $log10(density / 10.0 ** (cg / 10.0) / (2.0 * source) + PI ** 2 / 8.0);
    $display("%s = %.3f", name, nf);
    if (!(absolute(nf - expected) <= 0.5))
      fail($sformatf("%s is %.3f dB against %.3f dB, limit 0.5 dB", name, nf, expected));
  endfunction

  // Results handed from the three processes to the report
  real cg_hg, cg_lg, density_hg, density_lg;
  bit tones_done = 0, noise_done = 0, sweep_done = 0;
  string spectrum;

  // Fill the transform tables before the first window closes
  initial begin : tables
    for (int n = 0; n < WINDOW; n++) begin
      cosine[n] = $cos(2.0 * PI * n / WINDOW);
      sine[n] = $sin(2.0 * PI * n / WINDOW);
    end
    for (int n = 0; n < FFT / 2; n++) begin
      fft_cosine[n] = $cos(2.0 * PI * n / FFT);
      fft_sine[n] = $sin(2.0 * PI * n / FFT);
    end
    for (int n = 0; n < FFT; n++) begin
      reversed[n] = 0;
      for (int bit_index = 0; bit_index < FFT_BITS; bit_index++)
        if ((n & (1 << bit_index)) != 0) reversed[n] |= 1 << (FFT_BITS - 1 - bit_index);
    end
    if (!$value$plusargs("spectrum=%s", spectrum)) spectrum = "";
    $display("micromixer model, corner %s", CORNER);
  end

  // Conversion gain in both modes, GAIN changed both ways, then two tones
  // The three processes below run side by side, each on its own instance, and Verilator's fork
  // support failed to compile them as one fork-join.
  initial begin : tones
    real cg_return;
    $display("single tone, high gain");
    gain = 1;
    single_tone("cg_hg_db", 0.1, cg_hg);
    $display("single tone, GAIN from high to low");
    gain = 0;
    single_tone("cg_lg_db", 0.1, cg_lg);
    $display("single tone, GAIN from low to high");
    gain = 1;
    single_tone("cg_hg_return_db", 0.2, cg_return);

    intercept(0, spectrum);
    intercept(1, "");
    tones_done = 1;
  end

  // Noise in both modes, with no RF input
  initial begin : noise
    noise_density(1, density_hg);
    noise_density(0, density_lg);
    noise_done = 1;
  end

  // Compression sweep in both modes
  initial begin : sweeps
    sweep(1);
    sweep(0);
    sweep_done = 1;
  end

  initial begin : report
    wait (tones_done && noise_done && sweep_done);
    $display("noise with no RF input, %0d bins in each mode", NOISE_WINDOWS * NOISE_BINS);
    check_noise_figure(1, density_hg, cg_hg);
    check_noise_figure(0, density_lg, cg_lg);
    if (!output_bad) $display("IF outputs finite at every step");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
