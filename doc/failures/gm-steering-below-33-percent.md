# Full-scale steering below 33%

Our first estimate had each drain moving by 33 to 40% of 100 uA at full scale, as 200 mV / (5 kOhm + 2/gm). The transconductor gives 28% at tt (28 uA), 35% at ss_cold, where the tails carry 71 uA, and 21% at ff_hot. The estimate left out the body effect of the input devices, whose n-wells are on VDD. As the sources move apart, the device with the lower source sees a larger source-to-well voltage and a higher |Vt|, which works like extra degeneration. The step becomes 200 mV / (5 kOhm (1 + gmb/gm) + 2/gm), with gmb/gm about 0.14, so even an infinite gm would give only about 35 uA. Wider input devices gain little, because the lvt PMOS reaches only gm/Id of about 18 to 22 at 100 uA. This is not fixed, because the 5 kOhm degeneration is the specification's and the n-well on VDD is what keeps the tails saturated at ss_cold. The ring and the model must work with the measured step of about 28 uA at tt.
