# Input device in triode at fs and 125 C

The headroom bench at the crossings (`make crossings`, schematic, 2026-12-22) put the INN input device 36 mV inside triode at +FS at fs_hot (fs process, 125 C, 1.62 V), where the earlier table had only checked ff_hot at 1.62 V (47 mV). The device's gm/gds there was 2.3. Its drain sits on the VGS of the ring mirror's diode, 0.54 V for the nfet_01v8_lvt diode at the slow NMOS corner, while the fast lvt PMOS at 125 C sits only 0.44 V above its gate. Narrowing and lengthening the input pair raised its source but also its saturation voltage, so the best of six sizes (400/4 um) still left -5 mV at fs_hot and cut the tail's top margin at sf_cold from 0.14 to 0.05 V.

We moved the mirror to native thick-oxide NMOS (nfet_05v0_nvt), whose threshold is near zero. At W/L = 672/25 um the diode sits at 0.33 V at rest and 0.36 V at +FS at fs_hot, the input device keeps 0.135 V, and the transconductor noise fell from 7.7 to 6.2 uVrms at tt because the native pair runs at a lower gm for the same current. The sink's knee stays below 0.4 V, under the ring's lowest rail. The model's vdsat reads about half a volt for the native device, far above where its current actually bends, so the headroom bench now finds each sink's knee from a sweep of its rail. The fingers are 28 um, the widest that keeps every point of their diffusion within 15 um of a tap (LU.2). The native sink gives about 7% more current than its diode at ff_hot, because it sits near 1.0 V while the diode sits near 0.3 V, and L is already at the top of the model's range. That error is common to both rings and moves the gain, not the offset.
