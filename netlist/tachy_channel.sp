* ==============================================================================
* tachy_channel.sp  one output channel, bias to data line
* ==============================================================================
.subckt tachy_channel VDD VDDO VSS IBIAS
+ D0 D1 D2 D3 D4 DN0 DN1 DN2 DN3 DN4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31
+ OUT

* bias
XBIAS IBIAS VBP VBPC VBNC VDD VSS tachy_bias

* level shifters
XLS0  D0 DN0 S0 SN0 VDD VSS tachy_levelshift
XLS1  D1 DN1 S1 SN1 VDD VSS tachy_levelshift
XLS2  D2 DN2 S2 SN2 VDD VSS tachy_levelshift
XLS3  D3 DN3 S3 SN3 VDD VSS tachy_levelshift
XLS4  D4 DN4 S4 SN4 VDD VSS tachy_levelshift

* tap selection
XTREE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31
+ S0 S1 S2 S3 S4 SN0 SN1 SN2 SN3 SN4
+ VIN VDD VSS tachy_tree

* buffer and boost
XBUF  VIN OUT OUT GATE PUB VBP DB SW DF VDD VDDO VSS tachy_buffer
XBST  GATE PUB VBP VBPC VBNC DB SW DF VDD VSS tachy_boost

* routes between buffer and boost
XWIRE GATE PUB DB SW DF VSS tachy_wires
.ends tachy_channel
