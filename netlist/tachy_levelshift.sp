* ==============================================================================
* tachy_levelshift.sp  VDDL to VDD level shifter, true and complement
* ==============================================================================
.subckt tachy_levelshift D DN S SN VDD VSS

* pull-downs
XN1   QN     D      VSS    VSS    sg13_hv_nmos w=6u   l=0.45u ng=1  $ wins at 1.08 V VDDL, sf, -40 C, 3.6 V VDD
XN2   Q      DN     VSS    VSS    sg13_hv_nmos w=6u   l=0.45u ng=1  $ as XN1

* cross-coupled loads
XP1   QN     Q      VDD    VDD    sg13_hv_pmos w=0.3u l=2u    ng=1  $ weak, flips with 0.32 V of VDDL to spare
XP2   Q      QN     VDD    VDD    sg13_hv_pmos w=0.3u l=2u    ng=1  $ as XP1

* edge compensation
* The falling input pulls its core node below VSS through the pull-down's gate-drain
* capacitance while that node is released. A gate capacitor from the other input
* cancels the kick.
XC1   QN     DN     QN     VSS    sg13_hv_nmos w=4u   l=0.45u ng=1  $ core node 40 mV below VSS at most
XC2   Q      D      Q      VSS    sg13_hv_nmos w=4u   l=0.45u ng=1  $ as XC1

* core node capacitors
* The latch's Q_N leads its Q by about 30 ps, so the compensation above lands while the
* core node is still held and the tail of the falling input kicks it once released. A
* PMOS gate to VDD, fully inverted near VSS, takes up that kick.
XCQN  VDD    QN     VDD    VDD    sg13_hv_pmos w=2u   l=1.5u  ng=1  $ QN 56 mV below VSS at ff_hot, was 117 mV
XCQ   VDD    Q      VDD    VDD    sg13_hv_pmos w=2u   l=1.5u  ng=1  $ as XCQN

* output chains
* A core node falls in 0.2 ns but rises through its weak load in about 7 ns. Each
* chain passes the fall of its core node through a starved pull-up into a capacitor,
* which copies that slow rise, so S and SN switch within 0.4 to 0.6 ns of each other.
* The lead is kept on the make side, because a node released first is kicked below
* VSS by the select edges.
XPLS  SSUP   VSS    VDD    VDD    sg13_hv_pmos w=0.3u l=1u    ng=1  $ ramp current, a PMOS to track XP2
XPWS  SRAMP  QN     SSUP   VDD    sg13_hv_pmos w=0.3u l=0.4u  ng=1  $ smallest, little kick from QN
XNRS  SRAMP  QN     VSS    VSS    sg13_hv_nmos w=1u   l=0.45u ng=1  $ threshold near VTN, reads the rise of QN early
XCRS  VSS    SRAMP  VSS    VSS    sg13_hv_nmos w=3.5u l=2u    ng=1  $ sets the ramp, 0.5 ns lead at tt
XNDS  SDRV   SRAMP  VSS    VSS    sg13_hv_nmos w=1.2u l=0.45u ng=1  $ low threshold, tracks XNRS over corners
XPDS  SDRV   SRAMP  VDD    VDD    sg13_hv_pmos w=0.8u l=0.4u  ng=1  $ narrow for the low threshold
XNOS  S      SDRV   VSS    VSS    sg13_hv_nmos w=1.5u l=0.45u ng=1  $ 0.25 ns fall into 16 tree gate pairs
XPOS  S      SDRV   VDD    VDD    sg13_hv_pmos w=4u   l=0.4u  ng=1  $ 0.35 ns rise, holds S against tree kicks
XPLN  SNSUP  VSS    VDD    VDD    sg13_hv_pmos w=0.3u l=1u    ng=1  $ as XPLS
XPWN  SNRAMP Q      SNSUP  VDD    sg13_hv_pmos w=0.3u l=0.4u  ng=1  $ as XPWS
XNRN  SNRAMP Q      VSS    VSS    sg13_hv_nmos w=1u   l=0.45u ng=1  $ as XNRS
XCRN  VSS    SNRAMP VSS    VSS    sg13_hv_nmos w=3.5u l=2u    ng=1  $ as XCRS
XNDN  SNDRV  SNRAMP VSS    VSS    sg13_hv_nmos w=1.2u l=0.45u ng=1  $ as XNDS
XPDN  SNDRV  SNRAMP VDD    VDD    sg13_hv_pmos w=0.8u l=0.4u  ng=1  $ as XPDS
XNON  SN     SNDRV  VSS    VSS    sg13_hv_nmos w=1.5u l=0.45u ng=1  $ as XNOS
XPON  SN     SNDRV  VDD    VDD    sg13_hv_pmos w=4u   l=0.4u  ng=1  $ as XPOS

* estimated wire loads, 0.08 fF/um of metal 1 and 2
CWQ   Q      VSS    2f
CWQN  QN     VSS    2f
CWSR  SRAMP  VSS    1f
CWSNR SNRAMP VSS    1f
.ends tachy_levelshift
