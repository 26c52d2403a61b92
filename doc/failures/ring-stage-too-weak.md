# Ring stage too weak for the sink's headroom

The first ring stage used 10/2 um devices, 20 um2 each. At 100 uA into the mirror the ring settled at Vring = 1.57 V at tt, so its bottom rail sat at 0.23 V and the 1:1 sink had almost no VDS left. The rail would have fallen into the sink's triode region at ss_cold and 1.62 V, where the ring current then depends on the supply. The cause is the long channel: at the same gate area a low W/L needs a large overdrive to carry the ring current. We kept the 80 um2 a stage and moved to 25/0.8 um. Vring is now about 1.0 V at tt, 1.04 V at ss_cold and 0.92 V at ff_hot, and the rest frequency stays near 50 MHz at all three (first ring runs with a 25 fF stand-in for the readout load).
