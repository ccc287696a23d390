* ==============================================================================
* tachy_buffer.sp  two-stage Miller buffer, PMOS input
* ==============================================================================
.subckt tachy_buffer INP INN OUT GATE PUB VBP BOOSTN BOOST FALLN VDD VDDO VSS

* tail
XMT1  nt1   VBP   VDD   VDD  sg13_hv_pmos w=12u  l=0.5u  ng=3  $ three reference units wide and three deep, 1.0 uA
XMT2  nt2   VBP   nt1   VDD  sg13_hv_pmos w=12u  l=0.5u  ng=3  $ the stack's 1.5 um keeps CMRR and 0.4 V headroom at 1.6 V
XMT3  ntail VBP   nt2   VDD  sg13_hv_pmos w=12u  l=0.5u  ng=3

* slew tail, on only while a detector is tripped
XMTX  ntx   VBP   VDD   VDD  sg13_hv_pmos w=8u   l=0.5u  ng=2  $ two reference units, 2 uA more while slewing
XMTE  ntail BOOSTN ntx  VDD  sg13_hv_pmos w=4u   l=0.45u ng=1  $ enable, 0.1 V drop at 2 uA
XMTF  ntail FALLN ntx   VDD  sg13_hv_pmos w=4u   l=0.45u ng=1  $ fall enable, as XMTE

* input pair, ABBA halves, wells at VDD
XMPA1 nd    INN   ntail VDD  sg13_hv_pmos w=5u   l=2u    ng=1  $ 20 um2 a side for 1.0 mV sigma
XMPA2 nd    INN   ntail VDD  sg13_hv_pmos w=5u   l=2u    ng=1
XMPB1 GATE  INP   ntail VDD  sg13_hv_pmos w=5u   l=2u    ng=1
XMPB2 GATE  INP   ntail VDD  sg13_hv_pmos w=5u   l=2u    ng=1

* degenerated mirror load
XMLA  nd    nd    nsa   VSS  sg13_hv_nmos w=10u  l=4u    ng=2  $ 40 um2, moderate inversion
XMLB  GATE  nd    nsb   VSS  sg13_hv_nmos w=10u  l=4u    ng=2
XRLA  nsa   VSS   VSS   rppd w=1u   l=63u  b=5              $ 100 kOhm, gm,load/gm1 near 0.5
XRLB  nsb   VSS   VSS   rppd w=1u   l=63u  b=5

* degeneration bypass while slewing
* The resistors would drop 0.3 V at the slewing tail of 3 uA, so the mirror could not
* sink it from a low GATE. Both sides are shorted together to keep the ratio.
XMBA  nsa   BOOST VSS   VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  $ 2 kOhm on, 6 mV at 3 uA
XMBB  nsb   BOOST VSS   VSS  sg13_hv_nmos w=2u   l=0.45u ng=1

* second stage, three equal parts so the detector copies one
XM2A  OUT   GATE  VSS   VSS  sg13_hv_nmos w=16u  l=2u    ng=2  $ L = 2 um keeps DIBL near 5 mV/V
XM2B  OUT   GATE  VSS   VSS  sg13_hv_nmos w=16u  l=2u    ng=2
XM2C  OUT   GATE  VSS   VSS  sg13_hv_nmos w=16u  l=2u    ng=2

* pull-up, six reference units
XMU   OUT   PUB   VDDO  VDDO sg13_hv_pmos w=24u  l=0.5u  ng=6  $ 7.4 uA idle at tt, moderate inversion for the boost

* compensation
XRZ   GATE  nz    VSS   rppd w=0.5u l=47.5u b=1             $ 48 kOhm, zero below the line pole, 55 deg at ff_hot with the slew tail on
XCC   nz    OUT   cap_cmim w=45u l=45u                      $ 3.0 pF, GBW near 0.8 MHz
.ends tachy_buffer
