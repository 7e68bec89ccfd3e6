* power_stage: sub-power and main power PMOS
.subckt power_stage VIN VOUT V1 V2
XMsp   VOUT V1 VIN VIN sg13_hv_pmos w=80u l=0.4u ng=8    $ 0.8 mA at 1.6 V ss -20 C with V1 at 0.35 V
XMp    VOUT V2 VIN VIN sg13_hv_pmos w=700u l=0.4u ng=70  $ 10 mA at VSD 0.35 V, ss -20 C, V2 at 0.15 V
Cw_out VOUT VIN 50f   $ estimated wire load
.ends power_stage
