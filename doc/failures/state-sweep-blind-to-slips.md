# Phase state sweep that could not see a slip

The first sweep of the sampling instant held each configuration in one phase state, with a whole number of ring cycles per sample. Counts captured half a ring period late passed it, although they must slip by one cycle. The cause is that a fixed state always picks the same counter, so the error is the same on every sample and cancels in the first difference. The sweep now makes ring P advance one state a sample and ring N go back one, so every change between the rising and the falling count is crossed within a configuration. The faults with counts 1.2 ns late, 0.9 ns early and half a period late are now caught.
