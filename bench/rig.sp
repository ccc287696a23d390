* ==============================================================================
* rig.sp  bias current, string and line around one channel
* ==============================================================================

* 1 uA column reference, shunted, with its line capacitance, through 10 kOhm, IREF in the deck
RSH   ib    0     100meg
CSH   ib    0     2p
RSRC  ibias ib    10k

.include bench/rig_core.sp
