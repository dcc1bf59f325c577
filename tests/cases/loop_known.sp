loop_known: two-pole loop of known gain and phase margin for the loop-gain measurement
.param a0=1000 sign=-1 rload=1meg
Eamplifier n1 0 loop_b 0 {sign * a0}
R1 n1 n2 1k
C1 n2 0 159.155n
Ebuffer1 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.155p
Ebuffer2 n5 0 n4 0 1
Rout n5 loop_a 1k
Vinj loop_b loop_a DC 0 AC 0
Iinj 0 loop_a DC 0 AC 0
Rload loop_b 0 {rload}
.include ../../benches/loop_gain.inc
.end
