# Tail current overshoot after a supply ramp

With a 1/0.5 um MS1, a 1 us supply ramp to 1.8 V left the tails at 2.5 times their final current. MS1 pulled VBP to ground before the core could answer, and MP4, at 5 uA, then took several microseconds to recharge the roughly 25 pF of tail gates. At 5 us the tail current was still 11% high. We weakened MS1 to 0.42/2 um, so VBP is pulled down only as fast as the core follows, and we raised MP4 to 10 uA with MP3 at a quarter of it, which halves the recovery time within the 15 uA bias budget. After a 1 us ramp the sink current now reaches 90% in 2.2, 2.7 and 2.6 us at tt, ss_cold and ff_hot and is within 1% by 5 us. At ss_cold with a 1.98 V ramp it still overshoots to 1.9x near 2 us and is within 3% by 5 us.
