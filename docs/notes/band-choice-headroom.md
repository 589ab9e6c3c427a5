# Band search: the band it picks is not the one with the most headroom

Seen (reading the whole CI run of commit 1da8e75: the ring bench's band
table and the codes the logic found on the model): the ring bench's rows
read the band that holds 4 GHz best (bands 7 / 10 / 4 at tt / slow / fast,
16.3 / 16.1 / 17.7 % below and 20.3 / 16.9 / 16.6 % above), but the band
search chose bands 9 / 12 / 7, the bands nearest 4 GHz at the power-up loop
voltage. In the same band table those bands lie 10.5 / 10.7 / 6.0 % below
4 GHz at vctrl = -0.2 V: at fast, the band the lane runs in has less than
the 8 % that the specification asks of 4 GHz in a band.

Cause: the tuning curve is not symmetric about vctrl = 0 (band 9 at tt:
-10 % at -0.2 V, +29 % at +0.2 V), and rtl/band_search.sv picks the band
whose count at vctrl = 0 lies nearest 4 GHz, so the lock voltage sits near
0 and the room below 4 GHz is the curve's short side.

Not fixed: the specification's row (a band holds 4 GHz with 8 % either
side, ring bench) is met, and every lane and model row passes in the bands
chosen. A search that aims f(vctrl = 0) about 9 % below 4 GHz would centre
the frequency headroom, and would put the lock voltage near +0.1 V, where
the pumps' and the DAC's headroom would have to be checked again. It
stays an open item of the design (README, datasheet).
