* Stand-in for the kit's MIM capacitor, so that the harness loads without the kit's models
.subckt cap_cmim plus minus w=7u l=7u
C1 plus minus {1.5f * (w / 1u) * (l / 1u)}
.ends

* Stand-ins for the inner nodes that the operating-point guess names
.subckt guessed_core vss
Rne ne vss 1meg
Rkn kn vss 1meg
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
