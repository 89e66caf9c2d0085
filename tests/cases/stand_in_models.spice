* Stand-in for the kit's MIM capacitor, so that the harness loads without the kit's models
.subckt cap_cmim plus minus w=7u l=7u
C1 plus minus {1.5f * (w / 1u) * (l / 1u)}
.ends

* Stand-ins for the inner nodes that the operating-point guess names
.subckt guessed_core vss
Rne ne vss 1meg
Rkn kn vss 1meg
Rkc3 kc3 vss 1meg
Rkc2 kc2 vss 1meg
Rkc1 kc1 vss 1meg
Rkc0 kc0 vss 1meg
Rsign_b sign_b vss 1meg
Rks ks vss 1meg
Rknd knd vss 1meg
.ends
.subckt guessed_amp vss
Rfolda folda vss 1meg
Rfoldb foldb vss 1meg
Rnbp nbp vss 1meg
Rncp ncp vss 1meg
Rtail tail vss 1meg
Rloada loada vss 1meg
Rloadb loadb vss 1meg
Rmirror mirror vss 1meg
.ends
.subckt guessed_dac vss
Rinverted5 inverted5 vss 1meg
Rbuffered5 buffered5 vss 1meg
Rcell5 cell5 vss 1meg
Rinverted4 inverted4 vss 1meg
Rbuffered4 buffered4 vss 1meg
Rcell4 cell4 vss 1meg
Rinverted3 inverted3 vss 1meg
Rbuffered3 buffered3 vss 1meg
Rcell3 cell3 vss 1meg
Rinverted2 inverted2 vss 1meg
Rbuffered2 buffered2 vss 1meg
Rcell2 cell2 vss 1meg
Rinverted1 inverted1 vss 1meg
Rbuffered1 buffered1 vss 1meg
Rcell1 cell1 vss 1meg
Rinverted0 inverted0 vss 1meg
Rbuffered0 buffered0 vss 1meg
Rcell0 cell0 vss 1meg
.ends
.subckt guessed_startup vss
Rclamp1 clamp1 vss 1meg
Rclamp2 clamp2 vss 1meg
.ends
