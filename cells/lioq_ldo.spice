* lioq_ldo: output-capacitorless LDO top
.include top_wiring.spice

.subckt lioq_ldo VIN VSS VOUT VSNS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN PG
xen   VIN VSS EN VOUT ON OFF enable
xbias VIN VSS VBP VBPC VBN VBNC VBPS VREF HOLD VOUT ON OFF bias_gen
xea   VIN VSS VREF VFB V1 VOUT VBP VBPC VBN VBNC error_amp
xss   VIN VSS V1 V2 VBPS VOUT second_stage
xpw   VIN VOUT V1 V2 HOLD ON ISP IMP LIFT KICK power_stage
xos   VIN VOUT VSS VBP V1 OFF ON overshoot
xfb   VSNS VSS VFB VIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 PGS feedback_divider
* last, so that their own devices move none of the kit's mismatch draws of the other leaves
xcl   VIN VSS VOUT ISP IMP LIFT KICK ON current_limit
xpg   VIN VSS VOUT PGS VREF VBN HOLD OFF PG power_good
xwire VIN VSS VOUT VFB HOLD V1 V2 VBP VBPC VBPS VBN VBNC VREF EN ON OFF VSNS TRIM0 TRIM1 TRIM2 TRIM3 ISP IMP LIFT KICK PGS PG top_wiring
.ends lioq_ldo
