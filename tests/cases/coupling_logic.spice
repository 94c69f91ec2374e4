* three cells on fold, for the coupling bench's pin-load test
.subckt small_logic fold d q1 q2 VDD VSS
X_1_ n1 fold VDD VSS small_inv
X_2_ n2 fold VDD VSS small_inv
X_3_ q1 fold d VDD VSS small_flop
X_4_ q2 n1 fold VDD VSS small_flop
.ends small_logic
