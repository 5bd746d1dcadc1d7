Model tones off their DFT bins
==============================

Symptom
-------
The first real-number model printed an intercept 2.6 dB under the one that
its a1 and a3 give by hand (-6.05 against -3.40 dBm), and its lower IM3
product was 5 dB stronger than its upper one, which a cubic cannot make.

Cause
-----
The tone source took its phase from ``$realtime``. The sample tick of
25.61 ps is rounded to the 1 fs time precision at each half period, so the
tones ran 3e-5 off the frequencies that the 976-sample DFT assumes. The
fundamentals' leakage into the IM3 bins was then as strong as the products.

Fix
---
The tone source counts its samples and takes the phase from the count, which
puts every tone exactly on its bin. The model's tests compare the intercept
with the cascade's closed form within 0.05 dB.
