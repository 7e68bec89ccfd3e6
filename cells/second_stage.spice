* second_stage: non-inverting gain stage that wakes the main power device above I_th
.subckt second_stage VIN VSS V1 V2 VBP VOUT
XMc    n2   V1   VIN VIN sg13_hv_pmos w=1u l=0.4u    $ 1:80 copy of MSP
XMd    n2   n2   VSS VSS sg13_hv_nmos w=1u l=1u      $ mirror input, between the two output units
XMo1   V2   n2   VSS VSS sg13_hv_nmos w=1u l=1u      $ 1:2 pull-down on V2, one of two units around XMd
XMo2   V2   n2   VSS VSS sg13_hv_nmos w=1u l=1u      $ the other unit, so the centroids coincide
XMs    V2   VBP  VIN VIN sg13_hv_pmos w=100u l=4u ng=10  $ N = 100 units, 10 uA, so I_th near 400 uA and MP turns off fast; triode below it
XCm1   V2   VOUT cap_cmim w=26u l=26u                $ 4 pF Miller capacitor across MP tames the inner loop, four units in parallel
XCm2   V2   VOUT cap_cmim w=26u l=26u
XCm3   V2   VOUT cap_cmim w=26u l=26u
XCm4   V2   VOUT cap_cmim w=26u l=26u
.ends second_stage
