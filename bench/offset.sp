* unity-gain offset of the buffer at mid-scale
* ==============================================================================
* offset.sp  buffer offset at a 0.9 V input
* ==============================================================================
.include bench/line.sp

* supplies and bias
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u
RSH   ib    0     100meg
RSRC  ibias ib    10k

* buffer in unity gain, input through the tree's on resistance
VIN   vsrc  0     0.9
RTREE vsrc  inp   15k
XBIAS ibias vbp vbpc vbnc vdd 0 tachy_bias
XBUF  inp out out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
XLINE out far tachy_line

.control
op
let offset_mv = (v(far) - v(vsrc)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
