* A cell of two resistors for the tests of the bench start.
.subckt cell IN OUT VDD VSS
R1 IN MIDDLE 1k
R2 MIDDLE OUT 1k
.ends
