# Sampler latch remembered its last decision

The first sampler drove a NAND latch straight from its sense nodes XP and XN. The two NAND gates load those nodes differently depending on the state they hold, because in the gate whose other input is low the series NMOS has a floating source. In a transient of the sampler alone with a 1 mV input, both input polarities came out as the previous decision at tt, ss_cold and ff_hot. We put a minimum-size inverter on each sense node and made the latch a NOR latch, so XP and XN see equal loads whatever is stored. The same transient then read 1 mV correctly at all three corners, and the slowest case (1 mV at 0.62 V common mode, ss_cold) resolved 48 ns after the clock edge.

## The same fault in the lighter cell

A 21-device cut of the sampler (PMOS pair sourced from CLK, PMOS set devices gated straight from XP and XN, no resets on DP and DN) read a 1 mV input as the previous decision at tt, ss_cold and ff_hot, and up to 3 to 10 mV at tt. We ran a scratch deck under `build/exp/memory` that drives one sampler through 2.5 kOhm onto 140 fF with +100, -1, -100 and +1 mV on successive sample clocks, at common modes of 1.3 and 0.62 V. There were two causes. An off PMOS set device still loads its sense node through an overlap capacitance that depends on whether Q is high or low. And DP and DN, charged only through the cross-coupled NMOS during reset, stayed 12 mV apart at the next edge, because the input pair leaks them into the tail by an amount that follows the input during reset. With the inverters back between the sense nodes and the latch, the latch set through NMOS devices, and DP and DN reset by their own PMOS devices (27 transistors), the same deck read every 1 mV input correctly at both common modes and all three corners.
