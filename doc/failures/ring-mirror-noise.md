# Ring mirror noise four times its budget

The first ring mirror was a pair of 320/1 um nfet_01v8_lvt devices, sized only for VGS at ff_hot. With it the noise bench read 18.9 uVrms at tt, and each of the four mirror devices gave about 9 uVrms, mostly flicker (8.4) with 3.6 of thermal noise. Flicker power fell about as the gate area grew, but the kit's thermal noise of an lvt device near moderate inversion is about 1.6 times the 4kT(2/3)gm estimate in amplitude, and it barely falls with W/L. So area alone could not close the budget at ff_hot, where the tails carry 147 uA. We moved the input devices to L = 2 um, which allows a higher drain voltage at ff_hot, and spent that on a mirror of W/L = 60 at L = 16 um (960/16). We also lengthened the tails from 400/5 to 200/10 um, which cut their flicker noise from 3.6 to 2.1 uVrms at tt. The noise bench now reads 7.70, 6.99 and 8.78 uVrms at tt, ss_cold and ff_hot, and the mirror is still the largest line (7.0 uVrms at tt).
