* ==============================================================================
* taps.sp  ideal stand-ins for the nodes that the tap bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

VDD   vdd   0     {vdd}
VCODE code  0     0

* tree output: taps 9 and 10 swapped with unequal errors, code 3 high and code 25 low
XDUT  vdd   code  vin s0 sn0 s1 sn1 s2 sn2 s3 sn3 s4 sn4 stand_in_channel

.subckt stand_in_channel vdd code vin s0 sn0 s1 sn1 s2 sn2 s3 sn3 s4 sn4
BIDEAL ideal 0    V = 0.2 + v(code) * 1.4012 / 31
BE9   e9    ideal V = (abs(v(code) - 9) < 0.5) * (1.4012 / 31 + 0.004)
BE10  e10   e9    V = (abs(v(code) - 10) < 0.5) * (-1.4012 / 31 - 0.002)
BE3   e3    e10   V = (abs(v(code) - 3) < 0.5) * 0.03
BE25  vin   e3    V = (abs(v(code) - 25) < 0.5) * -0.015

* shifter outputs at the rails that each code bit asks for
BS0   s0    0     V = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
BSN0  sn0   0     V = {vdd} * (1 - (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01)))
BS1   s1    0     V = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
BSN1  sn1   0     V = {vdd} * (1 - (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01)))
BS2   s2    0     V = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
BSN2  sn2   0     V = {vdd} * (1 - (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01)))
BS3   s3    0     V = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
BSN3  sn3   0     V = {vdd} * (1 - (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01)))
BS4   s4    0     V = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
BSN4  sn4   0     V = {vdd} * (1 - (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01)))
.ends stand_in_channel
