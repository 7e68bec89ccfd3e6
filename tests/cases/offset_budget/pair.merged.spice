* pair, extracted, with the fingers merged
.subckt pair VIN VSS INP INN OUT BIAS
X0 VSS nm nm VSS sg13_hv_nmos w=4e-06 ng=1 l=4u pre_layout=0
X1 tail INP OUT VIN sg13_hv_pmos w=8e-06 ng=2 l=2u pre_layout=0
X2 VIN VIN VIN VIN sg13_hv_pmos w=4e-06 ng=2 l=2u pre_layout=0
X3 VIN BIAS tail VIN sg13_hv_pmos w=2e-06 ng=1 l=4u pre_layout=0
X4 OUT nm VSS VSS sg13_hv_nmos w=4e-06 ng=1 l=4u pre_layout=0 mm_ok=1
X5 nm INN tail VIN sg13_hv_pmos w=8e-06 ng=2 l=2u pre_layout=0
X6 BIAS VSS rhigh l=40u w=0.5u
X7 OUT VSS cap_cmim l=10u w=10u
Cw0 OUT VSS 1.2e-15
.ends pair
