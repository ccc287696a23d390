* ==============================================================================
* tachy_boost.sp  slew-sense boost of the pull-up gate
* ==============================================================================
.subckt tachy_boost GATE PUB VBP VBPC VBNC DB SW DF VDD VSS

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
XCC1  PUB   GATE  cap_cmim w=9u  l=9u                       $ 0.12 pF, with XCC2 k_c near 0.85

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

* fall detector copy
XMFD  nfd   GATE  VSS   VSS  sg13_hv_nmos w=2u   l=2u    ng=1  $ L of the second stage, 0.26 uA idle, 3.5 mV sigma
XMFDC nfm   VBNC  nfd   VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  $ cascode, as XMDC

* copy mirror into DETF
XMFM  nfm   nfm   VDD   VDD  sg13_hv_pmos w=2u   l=2u    ng=1  $ 4 um2, 1u/2u lost the sf_cold operating point
XMFO  DETF  nfm   VDD   VDD  sg13_hv_pmos w=2u   l=2u    ng=1  $ 1:1 with XMFM

* DETF sink, four VBNC units
* DETF idles at VSS and rises only when the mirrored copy exceeds 0.5 uA, so a node at zero
* bias reads as not tripped and the operating point search cannot start on the tripped branch.
XMFS  DETF  VBNC  VSS   VSS  sg13_hv_nmos w=1.2u l=10u   ng=4  $ four units of XMBN, 0.5 uA, trip near twice the idle copy

* fall inverter
* A single stage keeps DF high wherever the operating point search holds DETF near VSS. Three
* stages let the homotopy start with DF low and the slew tail on, and it failed from there.
XMF1N DF    DETF  VSS   VSS  sg13_hv_nmos w=1u   l=0.45u ng=1  $ strong pull-down, enables the tail at once
XMF1P DF    DETF  VDD   VDD  sg13_hv_pmos w=0.5u l=0.45u ng=1  $ weak, sets the threshold low on DETF

* ------------------------------------------------------------------------------
* GATE floor while tripped
* ------------------------------------------------------------------------------
* XMG sources current into GATE while SW is high, so GATE stops about 0.2 V below its idle
* level and has only that far to climb back to the release level once the output arrives.
XMGS1 ng1   VBP   VDD   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ four units in series, 0.25 uA
XMGS2 ng2   VBP   ng1   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ same unit
XMGS3 ng3   VBP   ng2   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ same unit
XMGS4 VFL   VBP   ng3   VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1  $ same unit
XMGR  VFL   VFL   ngc   VSS  sg13_hv_nmos w=2u   l=2u    ng=1  $ replica of XMG, floor set by ratios
XMGC  ngc   ngc   VSS   VSS  sg13_hv_nmos w=16u  l=2u    ng=2  $ one second-stage part, tracks GATE
XMGE  VDD   SW    nge   VSS  sg13_hv_nmos w=1u   l=2u    ng=1  $ enable on SW, so the floor waits for a whole trip
XMG   nge   VFL   GATE  VSS  sg13_hv_nmos w=2u   l=2u    ng=1  $ follower, 1 to 3 uA at the floor

* The bleed lowers PUB by about 0.1 V a microsecond while GATE rests on the floor, and a
* pull-up grown that far lifts GATE to the release level before the output arrives. The
* second coupling capacitor halves that ramp.
XCC2  PUB   GATE  cap_cmim w=9u  l=9u                       $ 0.12 pF, same as XCC1, k_c near 0.85

.ends tachy_boost
