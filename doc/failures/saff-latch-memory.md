# Sampler latch remembered its last decision

The first sampler drove a NAND latch straight from its sense nodes XP and XN. The two NAND gates load those nodes differently depending on the state they hold, because in the gate whose other input is low the series NMOS has a floating source. In a transient of the sampler alone with a 1 mV input, both input polarities came out as the previous decision at tt, ss_cold and ff_hot. We put a minimum-size inverter on each sense node and made the latch a NOR latch, so XP and XN see equal loads whatever is stored. The same transient then read 1 mV correctly at all three corners, and the slowest case (1 mV at 0.62 V common mode, ss_cold) resolved 48 ns after the clock edge.
