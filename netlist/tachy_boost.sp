* ==============================================================================
* tachy_boost.sp  slew-sense boost of the pull-up gate
* ==============================================================================
.subckt tachy_boost GATE PUB VBP VBPC VBNC DB SW VDD VSS

* detector, a third of the second stage
XMD   nd    GATE  VSS   VSS  sg13_hv_nmos w=16u  l=2u    ng=2  $ same W and L as one second-stage part
XMDC  DET   VBNC  nd    VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  $ cascode, holds nd near 0.3 V

* starved pull-up, 1/4 of the copy's idle current
XMS1  ns1   VBP   VDD   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ two reference units in series, 0.5 uA, trips 75 mV down
XMS2  ns2   VBP   ns1   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1
XMSC  DET   VBPC  ns2   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1  $ small drain keeps DET near 3 fF

* inverter pair
XMI1N DB    DET   VSS   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1  $ low threshold trips early
XMI1P DB    DET   VDD   VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMI2N SW    DB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI2P SW    DB    VDD   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1

* bias switch and coupling capacitor
XMSW  PUB   SW    VBP   VDD  sg13_hv_pmos w=0.5u l=0.45u ng=1  $ small, C_PUB stays low
XCC1  PUB   GATE  cap_cmim w=9u  l=9u                       $ 0.12 pF, k_c near 0.75

* PUB bleed, 20 nA while the switch is open
* A late IBIAS can leave PUB stranded above VBP with the switch open. The bleed lowers
* it until the pull-up lifts GATE and the detector closes the switch.
XMBL1 PUB   VBNC  nb1   VSS  sg13_hv_nmos w=0.3u l=10u   ng=1  $ unit of XMBN, longest L of the kit, six carry 1/24
XMBL2 nb1   VBNC  nb2   VSS  sg13_hv_nmos w=0.3u l=10u   ng=1  $ same unit
XMBL3 nb2   VBNC  nb3   VSS  sg13_hv_nmos w=0.3u l=10u   ng=1  $ same unit
XMBL4 nb3   VBNC  nb4   VSS  sg13_hv_nmos w=0.3u l=10u   ng=1  $ same unit
XMBL5 nb4   VBNC  nb5   VSS  sg13_hv_nmos w=0.3u l=10u   ng=1  $ same unit
XMBL6 nb5   VBNC  nb6   VSS  sg13_hv_nmos w=0.3u l=10u   ng=1  $ same unit
XMBLS nb6   SW    VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1  $ minimum, off at idle so no idle current
XMBLC VSS   nb6   VSS   VSS  sg13_hv_nmos w=2u   l=2u    ng=1  $ 7 fF at 0 V takes a third off nb6's dip when SW falls

* ------------------------------------------------------------------------------
* GATE floor while tripped
* ------------------------------------------------------------------------------
* XMF sources current into GATE while DB is low, so GATE stops about 0.2 V below its idle
* level and has only that far to climb back to the release level once the output arrives.
XMFS1 nf1   VBP   VDD   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ four units in series, 0.25 uA
XMFS2 nf2   VBP   nf1   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ same unit
XMFS3 nf3   VBP   nf2   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ same unit
XMFS4 VFL   VBP   nf3   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ same unit
XMFR  VFL   VFL   nfc   VSS  sg13_hv_nmos w=2u   l=2u    ng=1  $ replica of XMF, floor set by ratios
XMFC  nfc   nfc   VSS   VSS  sg13_hv_nmos w=16u  l=2u    ng=2  $ one second-stage part, tracks GATE
XMFE  nfe   DB    VDD   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1  $ enable, XMF takes the drop
XMF   nfe   VFL   GATE  VSS  sg13_hv_nmos w=2u   l=2u    ng=1  $ follower, 1 to 3 uA at the floor

* The bleed lowers PUB by about 0.1 V a microsecond while GATE rests on the floor, and a
* pull-up grown that far lifts GATE to the release level before the output arrives. The
* second coupling capacitor halves that ramp.
XCC2  PUB   GATE  cap_cmim w=9u  l=9u                       $ 0.12 pF, same as XCC1, k_c near 0.85

.ends tachy_boost
