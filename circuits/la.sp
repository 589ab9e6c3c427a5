* la: the two-stage limiting amplifier with its offset DAC (composite,
* instantiation only).
*
*   in --[Xs1 la_stage, cal]-- mid --[Xs2 la_stage, cal=vss]-- out
*                               ^
*                    [Xdac offdac os5..os0] steers current into mid_p/mid_n
*
* ports: in_p:I in_n:I out_p:O out_n:O os5:I os4:I os3:I os2:I os1:I os0:I
*        cal:I vbn:I vdd:B vss:B
* first stage: rload 750 ohm, nin 48, ntail 32 (~300 uA): its loads also
*   carry the offdac's constant ~200 uA, so rload is low enough to keep the
*   mid common mode near 0.52 V; gm ~ 2.7 mS sets the DAC's input-referred
*   step (2 * Iu / gm). Second stage: the la_stage defaults (0.35 V swing).
.subckt la in_p in_n out_p out_n os5 os4 os3 os2 os1 os0 cal vbn vdd vss
Xs1 in_p in_n mid_p mid_n cal vbn vdd vss la_stage rload=750 nin=48 ntail=32
Xdac os5 os4 os3 os2 os1 os0 mid_p mid_n vbn vdd vss offdac
Xs2 mid_p mid_n out_p out_n vss vbn vdd vss la_stage
.ends la
