// alrslope real-number model

`timescale 1ns/1ps

module alr_model (
  input  logic       clk,
  input  logic       pd,
  input  logic       start,
  input  real        cx,
  input  real        cr,
  input  real        vr,
  input  real        vcm,
  output logic [5:0] code,
  output logic       ovf,
  output logic       done
);

  // Swing at which ota_gain_top and y_leak are given
  localparam real SWING_TOP = 0.56;

  real c1, c2;
  real ota_gain_vcm, ota_gain_top;
  real q_inj, y_leak;
  real cmp_offset, cmp_delay;

  // Integrator state
  // q is C2's charge, so OUT sits q/C2 above VCM at the end of phi2 and Y
  // sits q/C2 below VCM during phi1.
  real  q = 0.0;
  real  out, y, sum;
  real  swing = 0.0;
  logic cmp = 1'b0;
  logic hold, rst, acc, exa, exb;
  logic hold_phi2 = 1'b1, rst_phi2 = 1'b0, acc_phi2 = 1'b0, exa_phi2 = 1'b0, exb_phi2 = 1'b0;

  alr_ctrl ctrl (
    .clk, .pd, .start, .cmp,
    .hold, .rst, .acc, .exa, .exb,
    .code, .ovf, .done
  );

  // Read the parameter file
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "alr_model: no +params=FILE");
    read_params(path);
  end

  // OTA gain at a given swing above VCM
  // 1/A is interpolated, so the summing node's error OUT/A follows OUT even
  // when one of the gains is far higher than the other.
  function automatic real ota_gain(input real swing_now);
    real fraction;
    fraction = swing_now / SWING_TOP;
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return 1.0 / ((1.0 - fraction) / ota_gain_vcm + fraction / ota_gain_top);
  endfunction

  // Latch the modes for phi2
  // The phase generator's latches pass the controller's outputs only while
  // phi1 is high, so the modes at CLK's falling edge rule the whole phi2.
  always @(negedge clk) begin
    hold_phi2 = hold;
    rst_phi2  = rst;
    acc_phi2  = acc;
    exa_phi2  = exa;
    exb_phi2  = exb;
    if (!pd) integrate_cycle();
  end

  // Strobe the comparator at the end of phi2
  // It compares OUT with its level in phi1, where the preamp auto-zeroes.
  always @(posedge clk) begin
    if (!pd) cmp <= #(cmp_delay * 1.0e9) (swing > cmp_offset);
    swing = 0.0;
  end

  // Hold OUT at VCM in power-down
  always @(posedge pd) begin
    q         = 0.0;
    swing     = 0.0;
    hold_phi2 = 1'b1;
    cmp      <= 1'b0;
  end

  // Probe OUT, Y and the summing node
  always @* begin
    out = vcm + swing;
    sum = vcm - swing / ota_gain(swing);
    y   = clk ? vcm - q / c2 : sum;
  end

  // One phi1 then one phi2 of the integrator
  task automatic integrate_cycle();
    real q_in, q_next, cs, gain;

    if (hold_phi2 || rst_phi2) begin
      q     = 0.0;
      swing = 0.0;
      return;
    end

    // Lose charge from the floating Y in phi1
    q = q - y_leak * (q / c2) / SWING_TOP;

    // Move the drive plates in phi2
    q_in = q_inj;
    if (acc_phi2) q_in += (cx - cr) * vr;
    if (exa_phi2) q_in -= 0.5 * c1 * vr;
    if (exb_phi2) q_in -= 0.5 * c1 * vr;

    // Settle with the summing node OUT/A below VCM
    // The capacitors on the summing node take cs * OUT/A from C2, and A
    // depends on OUT, so the solution is iterated.
    cs     = cx + cr + c1;
    q_next = q + q_in;
    for (int i = 0; i < 4; i++) begin
      gain   = ota_gain(q_next / c2);
      q_next = (q + q_in) / (1.0 + cs / (c2 * (gain + 1.0)));
    end
    q     = q_next;
    swing = q / c2 * gain / (gain + 1.0);
  endtask

  // Parameter file: one "name value" pair a line, '#' starts a comment
  task automatic read_params(input string path);
    int    fd, line_number, count;
    string line, name, text, extra;
    real   value;
    int    index;
    bit    seen [8];
    string names [8];

    names = '{"c1", "c2", "ota_gain_vcm", "ota_gain_top",
              "q_inj", "y_leak", "cmp_offset", "cmp_delay"};
    foreach (seen[i]) seen[i] = 1'b0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "alr_model: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      line = strip_comment(line);
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count != 2 || !is_number(text))
        $fatal(1, "alr_model: %s line %0d: expected 'name value': %s", path, line_number, line);
      index = -1;
      foreach (names[i])
        if (names[i] == name) index = i;
      if (index < 0)
        $fatal(1, "alr_model: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "alr_model: %s line %0d: %s given twice", path, line_number, name);
      seen[index] = 1'b1;
      void'($sscanf(text, "%f", value));
      case (index)
        0: c1           = value;
        1: c2           = value;
        2: ota_gain_vcm = value;
        3: ota_gain_top = value;
        4: q_inj        = value;
        5: y_leak       = value;
        6: cmp_offset   = value;
        7: cmp_delay    = value;
      endcase
    end
    $fclose(fd);

    // Check that every parameter was given and can be used
    foreach (names[i])
      if (!seen[i]) $fatal(1, "alr_model: %s: %s missing", path, names[i]);
    if (c1 <= 0.0 || c2 <= 0.0)
      $fatal(1, "alr_model: %s: c1 and c2 must be positive", path);
    if (ota_gain_vcm <= 0.0 || ota_gain_top <= 0.0)
      $fatal(1, "alr_model: %s: OTA gains must be positive", path);
    if (cmp_delay < 0.0)
      $fatal(1, "alr_model: %s: cmp_delay must not be negative", path);
  endtask

  // A line of a parameter or input file without its '#' comment
  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // Decimal number with an optional exponent
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

endmodule
