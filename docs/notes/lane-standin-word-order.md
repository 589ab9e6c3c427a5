# lane: the stand-in deserialiser's word order

Seen: the first lane closed on stand-ins (`python3 -m benches.lane --corner tt
--standins ring,hogge_pd,fd,cp,cpdac,lpf,div,deser --os-code 32`, real term,
ctle, la, bias and channel) gave 64 bit errors in 254 compared, a quarter
of the bits, with the alignment found at 41 bits: one position of the
4-bit word out of place.

Cause: the stand-in deser put its four flip-flop outputs on d0..d3 in the
order e2, o2, e1, o1, written from a reading of the detector in which the
bit held on de comes first; in the stand-in detector's timing the do bit
comes 1 UI before the de bit, so the time order is o2, e2, o1, e1.

Fix: d0 = o2, d1 = e2, d2 = o1, d3 = e1 in benches/standins/deser.sp.
The same run's waveform, sampled again with that order, gives 0 errors in
254 at an alignment of 42 bits (reprocessing the saved run, not a new run).
The bench compares the words as the deser delivers them and never permutes
them itself, so a real deser with the wrong order fails the same way.
