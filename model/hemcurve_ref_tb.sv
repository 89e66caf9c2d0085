// Self-checking testbench for the hemcurve_ref model.
module hemcurve_ref_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real TAU_START = 5.63497e-6; // model defaults (s, V)
  localparam real VDD_START = 0.756;

  real        vdd = 0.0;
  real        temp_c = 25.0;
  logic [5:0] ptat_code = 6'd32;
  logic       comp_sign = 1'b0;
  logic [3:0] comp_code = 4'd8;
  real        vref;
  logic       flag;

  hemcurve_ref dut (.*);

  int  failures = 0;
  real crossed, settled_at, settling, target, previous, knee_off, knee_on, knee_taken;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $error("%s (vref %.9g, flag %b)", what, vref, flag);
    end
  endtask

  task automatic check_flagged(input string what);
    #10 check(flag === 1'b1 && vref != vref, {what, " is not flagged with a NaN output"});
  endtask

  task automatic check_cleared(input string what);
    #10 check(flag === 1'b0 && vref == target, {what, " cleared leaves the flag or the output wrong"});
  endtask

  initial begin
    // SUPPLY RAMP
    // 0 to 1.2 V in 12 us, sampled every 10 ns, crossing VDD_START at 7.56 us.
    crossed = -1.0;
    settled_at = -1.0;
    repeat (1200) begin
      #10 vdd = vdd + 1e-3;
      if (vdd >= VDD_START && crossed < 0.0) crossed = $realtime;
      if (crossed < 0.0) check(vref == 0.0, "output is not held at 0 V below VDD_START");
      if (crossed >= 0.0 && settled_at < 0.0 && vref >= 0.99 * dut.VDC) settled_at = $realtime;
    end
    while ($realtime < crossed + 5 * TAU_START * 1e9) begin
      #10;
      if (settled_at < 0.0 && vref >= 0.99 * dut.VDC) settled_at = $realtime;
    end
    check(vref >= 0.99 * dut.VDC && vref <= dut.VDC, "output is not within 1% of VDC 5 TAU_START after the crossing");
    settling = settled_at > 0.0 ? (settled_at - crossed) * 1e-9 / TAU_START : 1.0 / 0.0;
    check(settling > 4.4 && settling < 4.8,
          $sformatf("1%% settling took %.3f TAU_START, expected near 4.6", settling));
    #(30 * TAU_START * 1e9);
    target = dut.VDC;
    check(vref == target, "output has not settled to VDC");

    // SUPPLY DIP
    vdd = 0.5;
    #10 check(vref == 0.0, "output is not back at 0 V after a dip below VDD_START");
    vdd = 1.2;
    #(TAU_START * 1e9);
    check(vref > 0.62 * target && vref < 0.645 * target, "a new crossing does not start a new relaxation");
    #(30 * TAU_START * 1e9);
    check(vref == target, "output has not settled again");

    // MID CODES AT 25 C
    check(vref >= 0.580 && vref <= 0.620, "mid codes are outside 0.580 to 0.620 V at 25 C");

    // PTAT CODE SWEEP
    ptat_code = 6'd0;
    #10 previous = vref;
    for (int code = 1; code < 64; code++) begin
      ptat_code = code;
      #10 check(vref > previous, $sformatf("vref does not rise from ptat_code %0d to %0d", code - 1, code));
      previous = vref;
    end
    ptat_code = 6'd32;

    // KNEE
    comp_code = 4'd0;
    #10 previous = vref;
    comp_code = 4'd15;
    // The circuit's knee is soft: at 25 C its branch still carries a few nA, under a tenth of an LSB at vref.
    #10 check(vref >= previous && vref - previous < 0.1e-3, "the knee adds 0.1 mV or more at 25 C");
    temp_c = 110.0;
    comp_code = 4'd0;
    #10 knee_off = vref;
    comp_code = 4'd15;
    #10 knee_on = vref;
    check(knee_on - knee_off > 1e-3, "the knee adds less than 1 mV at 110 C");
    comp_sign = 1'b1;
    #10 knee_taken = vref;
    check(knee_taken < knee_off - 1e-3, "comp_sign high does not take the knee current out of vref at 110 C");
    check(knee_off - knee_taken > 0.9 * (knee_on - knee_off) && knee_off - knee_taken < 1.1 * (knee_on - knee_off),
          "the knee taken out differs from the knee added by more than 10%");
    comp_code = 4'd0;
    #10 check(vref == knee_off, "comp_sign high at comp_code 0 moves the output");
    comp_sign = 1'b0;
    temp_c = 25.0;
    comp_code = 4'd8;

    // FLAGS
    #10 check(vref == target, "output has not returned to the mid-code value");
    ptat_code[2] = 1'bx;
    check_flagged("an X on ptat_code[2]");
    ptat_code = 6'd32;
    check_cleared("an X on ptat_code[2]");

    comp_code[1] = 1'bz;
    check_flagged("a Z on comp_code[1]");
    comp_code = 4'd8;
    check_cleared("a Z on comp_code[1]");

    comp_sign = 1'bx;
    check_flagged("an X on comp_sign");
    comp_sign = 1'b0;
    check_cleared("an X on comp_sign");

    temp_c = 120.0;
    check_flagged("temp_c at 120 C");
    temp_c = 25.0;
    check_cleared("temp_c at 120 C");
    temp_c = -5.0;
    check_flagged("temp_c at -5 C");
    temp_c = 0.0 / 0.0;
    check_flagged("temp_c NaN");
    temp_c = 25.0;
    check_cleared("temp_c NaN");

    vdd = 1.5;
    check_flagged("vdd at 1.5 V");
    vdd = 1.2;
    check_cleared("vdd at 1.5 V");

    // A negative or NaN supply also drops below VDD_START, so the output starts again from 0 V.
    vdd = -0.1;
    check_flagged("vdd at -0.1 V");
    vdd = 0.0 / 0.0;
    check_flagged("vdd NaN");
    vdd = 1.2;
    #(30 * TAU_START * 1e9);
    check_cleared("vdd NaN");

    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $display("hemcurve_ref_tb PASS (1%% settling in %.3f TAU_START, knee at 110 C %+.3f and %+.3f mV)",
             settling, (knee_on - knee_off) * 1e3, (knee_taken - knee_off) * 1e3);
    $finish;
  end
endmodule
