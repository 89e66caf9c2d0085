// Temperature sweep of the hemcurve_ref model for the model bench.
module hemcurve_ref_sweep;
  timeunit 1ns;
  timeprecision 1ps;

  `include "hemcurve_ref_params.svh"

  real        vdd = 0.0;
  real        temp_c = 0.0;
  logic [5:0] ptat_code;
  logic       comp_sign;
  logic [3:0] comp_code;
  real        vref;
  logic       flag;

  hemcurve_ref #(
    .RU25(RU25), .RTC1(RTC1), .RTC2(RTC2), .N_R0(N_R0), .N_R1B(N_R1B), .N_R3(N_R3),
    .VG0(VG0), .VBE25(VBE25), .ETA(ETA), .NF(NF), .TNF(TNF), .DENSITY(DENSITY),
    .DVBE_E0(DVBE_E0), .DVBE_E1(DVBE_E1), .DVBE_LEAK(DVBE_LEAK), .EA_LEAK(EA_LEAK),
    .K_BASE(K_BASE), .K_OUT(K_OUT), .K_PT(K_PT), .IPT_LEAK(IPT_LEAK), .K_LSB(K_LSB),
    .K_QK(K_QK), .K_SRC(K_SRC), .KNEE_SOFT(KNEE_SOFT), .K_KLSB(K_KLSB), .K_NEG(K_NEG),
    .DVREF_DVDD(DVREF_DVDD), .VDD_NOM(VDD_NOM), .VDD_START(VDD_START), .TAU_START(TAU_START)
  ) dut (.*);

  // PLUSARGS
  function automatic string plusarg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text == "") $fatal(1, "missing +%s=", name);
    return text;
  endfunction

  function automatic int code_plusarg(input string name, input int smallest, input int largest);
    string text = plusarg(name);
    int code;
    if ($sscanf(text, "%d", code) != 1 || $sformatf("%0d", code) != text || code < smallest || code > largest)
      $fatal(1, "+%s=%s is not a code from %0d to %0d", name, text, smallest, largest);
    return code;
  endfunction

  function automatic real supply_plusarg();
    string text = plusarg("vdd");
    string rest;
    real volts;
    if ($sscanf(text, "%f%s", volts, rest) != 1) $fatal(1, "+vdd=%s is not a number", text);
    return volts;
  endfunction

  // FLAG WATCH
  bit sweeping = 0;

  always @(flag) if (sweeping) $fatal(1, "flag set at %.9g C", temp_c);

  // SWEEP
  int    fd, signed_comp;
  string out;
  real   settled;

  initial begin
    ptat_code = code_plusarg("ptat", 0, 63);
    signed_comp = code_plusarg("comp", -15, 15);  // the signed knee code
    comp_sign = signed_comp < 0;
    comp_code = signed_comp < 0 ? -signed_comp : signed_comp;
    out = plusarg("out");

    // A supply below VDD_START holds the output at 0 V, which would pass as a flat curve.
    vdd = supply_plusarg();
    if (!(vdd >= VDD_START)) $fatal(1, "+vdd=%.9g is below VDD_START (%.9g V)", vdd, VDD_START);
    #1 if (flag !== 1'b0) $fatal(1, "flag set at +vdd=%.9g", vdd);
    sweeping = 1;

    #(30 * TAU_START * 1e9);
    settled = vref;
    #(TAU_START * 1e9);
    if (vref != settled) $fatal(1, "output has not settled after 30 TAU_START");

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    $fdisplay(fd, "temp_c,vref_v");
    for (int celsius = 0; celsius <= 110; celsius += 5) begin
      temp_c = celsius;
      #10;
      if (flag !== 1'b0 || vref != vref) $fatal(1, "flag set at %0d C", celsius);
      $fdisplay(fd, "%0d,%.9g", celsius, vref);
    end
    $fclose(fd);
    $display("hemcurve_ref_sweep wrote %s", out);
    $finish;
  end
endmodule
