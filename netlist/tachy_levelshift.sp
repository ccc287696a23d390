* ==============================================================================
* tachy_levelshift.sp  VDDL to VDD level shifter, true and complement
* ==============================================================================
.subckt tachy_levelshift D DN S SN VDD VSS

* pull-downs
XN1   SN    D     VSS   VSS  sg13_hv_nmos w=6u   l=0.45u ng=1  $ wins at 1.08 V VDDL, sf, -40 C, 3.6 V VDD
XN2   S     DN    VSS   VSS  sg13_hv_nmos w=6u   l=0.45u ng=1

* cross-coupled loads
XP1   SN    S     VDD   VDD  sg13_hv_pmos w=0.3u l=2u    ng=1  $ weak, flips with 0.32 V of VDDL to spare
XP2   S     SN    VDD   VDD  sg13_hv_pmos w=0.3u l=2u    ng=1

* edge compensation
* The falling input pulls its output below VSS through the pull-down's gate-drain
* capacitance while that output is released. A gate capacitor from the other input
* cancels the kick.
XC1   SN    DN    SN    VSS  sg13_hv_nmos w=3u   l=0.45u ng=1  $ half of XN1, channel on as in triode
XC2   S     D     S     VSS  sg13_hv_nmos w=3u   l=0.45u ng=1
.ends tachy_levelshift
