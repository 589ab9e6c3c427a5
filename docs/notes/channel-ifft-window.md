# channel: model pulse did not cover the start of the tran run

Seen: the first run of python3 -m benches.channel stopped with "pulse
error: the model does not cover the simulated span".

Cause: the model's pulse (inverse FFT of S21 with the known 1218 ps delay
taken out) was put back on a time axis starting at the delay, while the
ngspice tran starts at 0; the comparison refuses to extrapolate.

Fix: model.channel.pulse_response_v takes lead_s and shows that much of
the (periodic) window's end before the delay, so the model covers 0 to
the end of the run; before the arrival the model is at most 0.14 mV, the
ladder 0.0 mV. pulse_error_pct is then 0.55 % (ngspice tran against the
model's inverse FFT).
