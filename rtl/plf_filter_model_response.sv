// Response of plf_filter_model to small sines at one setting, written as an .ac record.
`timescale 1ns / 1ps

module plf_filter_model_response;

  localparam real STEP = 10.0;         // ns, the model's default
  localparam real PI = 3.14159265358979;
  localparam real BIAS = 400e-9;       // A, the input bias
  localparam real AMPLITUDE = 1e-9;    // A peak of each sine
  localparam int  SAMPLES = 512;       // DFT points over the window
  localparam real WAKE = 1000.0;       // ns, fall of pd

  // TONES
  // Multiples of f0, about fc / 16, so the window of one f0 period holds whole periods of
  // all. The lowest is within 6 degrees of the DC phase, the rest are dense around fc.
  // Icarus takes no unpacked array parameter, so the multiples are a variable.
  localparam int TONES = 17;
  int multiple [TONES] = '{1, 2, 4, 8, 12, 13, 14, 15, 16, 17, 18, 19, 20, 22, 24, 28, 32};

  logic       pd = 1'b1;
  logic       pre = 1'b0;
  logic [4:0] code;
  logic       range;
  real        iin = BIAS;
  real        iout;

  plf_filter_model #(.STEP(STEP)) dut (
    .pd(pd), .pre(pre), .code(code), .range(range), .iin(iin), .iout(iout)
  );

  // SETTING
  int    code_value, range_value;
  real   fc, window, settle, f0;
  real   precharge;                    // length of pre, given in s and held in ns
  int    spacing;
  string path;

  initial begin
    if (!$value$plusargs("code=%d", code_value) || !$value$plusargs("range=%d", range_value) ||
        !$value$plusargs("fc=%f", fc) || !$value$plusargs("precharge=%f", precharge) ||
        !$value$plusargs("response=%s", path))
      $fatal(1, "usage: vvp -n BENCH +model_parameters=FILE +code=N +range=R +fc=HZ +precharge=S +response=FILE");
    if (code_value < 0 || code_value > 31 || range_value < 0 || range_value > 1 || fc <= 0 || precharge <= 0)
      $fatal(1, "plf_filter_model_response: code %0d, range %0d, fc %g or precharge %g out of range",
             code_value, range_value, fc, precharge);
    precharge = STEP * $ceil(precharge * 1e9 / STEP);
    code = code_value[4:0];
    range = range_value[0];
    // window of 16 / fc, a whole number of steps between samples
    spacing = $rtoi($ceil(16.0 / fc / (SAMPLES * STEP * 1e-9)));
    window = SAMPLES * spacing * STEP;
    f0 = 1e9 / window;
    // 5 / fc leaves e^-20 of the release transient at Q = 0.8
    settle = STEP * $ceil(5.0e9 / fc / STEP);
  end

  // WAKE-UP
  initial begin
    #(WAKE);
    pd = 1'b0;
    pre = 1'b1;
    #(precharge);
    pre = 1'b0;
  end

  // STIMULUS AND DFT
  // The bench acts half a step after the model's edges: it reads iout as the model left it
  // and sets iin for the model's next steps. The sum of sines is taken at the middle of the
  // HOLD steps that it is held for, which keeps its phase and costs far fewer $sin calls;
  // the hold lowers a tone at 2 fc by 1e-4 at most.
  localparam int HOLD = 10;
  real sum_real [TONES];
  real sum_imaginary [TONES];
  real sample_time, omega, input_sum;
  int  step_index, first, taken;

  initial begin
    #(STEP / 2);
    foreach (sum_real[n]) begin
      sum_real[n] = 0.0;
      sum_imaginary[n] = 0.0;
    end
    taken = 0;
    step_index = 0;
    first = $rtoi((WAKE + precharge + settle) / STEP);
    forever begin
      // SAMPLE
      // iout is the model's value at the edge of step step_index, half a step back.
      if (step_index >= first && (step_index - first) % spacing == 0) begin
        sample_time = step_index * STEP * 1e-9;
        for (int n = 0; n < TONES; n++) begin
          omega = 2.0 * PI * multiple[n] * f0;
          sum_real[n] += iout * $cos(omega * sample_time);
          sum_imaginary[n] -= iout * $sin(omega * sample_time);
        end
        taken++;
        if (taken == SAMPLES) begin
          write_response();
          $finish;
        end
      end
      // STIMULUS
      if (step_index % HOLD == 0) begin
        input_sum = 0.0;
        for (int n = 0; n < TONES; n++)
          input_sum += $sin(2.0 * PI * multiple[n] * f0 * (step_index + HOLD / 2.0) * STEP * 1e-9);
        iin = BIAS + AMPLITUDE * input_sum;
      end
      step_index++;
      #(STEP);
    end
  end

  // RECORD
  // Each tone's output phasor over its input phasor, -j A for A sin(omega t).
  task automatic write_response();
    int  channel;
    real y_real, y_imaginary;
    channel = $fopen(path, "w");
    if (channel == 0) $fatal(1, "plf_filter_model_response: cannot write %s", path);
    $fdisplay(channel, " frequency       real            imaginary");
    for (int n = 0; n < TONES; n++) begin
      y_real = 2.0 * sum_real[n] / SAMPLES;
      y_imaginary = 2.0 * sum_imaginary[n] / SAMPLES;
      $fdisplay(channel, " %.8e %.8e %.8e", multiple[n] * f0, -y_imaginary / AMPLITUDE, y_real / AMPLITUDE);
    end
    $fclose(channel);
    $display("plf_filter_model_response: %0d tones from %.6g Hz written to %s", TONES, f0, path);
  endtask

endmodule
