// Real-number model of the hemcurve-ref 0.600 V curvature-compensated reference.
module hemcurve_ref #(
  // The defaults are the typical corner's, from `signoff sim signoff/hemcurve.toml model --corner tt` on the
  // extracted core; benches/model.py writes each corner's into hemcurve_ref_params.svh.

  // RESISTORS
  parameter real RU25 = 5206.73,        // rppd unit at 25 C (ohm)
  parameter real RTC1 = 0.000153416,     // its first and second temperature coefficients (1/K, 1/K^2)
  parameter real RTC2 = 3.94746e-07,
  parameter real N_R0 = 27,             // rppd units in R0, R1b and R3
  parameter real N_R1B = 129,
  parameter real N_R3 = 37,

  // BIPOLARS
  parameter real VG0 = 0.979851,        // VBE of Q1 against temperature (V, V, 1)
  parameter real VBE25 = 0.599261,
  parameter real ETA = 3.28989,
  parameter real NF = 1.018,            // the kit's npn13G2 emission coefficient and its temperature coefficient
  parameter real TNF = 1.5e-4,
  parameter real DENSITY = 24,          // current density of Q1 over Q2
  parameter real DVBE_E0 = 3.7619e-05,  // DVBE beyond nf, tnf and the density: a line in T (V, V/K) ...
  parameter real DVBE_E1 = 9.31713e-07,
  parameter real DVBE_LEAK = 3.53178e-07, // ... and junction leakage, its value at 25 C (V)
  parameter real EA_LEAK = 0.78,        // activation energy of the leakage (eV)

  // CURRENT STEERING
  parameter real K_BASE = -0.00376561,  // unit current beyond IP + IC, over IP: balance base current and bank
  parameter real K_OUT = 2.00478,       // bank units into vref
  parameter real K_PT = 0.750832,       // tap current at pt over IP
  parameter real IPT_LEAK = 1.93346e-12, // leakage at pt at 25 C (A)
  parameter real K_LSB = 1.0 / 96,      // one DAC finger over the pt diode
  parameter real K_QK = 1.31921,         // knee sink over IP
  parameter real K_SRC = 0.595534,      // knee source over the unit current
  parameter real KNEE_SOFT = 4.64159e-08, // width of the knee's turn-on (A)
  parameter real K_KLSB = 1.0 / 160,    // one knee output finger over the knee diode
  parameter real K_NEG = 1.04628,        // knee current taken out of vref over the one added, same code

  // SUPPLY AND START-UP
  parameter real DVREF_DVDD = -0.000202664, // V/V at DC
  parameter real VDD_NOM = 1.2,         // supply of the block runs (V)
  parameter real VDD_START = 0.756,     // output held at 0 V below this supply (V)
  parameter real TAU_START = 5.63497e-06     // first-order settling once above it (s)
) (
  input  real        vdd,
  input  real        temp_c,
  input  logic [5:0] ptat_code,
  input  logic       comp_sign,
  input  logic [3:0] comp_code,
  output real        vref,
  output logic       flag
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real Q_ELECTRON = 1.602176634e-19;
  localparam real K_EV = 8.617333262e-5;  // Boltzmann constant (eV/K)
  localparam real TREF = 298.15;
  localparam real TNOM = 300.15;        // the kit's 27 C
  localparam real STEP_START = 50e-9;   // s, update step while relaxing
  localparam real SETTLED = 25 * TAU_START;  // step left below 1e-10 of VDC

  // INPUT CHECKS
  // The ranges are written negated so that a NaN input fails them too.
  assign flag = $isunknown(ptat_code) || $isunknown(comp_code) || $isunknown(comp_sign) ||
                !(temp_c >= 0.0 && temp_c <= 110.0) || !(vdd >= 0.0 && vdd <= 1.32);

  // CORE CURRENTS
  real T, dT, VT, RU, LEAK, VBE, DVBE, IP, IC, I;

  assign T = temp_c + 273.15;
  assign dT = T - TREF;
  assign VT = K_BOLTZMANN * T / Q_ELECTRON;
  assign RU = RU25 * (1 + RTC1 * dT + RTC2 * dT * dT);
  assign LEAK = $exp(EA_LEAK / K_EV * (1 / TREF - 1 / T));  // 1 at 25 C
  assign VBE = VG0 - (VG0 - VBE25) * T / TREF - ETA * VT * $ln(T / TREF);
  assign DVBE = NF * (1 + TNF * (T - TNOM)) * VT * $ln(DENSITY) + DVBE_E0 + DVBE_E1 * dT + DVBE_LEAK * LEAK;
  assign IP = DVBE / (N_R0 * RU);
  assign IC = VBE / (N_R1B * RU);
  assign I = IP * (1 + K_BASE) + IC;

  // OUTPUT SUM
  // The knee is the smooth form of max(0, K_QK IP - K_SRC I): its source leaves saturation gradually, so the branch
  // turns on over about KNEE_SOFT and tends to zero well below its crossing.
  real IOUT, IPT, IDAC, KNEE_X, IKNEE, IKOUT, VDC;

  assign IOUT = K_OUT * I;
  assign IPT = K_PT * IP + IPT_LEAK * LEAK;
  assign IDAC = ptat_code * K_LSB * IPT;
  assign KNEE_X = K_QK * IP - K_SRC * I;
  assign IKNEE = KNEE_X > 30 * KNEE_SOFT ? KNEE_X : KNEE_SOFT * $ln(1 + $exp(KNEE_X / KNEE_SOFT));
  assign IKOUT = (comp_sign ? -K_NEG : 1.0) * comp_code * K_KLSB * IKNEE;
  assign VDC = N_R3 * RU * (IOUT + IDAC + IKOUT) + DVREF_DVDD * (vdd - VDD_NOM);

  // START-UP
  logic up = 1'b0;                      // vdd has crossed VDD_START
  real  crossed;                        // time of the crossing (ns)
  real  age = 0.0;                      // time since the crossing (s)

  always begin
    wait (vdd >= VDD_START);
    up = 1'b1;
    crossed = $realtime;
    age = 0.0;
    wait (!(vdd >= VDD_START));
    up = 1'b0;
  end

  always begin
    wait (up && age < SETTLED);
    #(STEP_START * 1e9);
    if (up) age = ($realtime - crossed) * 1e-9;
  end

  // OUTPUT
  assign vref = flag ? 0.0 / 0.0 :
                !up ? 0.0 :
                age >= SETTLED ? VDC : VDC * (1.0 - $exp(-age / TAU_START));
endmodule
