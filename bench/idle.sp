* quiescent current of the channel at mid-scale
* ==============================================================================
* idle.sp  supply current at code 15, from a transient
* ==============================================================================
.include bench/rig.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

* code 15 held
VC0   cs0   0     {vddl}
VC1   cs1   0     {vddl}
VC2   cs2   0     {vddl}
VC3   cs3   0     {vddl}
VC4   cs4   0     0
VCN0  csn0  0     0
VCN1  csn1  0     0
VCN2  csn2  0     0
VCN3  csn3  0     0
VCN4  csn4  0     {vddl}

.control
save far vdd#branch vddo#branch
tran 20n 40u
let supply = -(i(vdd) + i(vddo))
meas tran iq avg supply from=30u to=40u
let iq_ua = iq * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
