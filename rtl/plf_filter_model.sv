// Real-number model of plf_filter, the state equations (13a) to (13c) in the capacitor currents.
`timescale 1ns / 1ps

module plf_filter_model #(
  parameter real STEP = 10.0,                           // ns, fixed integration step
  parameter      PARAMETERS = "plf_filter_model.par"    // overridden by +model_parameters=FILE
) (
  input  logic       pd,      // power-down, high = off
  input  logic       pre,     // precharge
  input  logic [4:0] code,
  input  logic       range,   // 1 = high range
  input  real        iin,     // input current, A, bias plus signal
  output real        iout     // output current, A
);

  localparam real PI = 3.14159265358979;
  localparam real FLOOR = 1e-15;  // A, the state currents are exponentials and stay positive

  // PARAMETERS
  // Tables are indexed by range (0 low, 1 high) and code. Each comes from a block run at the
  // corner that wrote the file.
  real current        [0:1][0:31];  // I, A, the DAC's copy of 4 I over four
  real fc_per_current [0:1][0:31];  // Hz/A, plf_core alone, 1 / (2 pi C m V_T) with the loading
  real quality        [0:1][0:31];  // Q of plf_core alone at the DAC's I_Q
  real gain           [0:1][0:31];  // I_C1 / I_in at low frequency, plf_core alone
  real precharge      [0:1][0:31];  // state current over I with C1 and C2 at the precharge level
  real start_delay    [0:1];        // s, from the fall of pd until the copies of I are within 2%
  real mirror_gain;                 // iout / I_C1, plf_outmirror
  real mirror_pole;                 // Hz, plf_outmirror's phase lag as one pole
  bit  loaded = 1'b0;

  // READING
  // One "name value" a line, # starts a comment. A name that is unknown, given twice or
  // missing stops the simulation, so a garbled file never runs. Each parameter has a slot:
  // five tables of 64, then the two delays and the mirror's gain and pole.
  localparam int SLOTS = 5 * 64 + 4;
  bit given [0:SLOTS - 1];

  // Icarus pads a string literal chosen by ?: to the longer one, so names are set by case.
  task automatic store(input string name, input real value, output int slot);
    string range_name, table_name;
    slot = -1;
    for (int r = 0; r < 2; r++) begin
      range_name = "low";
      if (r == 1) range_name = "high";
      for (int t = 0; t < 5; t++) begin
        case (t)
          0: table_name = "current";
          1: table_name = "fc_per_current";
          2: table_name = "q";
          3: table_name = "gain";
          default: table_name = "precharge";
        endcase
        for (int k = 0; k < 32; k++) begin
          if (name == $sformatf("%s_%s_%0d", table_name, range_name, k)) begin
            slot = t * 64 + r * 32 + k;
            case (t)
              0: current[r][k] = value;
              1: fc_per_current[r][k] = value;
              2: quality[r][k] = value;
              3: gain[r][k] = value;
              default: precharge[r][k] = value;
            endcase
          end
        end
      end
      if (name == {"start_delay_", range_name}) begin
        slot = 320 + r;
        start_delay[r] = value;
      end
    end
    if (name == "mirror_gain") begin
      slot = 322;
      mirror_gain = value;
    end
    if (name == "mirror_pole") begin
      slot = 323;
      mirror_pole = value;
    end
  endtask

  initial begin : read_parameters
    string path, line, name, rest;
    real   value;
    int    channel, fields, row, slot, count;
    path = PARAMETERS;
    void'($value$plusargs("model_parameters=%s", path));
    channel = $fopen(path, "r");
    if (channel == 0) $fatal(1, "plf_filter_model: cannot open %s", path);
    row = 0;
    count = 0;
    while ($fgets(line, channel) > 0) begin
      row++;
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "plf_filter_model: %s line %0d: expected a name and a value", path, row);
      store(name, value, slot);
      if (slot < 0) $fatal(1, "plf_filter_model: %s line %0d: unknown name %s", path, row, name);
      if (given[slot]) $fatal(1, "plf_filter_model: %s line %0d: %s is given twice", path, row, name);
      if (value < 0.0 || (value == 0.0 && slot != 320 && slot != 321))
        $fatal(1, "plf_filter_model: %s line %0d: %s must be above zero", path, row, name);
      given[slot] = 1'b1;
      count++;
    end
    $fclose(channel);
    if (count != SLOTS) $fatal(1, "plf_filter_model: %s holds %0d of the %0d parameters", path, count, SLOTS);
    loaded = 1'b1;
  end

  // STATE
  real i_c1 = 0.0;             // A, state current of C1, I_C1
  real i_c2 = 0.0;             // A, state current of C2, I_C2
  real i_tune, i_q, tau, input_gain, level, delay, lag, d_c1, d_c2;
  real woken = 0.0;            // ns, last fall of pd
  bit  asleep = 1'b0;
  bit  known = 1'b0;

  initial iout = 0.0;

  // TUNING
  // fc = I / (2 pi C m V_T), so C m V_T is the time constant per unit of I. I_Q = I / Q.
  // Icarus gives a wrong $isunknown on a concatenation, so the controls are checked by a
  // reduction XOR.
  always @(code, range, loaded) begin
    known = loaded && (^{code, range}) !== 1'bx;
    if (known) begin
      i_tune = current[range][code];
      tau = 1.0 / (2.0 * PI * fc_per_current[range][code]);
      i_q = i_tune / quality[range][code];
      input_gain = gain[range][code];
      level = precharge[range][code] * i_tune;
      delay = start_delay[range] * 1e9;
      lag = 1.0 - $exp(-2.0 * PI * mirror_pole * STEP * 1e-9);  // exact for a pole of any speed
    end
  end

  // INTEGRATION
  // Forward Euler at a fixed step. iin is read once a step, so a driver that changes it
  // half a step after the model's edges gives the interval's midpoint.
  always begin
    #(STEP);
    if (known && (^{pd, pre}) !== 1'bx) begin
      if (pd) begin
        // POWER-DOWN
        // Capacitors parked at vdda, every state current near zero, output grounded.
        asleep = 1'b1;
        i_c1 = 0.0;
        i_c2 = 0.0;
        iout = 0.0;
      end else begin
        if (asleep) woken = $realtime;
        asleep = 1'b0;
        if (pre) begin
          // PRECHARGE
          // C1 and C2 held at the precharge level with the loops running on their copies,
          // and the output grounded until ready.
          i_c1 = level;
          i_c2 = level;
          iout = 0.0;
        end else if ($realtime - woken < delay) begin
          // BIAS START
          // Released before the copies of I are up: the loops stay off and C1, C2 hold.
          iout = 0.0;
        end else begin
          // STATE EQUATIONS
          d_c1 = (i_tune * i_c2 - i_q * i_c1) / tau;                  // (13a)
          d_c2 = (i_tune * input_gain * iin - i_tune * i_c1) / tau;   // (13b)
          i_c1 = i_c1 + d_c1 * STEP * 1e-9;
          i_c2 = i_c2 + d_c2 * STEP * 1e-9;
          if (i_c1 < FLOOR) i_c1 = FLOOR;
          if (i_c2 < FLOOR) i_c2 = FLOOR;
          // (13c) through the output mirror's pole
          iout = iout + (mirror_gain * i_c1 - iout) * lag;
        end
      end
    end
  end

endmodule
