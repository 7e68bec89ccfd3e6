* top_wiring: estimated loads of the nets between the blocks, until the macro is drawn
.subckt top_wiring VIN VSS VOUT VFB HOLD
* the hold line runs from bias_gen's corner to power_stage, about 250 um of Metal3
Cw_hold HOLD VSS 40f  $ estimated wire load
* VOUT's straps from power_stage to the pin and the blocks it feeds
Cw_vout VOUT VIN 50f  $ estimated wire load
* VFB from the divider's tap tree into error_amp
Cw_vfb VFB VSS 10f  $ estimated wire load
.ends top_wiring
