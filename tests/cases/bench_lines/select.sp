* ==============================================================================
* select.sp  ideal stand-ins for the nodes that the select bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

VDD   vdd   0     {vdd}

* tree output, one step a code each microsecond, code 9 one LSB high and code 10 30 mV low
XDUT  vdd   vin   stand_in_channel

.subckt stand_in_channel vdd vin
VE0   tap0  0     0.2
VE1   tap1  tap0  pwl(0 0 1u 0 1.00025u 0.0452)
VE2   tap2  tap1  pwl(0 0 2u 0 2.00025u 0.0452)
VE3   tap3  tap2  pwl(0 0 3u 0 3.00025u 0.0452)
VE4   tap4  tap3  pwl(0 0 4u 0 4.00025u 0.0452)
VE5   tap5  tap4  pwl(0 0 5u 0 5.00025u 0.0452)
VE6   tap6  tap5  pwl(0 0 6u 0 6.00025u 0.0452)
VE7   tap7  tap6  pwl(0 0 7u 0 7.00025u 0.0452)
VE8   tap8  tap7  pwl(0 0 8u 0 8.00025u 0.0452)
VE9   tap9  tap8  pwl(0 0 9u 0 9.00025u 0.0904)
VE10  tap10 tap9  pwl(0 0 10u 0 10.00025u -0.030)
VE11  tap11 tap10 pwl(0 0 11u 0 11.00025u 0.0752)
VE12  tap12 tap11 pwl(0 0 12u 0 12.00025u 0.0452)
VE13  tap13 tap12 pwl(0 0 13u 0 13.00025u 0.0452)
VE14  tap14 tap13 pwl(0 0 14u 0 14.00025u 0.0452)
VE15  tap15 tap14 pwl(0 0 15u 0 15.00025u 0.0452)
VE16  tap16 tap15 pwl(0 0 16u 0 16.00025u 0.0452)
VE17  tap17 tap16 pwl(0 0 17u 0 17.00025u 0.0452)
VE18  tap18 tap17 pwl(0 0 18u 0 18.00025u 0.0452)
VE19  tap19 tap18 pwl(0 0 19u 0 19.00025u 0.0452)
VE20  tap20 tap19 pwl(0 0 20u 0 20.00025u 0.0452)
VE21  tap21 tap20 pwl(0 0 21u 0 21.00025u 0.0452)
VE22  tap22 tap21 pwl(0 0 22u 0 22.00025u 0.0452)
VE23  tap23 tap22 pwl(0 0 23u 0 23.00025u 0.0452)
VE24  tap24 tap23 pwl(0 0 24u 0 24.00025u 0.0452)
VE25  tap25 tap24 pwl(0 0 25u 0 25.00025u 0.0452)
VE26  tap26 tap25 pwl(0 0 26u 0 26.00025u 0.0452)
VE27  tap27 tap26 pwl(0 0 27u 0 27.00025u 0.0452)
VE28  tap28 tap27 pwl(0 0 28u 0 28.00025u 0.0452)
VE29  tap29 tap28 pwl(0 0 29u 0 29.00025u 0.0452)
VE30  tap30 tap29 pwl(0 0 30u 0 30.00025u 0.0452)
VE31  tap31 tap30 pwl(0 0 31u 0 31.00025u 0.0452)
VE32  vin   tap31 pwl(0 0 32u 0 32.00025u -1.4012)
.ends
