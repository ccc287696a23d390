* ==============================================================================
* tachy_bias.sp  cascoded PMOS bias mirror from IBIAS
* ==============================================================================
.subckt tachy_bias IBIAS VBP VBPC VBNC VDD VSS

* reference, low-voltage cascode
XMR   nr    VBP   VDD   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ unit of every PMOS mirror, 0.125 uA/sq
XMRC  VBP   VBPC  nr    VDD  sg13_hv_pmos w=8u   l=0.5u  ng=2  $ wide cascode, low VSG
XRC   VBP   VBPC  VSS   rppd w=0.5u l=96u  b=5              $ 300 kOhm, 0.3 V keeps XMR saturated
XRD   VBPC  IBIAS VSS   rppd w=0.5u l=1u   b=0              $ pin isolation

* VBP decoupling against switch kicks
XCD   VDD   VBP   cap_cmim w=30u l=30u                      $ 1.35 pF, VBP moves under 50 mV

* NMOS cascode bias, 0.5 uA
XMB1  nb1   VBP   VDD   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ two units in series, half the unit current
XMB2  nb2   VBP   nb1   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1
XMB3  VBNC  VBPC  nb2   VDD  sg13_hv_pmos w=8u   l=0.5u  ng=2  $ same cascode as the reference
XMBN  VBNC  VBNC  VSS   VSS  sg13_hv_nmos w=1.2u l=10u   ng=4  $ four bleed units, about 0.9 V, six in series give 1/24

* estimated wire loads, 0.08 fF/um of metal 1 and 2
CWP   VBP   VSS   16f                                       $ 200 um to tail, pull-up, switch and detector
CWPC  VBPC  VSS   8f
CWNC  VBNC  VSS   8f
.ends tachy_bias
