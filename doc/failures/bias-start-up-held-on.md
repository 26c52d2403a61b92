# Start-up leg left on in the new bias core

After the bias core was moved to an NMOS pair near weak inversion, the bias gave 131 uA tails at tt instead of 100 uA. KICK sat at 0.75 V, so MS1 was half on and pulled current out of VBP all the time. MS3 was a 4/0.5 um nfet_01v8 gated by VBN, and with the pair near weak inversion VBN sits barely above the threshold of such a short device, so MS3 could not sink the 0.5 uA of the MS2 pull-up. We now make MS3 a copy of MN1 at twice its width, so it sinks about 5 uA once the core runs, and KICK settles at 4 to 9 mV at every corner. We caught this by printing KICK in an operating point.
