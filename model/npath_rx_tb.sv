// Testbench for the receiver model: feeds tones and prints their phasors at chosen frequencies.
module npath_rx_tb;

  localparam int MAX_TONES = 4;
  localparam int MAX_BINS = 8;
  localparam int MAX_STEPS = 4096;

  logic clk = 1'b0;
  logic reset = 1'b1;

  real step_s, emf, lo [4];
  real v_rfin, v_node_i, v_node_q, v_out_i, v_out_q;

  // PARAMETERS
  real r_source, c_pad, c_ac, c_rf;
  real sw_slope, sw_vt, sw_vs, sw_c3;
  real c_cm, c_d, g_node;
  real nic_gm, nic_k3, nic_rz, nic_cs;
  real tia_rf, tia_cf, tia_d, tia_r1, tia_w1, tia_r2, tia_w2, tia_k3, tia_vsat;

  // RUN
  real f_lo;
  int steps, settle, window, tones, bin_count;
  real tone_hz [MAX_TONES], tone_emf [MAX_TONES];
  real bin_hz [MAX_BINS];
  real waveform [MAX_STEPS][4];
  string table_file;

  npath_rx_model dut (
      .clk, .reset, .step_s, .emf,
      .lo0(lo[0]), .lo90(lo[1]), .lo180(lo[2]), .lo270(lo[3]),
      .r_source, .c_pad, .c_ac, .c_rf,
      .sw_slope, .sw_vt, .sw_vs, .sw_c3,
      .c_cm, .c_d, .g_node,
      .nic_gm, .nic_k3, .nic_rz, .nic_cs,
      .tia_rf, .tia_cf, .tia_d, .tia_r1, .tia_w1, .tia_r2, .tia_w2, .tia_k3, .tia_vsat,
      .v_rfin, .v_node_i, .v_node_q, .v_out_i, .v_out_q
  );

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s", name);
    return value;
  endfunction

  function automatic int count(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing +%s", name);
    return value;
  endfunction

  task automatic read_table();
    int fd, found;
    fd = $fopen(table_file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", table_file);
    for (int n = 0; n < steps; n++) begin
      found = $fscanf(fd, "%f %f %f %f", waveform[n][0], waveform[n][1], waveform[n][2], waveform[n][3]);
      if (found != 4) $fatal(1, "%s: row %0d is not four numbers", table_file, n);
    end
    $fclose(fd);
  endtask

  task automatic tick();
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  initial begin
    real sum_out_i [MAX_BINS][2], sum_out_q [MAX_BINS][2];
    real sum_rfin [MAX_BINS][2], sum_node_i [MAX_BINS][2], sum_node_q [MAX_BINS][2];
    real t, phase, scale;
    int total;

    r_source = required("r_source");
    c_pad = required("c_pad");
    c_ac = required("c_ac");
    c_rf = required("c_rf");
    sw_slope = required("sw_slope");
    sw_vt = required("sw_vt");
    sw_vs = required("sw_vs");
    sw_c3 = required("sw_c3");
    c_cm = required("c_cm");
    c_d = required("c_d");
    g_node = required("g_node");
    nic_gm = required("nic_gm");
    nic_k3 = required("nic_k3");
    nic_rz = required("nic_rz");
    nic_cs = required("nic_cs");
    tia_rf = required("tia_rf");
    tia_cf = required("tia_cf");
    tia_d = required("tia_d");
    tia_r1 = required("tia_r1");
    tia_w1 = required("tia_w1");
    tia_r2 = required("tia_r2");
    tia_w2 = required("tia_w2");
    tia_k3 = required("tia_k3");
    tia_vsat = required("tia_vsat");

    f_lo = required("f_lo");
    steps = count("steps");
    settle = count("settle");
    window = count("window");
    tones = count("tones");
    bin_count = count("bins");
    if (steps < 16 || steps > MAX_STEPS) $fatal(1, "+steps=%0d out of range", steps);
    if (tones > MAX_TONES || bin_count < 1 || bin_count > MAX_BINS) $fatal(1, "too many tones or bins");
    for (int k = 0; k < tones; k++) begin
      tone_hz[k] = required($sformatf("tone%0d_hz", k));
      tone_emf[k] = required($sformatf("tone%0d_emf", k));
    end
    for (int b = 0; b < bin_count; b++) bin_hz[b] = required($sformatf("bin%0d_hz", b));
    if (!$value$plusargs("lo_table=%s", table_file)) $fatal(1, "missing +lo_table");
    read_table();

    // The step is a whole fraction of the LO period, and the window a whole number of periods
    step_s = 1.0 / (f_lo * steps);
    for (int b = 0; b < bin_count; b++) begin
      for (int c = 0; c < 2; c++) begin
        sum_out_i[b][c] = 0.0;
        sum_out_q[b][c] = 0.0;
        sum_rfin[b][c] = 0.0;
        sum_node_i[b][c] = 0.0;
        sum_node_q[b][c] = 0.0;
      end
    end

    // RESET
    emf = 0.0;
    for (int k = 0; k < 4; k++) lo[k] = waveform[0][k];
    tick();
    reset = 1'b0;

    // RUN
    total = (settle + window) * steps;
    for (int n = 1; n <= total; n++) begin
      t = n * step_s;
      emf = 0.0;
      for (int k = 0; k < tones; k++) emf += tone_emf[k] * $sin(2.0 * 3.14159265358979 * tone_hz[k] * t);
      for (int k = 0; k < 4; k++) lo[k] = waveform[n % steps][k];
      tick();
      if (n > settle * steps) begin
        for (int b = 0; b < bin_count; b++) begin
          phase = 2.0 * 3.14159265358979 * bin_hz[b] * t;
          sum_out_i[b][0] += v_out_i * $cos(phase);
          sum_out_i[b][1] -= v_out_i * $sin(phase);
          sum_out_q[b][0] += v_out_q * $cos(phase);
          sum_out_q[b][1] -= v_out_q * $sin(phase);
          sum_rfin[b][0] += v_rfin * $cos(phase);
          sum_rfin[b][1] -= v_rfin * $sin(phase);
          sum_node_i[b][0] += v_node_i * $cos(phase);
          sum_node_i[b][1] -= v_node_i * $sin(phase);
          sum_node_q[b][0] += v_node_q * $cos(phase);
          sum_node_q[b][1] -= v_node_q * $sin(phase);
        end
      end
    end

    // PHASORS
    // Complex amplitudes, 2/N times the DFT sum, as meas.tones gives them
    scale = 2.0 / (window * steps);
    for (int b = 0; b < bin_count; b++) begin
      $display("bin %0d %.9e out_i %.9e %.9e out_q %.9e %.9e rfin %.9e %.9e node_i %.9e %.9e node_q %.9e %.9e",
               b, bin_hz[b],
               scale * sum_out_i[b][0], scale * sum_out_i[b][1],
               scale * sum_out_q[b][0], scale * sum_out_q[b][1],
               scale * sum_rfin[b][0], scale * sum_rfin[b][1],
               scale * sum_node_i[b][0], scale * sum_node_i[b][1],
               scale * sum_node_q[b][0], scale * sum_node_q[b][1]);
    end
    $finish;
  end

endmodule
