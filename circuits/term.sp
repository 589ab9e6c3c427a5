* term: 100 ohm differential input termination with pad and ESD capacitance.
*
*   pad_p --+--[Rt_p 50]--+--[Rt_n 50]--+-- pad_n
*           |             ct            |
*        Cpad_p 150f   Cct 1.5p      Cpad_n 150f
*           |             |             |
*          vss           vss           vss
*
* ports: pad_p:B pad_n:B vss:B
* operating point: the bench transmitter holds the pad common mode at
*   config [tx] vcm_v (DC-coupled); the centre tap ct sits at that voltage and
*   no DC current flows into vss. The CTLE gates connect straight to the pads.
* sizes: 50 ohm legs match the channel's 50 ohm single-ended impedance;
*   Cct 1.5 pF puts the common-mode pole of the tap (25 ohm * 1.5 pF) near
*   4 GHz and below, so common-mode steps on the pads are absorbed;
*   Cpad 150 fF is the specification's pad + ESD load on each pad.
* corners: the legs follow rscale (+-20 %: return loss moves, not the DC
*   level) and the capacitors cscale.
.subckt term pad_p pad_n vss
Rt_p pad_p ct {50*rscale}
Rt_n pad_n ct {50*rscale}
Cct ct vss {1.5p*cscale}
Cpad_p pad_p vss {150f*cscale}
Cpad_n pad_n vss {150f*cscale}
Cw_ct ct vss {cwire*wscale}
.ends term
