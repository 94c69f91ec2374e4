* two cells with their pin order, for the coupling bench's pin-load test
.subckt small_inv Y A VDD VSS
.ends small_inv
.subckt small_flop Q CLK D VDD VSS
.ends small_flop
