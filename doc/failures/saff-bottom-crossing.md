# Sampler decides late where both phases are low

The transistor ring has sharp edges, so adjacent phases cross near the top or the bottom of the swing rather than in the middle. At a bottom crossing both sampler inputs sit near VDD - Vring, about 0.55 V at ss_cold, where the lvt input devices are nearly off. The sampler then keeps integrating until the rising phase turns its input on, so that bit is decided as if it had been sampled late. A transient of the ring with its readout at ss_cold read one bit in 20 as the following state, and the sampler bench at ss_cold with 1 V phases at 49 MHz and edges of 1.1 stage delays shows one code error in 56 checked bits. Inputs and tail twice as wide, lvt latch devices, or both did not remove the error. The word stays a valid neighbouring state, so the effect is a shift of every other state boundary at ss_cold, which the first difference in the logic shapes like quantisation error. This is not fixed. A second, PMOS input pair working at the bottom crossing would remove it and is not built.
