.subckt pair D G S
XM1   D  G  S  0  sg13_hv_nmos w=1u l=1u
XM2   S  G  n1 0  sg13_hv_pmos w=1u l=1u
.ends pair
