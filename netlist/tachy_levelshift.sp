* tachy_levelshift.sp -- cross-coupled 1.2 V to 3.3 V level shifter, tachy-column
*
* D/DN: complementary inputs at VDDL levels (1.08 to 1.32 V high, 0 V low).
* S follows D at VDD levels, SN its complement. No static current once
* switched (leakage only).
* NMOS pull-downs sg13_hv_nmos w=6u l=0.45u (wide, to win with 0.2-0.4 V of
* overdrive at VDDL 1.08 V, slow NMOS, -40 C); cross-coupled PMOS loads
* sg13_hv_pmos w=0.3u l=2u (narrow/long, weak against them at fast PMOS and
* VDD 3.6 V). Flips both ways at mos_sf, -40 C, VDD 3.6 V down to VDDL
* about 0.76 V (0.32 V below the 1.08 V minimum).
*
.subckt tachy_levelshift D DN S SN VDD VSS
XN1 SN D VSS VSS sg13_hv_nmos w=6u l=0.45u
XN2 S DN VSS VSS sg13_hv_nmos w=6u l=0.45u
XP1 SN S VDD VDD sg13_hv_pmos w=0.3u l=2u
XP2 S SN VDD VDD sg13_hv_pmos w=0.3u l=2u
.ends tachy_levelshift
