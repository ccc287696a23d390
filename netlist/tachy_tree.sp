* ==============================================================================
* tachy_tree.sp  32 to 1 transmission-gate tree of the string taps
* ==============================================================================
.subckt tachy_tree
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ S0 S1 S2 S3 S4 SN0 SN1 SN2 SN3 SN4 VIN VDD VSS

* leaf gates, select S0
XN0_0   T0     SN0   N1_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1  $ 16 kOhm path at code 31, ss_cold
XP0_0   T0     S0    N1_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1  $ twice the NMOS, passes the top taps
XN0_1   T1     S0    N1_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_1   T1     SN0   N1_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_2   T2     SN0   N1_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_2   T2     S0    N1_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_3   T3     S0    N1_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_3   T3     SN0   N1_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_4   T4     SN0   N1_2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_4   T4     S0    N1_2   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_5   T5     S0    N1_2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_5   T5     SN0   N1_2   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_6   T6     SN0   N1_3   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_6   T6     S0    N1_3   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_7   T7     S0    N1_3   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_7   T7     SN0   N1_3   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_8   T8     SN0   N1_4   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_8   T8     S0    N1_4   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_9   T9     S0    N1_4   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_9   T9     SN0   N1_4   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_10  T10    SN0   N1_5   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_10  T10    S0    N1_5   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_11  T11    S0    N1_5   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_11  T11    SN0   N1_5   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_12  T12    SN0   N1_6   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_12  T12    S0    N1_6   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_13  T13    S0    N1_6   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_13  T13    SN0   N1_6   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_14  T14    SN0   N1_7   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_14  T14    S0    N1_7   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_15  T15    S0    N1_7   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_15  T15    SN0   N1_7   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_16  T16    SN0   N1_8   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_16  T16    S0    N1_8   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_17  T17    S0    N1_8   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_17  T17    SN0   N1_8   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_18  T18    SN0   N1_9   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_18  T18    S0    N1_9   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_19  T19    S0    N1_9   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_19  T19    SN0   N1_9   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_20  T20    SN0   N1_10  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_20  T20    S0    N1_10  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_21  T21    S0    N1_10  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_21  T21    SN0   N1_10  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_22  T22    SN0   N1_11  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_22  T22    S0    N1_11  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_23  T23    S0    N1_11  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_23  T23    SN0   N1_11  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_24  T24    SN0   N1_12  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_24  T24    S0    N1_12  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_25  T25    S0    N1_12  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_25  T25    SN0   N1_12  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_26  T26    SN0   N1_13  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_26  T26    S0    N1_13  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_27  T27    S0    N1_13  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_27  T27    SN0   N1_13  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_28  T28    SN0   N1_14  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_28  T28    S0    N1_14  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_29  T29    S0    N1_14  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_29  T29    SN0   N1_14  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_30  T30    SN0   N1_15  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_30  T30    S0    N1_15  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN0_31  T31    S0    N1_15  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP0_31  T31    SN0   N1_15  VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1

* level 1, select S1
XN1_0   N1_0   SN1   N2_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_0   N1_0   S1    N2_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_1   N1_1   S1    N2_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_1   N1_1   SN1   N2_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_2   N1_2   SN1   N2_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_2   N1_2   S1    N2_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_3   N1_3   S1    N2_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_3   N1_3   SN1   N2_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_4   N1_4   SN1   N2_2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_4   N1_4   S1    N2_2   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_5   N1_5   S1    N2_2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_5   N1_5   SN1   N2_2   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_6   N1_6   SN1   N2_3   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_6   N1_6   S1    N2_3   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_7   N1_7   S1    N2_3   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_7   N1_7   SN1   N2_3   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_8   N1_8   SN1   N2_4   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_8   N1_8   S1    N2_4   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_9   N1_9   S1    N2_4   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_9   N1_9   SN1   N2_4   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_10  N1_10  SN1   N2_5   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_10  N1_10  S1    N2_5   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_11  N1_11  S1    N2_5   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_11  N1_11  SN1   N2_5   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_12  N1_12  SN1   N2_6   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_12  N1_12  S1    N2_6   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_13  N1_13  S1    N2_6   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_13  N1_13  SN1   N2_6   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_14  N1_14  SN1   N2_7   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_14  N1_14  S1    N2_7   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN1_15  N1_15  S1    N2_7   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP1_15  N1_15  SN1   N2_7   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1

* level 2, select S2
XN2_0   N2_0   SN2   N3_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_0   N2_0   S2    N3_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_1   N2_1   S2    N3_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_1   N2_1   SN2   N3_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_2   N2_2   SN2   N3_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_2   N2_2   S2    N3_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_3   N2_3   S2    N3_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_3   N2_3   SN2   N3_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_4   N2_4   SN2   N3_2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_4   N2_4   S2    N3_2   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_5   N2_5   S2    N3_2   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_5   N2_5   SN2   N3_2   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_6   N2_6   SN2   N3_3   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_6   N2_6   S2    N3_3   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN2_7   N2_7   S2    N3_3   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP2_7   N2_7   SN2   N3_3   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1

* level 3, select S3
XN3_0   N3_0   SN3   N4_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP3_0   N3_0   S3    N4_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN3_1   N3_1   S3    N4_0   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP3_1   N3_1   SN3   N4_0   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN3_2   N3_2   SN3   N4_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP3_2   N3_2   S3    N4_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN3_3   N3_3   S3    N4_1   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP3_3   N3_3   SN3   N4_1   VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1

* root, select S4
XN4_0   N4_0   SN4   VIN    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP4_0   N4_0   S4    VIN    VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1
XN4_1   N4_1   S4    VIN    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XP4_1   N4_1   SN4   VIN    VDD  sg13_hv_pmos w=2u   l=0.4u  ng=1

* estimated wire loads, 0.08 fF/um of metal 1 and 2
CWS0   S0    VSS   13f   $ 160 um along 16 gate pairs
CWSN0  SN0   VSS   13f
CWS1   S1    VSS   6f    $ 80 um along 8 gate pairs
CWSN1  SN1   VSS   6f
CWS2   S2    VSS   3f    $ 40 um along 4 gate pairs
CWSN2  SN2   VSS   3f
CWS3   S3    VSS   2f    $ 20 um along 2 gate pairs
CWSN3  SN3   VSS   2f
CWS4   S4    VSS   1f    $ 10 um to the root pair
CWSN4  SN4   VSS   1f
CWVIN  VIN   VSS   4f    $ 50 um to the input pair
.ends tachy_tree
