* ==============================================================================
* tachy_string.sp  31-segment rppd reference string
* ==============================================================================
.subckt tachy_string
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VSS

* segments, T0 at REFL
XR0   T0    T1    VSS  rppd w=4u l=15.16u  $ 1 kOhm with heads, 60 um2 for matching
XR1   T1    T2    VSS  rppd w=4u l=15.16u
XR2   T2    T3    VSS  rppd w=4u l=15.16u
XR3   T3    T4    VSS  rppd w=4u l=15.16u
XR4   T4    T5    VSS  rppd w=4u l=15.16u
XR5   T5    T6    VSS  rppd w=4u l=15.16u
XR6   T6    T7    VSS  rppd w=4u l=15.16u
XR7   T7    T8    VSS  rppd w=4u l=15.16u
XR8   T8    T9    VSS  rppd w=4u l=15.16u
XR9   T9    T10   VSS  rppd w=4u l=15.16u
XR10  T10   T11   VSS  rppd w=4u l=15.16u
XR11  T11   T12   VSS  rppd w=4u l=15.16u
XR12  T12   T13   VSS  rppd w=4u l=15.16u
XR13  T13   T14   VSS  rppd w=4u l=15.16u
XR14  T14   T15   VSS  rppd w=4u l=15.16u
XR15  T15   T16   VSS  rppd w=4u l=15.16u
XR16  T16   T17   VSS  rppd w=4u l=15.16u
XR17  T17   T18   VSS  rppd w=4u l=15.16u
XR18  T18   T19   VSS  rppd w=4u l=15.16u
XR19  T19   T20   VSS  rppd w=4u l=15.16u
XR20  T20   T21   VSS  rppd w=4u l=15.16u
XR21  T21   T22   VSS  rppd w=4u l=15.16u
XR22  T22   T23   VSS  rppd w=4u l=15.16u
XR23  T23   T24   VSS  rppd w=4u l=15.16u
XR24  T24   T25   VSS  rppd w=4u l=15.16u
XR25  T25   T26   VSS  rppd w=4u l=15.16u
XR26  T26   T27   VSS  rppd w=4u l=15.16u
XR27  T27   T28   VSS  rppd w=4u l=15.16u
XR28  T28   T29   VSS  rppd w=4u l=15.16u
XR29  T29   T30   VSS  rppd w=4u l=15.16u
XR30  T30   T31   VSS  rppd w=4u l=15.16u
.ends tachy_string
