* cpdac stand-in: offset-binary current DAC, (code - 32) * 0.5 uA into out_p
* and out of out_n; code 32 gives none.
* ports: cs5..cs0:I out_p:O out_n:O vbn:I vdd:B vss:B
.subckt cpdac cs5 cs4 cs3 cs2 cs1 cs0 out_p out_n vbt vdd vss
Bc code vss V={32*(v(cs5)>0.5*v(vdd)) + 16*(v(cs4)>0.5*v(vdd)) + 8*(v(cs3)>0.5*v(vdd))
+ + 4*(v(cs2)>0.5*v(vdd)) + 2*(v(cs1)>0.5*v(vdd)) + (v(cs0)>0.5*v(vdd))}
Bo vss out_p I={0.5u*(v(code)-32)}
Bon out_n vss I={0.5u*(v(code)-32)}
.ends cpdac
