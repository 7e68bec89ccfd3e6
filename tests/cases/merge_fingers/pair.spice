* two fingers of one PMOS drawn in opposite orientations, a lone NMOS and a wire load
.subckt pair VIN VOUT G VSS
X0 VIN G VOUT VIN sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u pre_layout=0
X1 VOUT G VIN VIN sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X2 VOUT G VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X3 VIN G VOUT VIN sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
Cw0 VIN VOUT 1.5e-13
.ends pair
