* ==============================================================================
* line.sp  data line, ten-section RC ladder of 4 kOhm and 40 pF
* ==============================================================================
.subckt tachy_line NEAR FAR
R1  NEAR n1   400
C1  n1   0    4p
R2  n1   n2   400
C2  n2   0    4p
R3  n2   n3   400
C3  n3   0    4p
R4  n3   n4   400
C4  n4   0    4p
R5  n4   n5   400
C5  n5   0    4p
R6  n5   n6   400
C6  n6   0    4p
R7  n6   n7   400
C7  n7   0    4p
R8  n7   n8   400
C8  n8   0    4p
R9  n8   n9   400
C9  n9   0    4p
R10 n9   FAR  400
C10 FAR  0    4p
.ends tachy_line
