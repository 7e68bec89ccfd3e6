* pair: a PMOS pair on a mirror, for the offset budget's tests
.subckt pair VIN VSS INP INN OUT BIAS
XMt   tail BIAS VIN VIN sg13_hv_pmos w=2u l=4u    $ tail
XM1   nm   INN  tail VIN sg13_hv_pmos w=8u l=2u   $ input
XM2   OUT  INP  tail VIN sg13_hv_pmos
+ w=8u l=2u                                        $ matched to XM1
XMa   nm   nm   VSS VSS sg13_hv_nmos w=4u l=4u
XMb   OUT  nm   VSS VSS sg13_hv_nmos w=4u l=4u
XRb   BIAS VSS rhigh w=0.5u l=40u
XCc   OUT  VSS cap_cmim w=10u l=10u
.ends pair
