* second_stage: non-inverting gain stage that wakes the main power device above I_th
.subckt second_stage VIN VSS V1 V2 VBP VOUT
XMc    n2   V1   VIN VIN sg13_hv_pmos w=1.5u l=0.4u  $ 1:80 copy of MSP
XMd    n2   n2   VSS VSS sg13_hv_nmos w=1u l=1u      $ mirror input, between the two output units
XMo1   V2   n2   VSS VSS sg13_hv_nmos w=1u l=1u      $ 1:2 pull-down on V2, one of two units around XMd
XMo2   V2   n2   VSS VSS sg13_hv_nmos w=1u l=1u      $ the other unit, so the centroids coincide
XMs    V2   VBP  VIN VIN sg13_hv_pmos w=100u l=4u ng=10  $ N = 100 units, 10 uA, so I_th near 400 uA and MP turns off fast; triode below it
* 4 pF Miller capacitor across MP tames the inner loop. Half of it sits behind XRz, so that
* V2 runs ahead of that half by the pull-down current times XRz when MP must wake, and the
* direct half keeps MP's local loop first order at 0 pF.
XCm1   V2   VOUT cap_cmim w=26u l=26u                $ direct half, two units
XCm2   V2   VOUT cap_cmim w=26u l=26u
XCm3   ncm  VOUT cap_cmim w=26u l=26u                $ half behind XRz, two units
XCm4   ncm  VOUT cap_cmim w=26u l=26u
XRz    V2   ncm  VSS rhigh w=1u l=5u                 $ 10.5 kohm at slow (7.6 tt, 5.0 fast); 20 kohm cost margin at 100 pF and 1 mA
.ends second_stage
