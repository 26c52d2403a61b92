# Supply bench lost its measures between transients

The supply bench runs four transients in one ngspice session (1.62 V, 1.98 V, +FS and -FS). Its first version combined the periods measured in all four at the end, and every figure failed with "vector tp_low is not available". A `meas` result lives in the plot of its own transient, and each new `tran` makes a new current plot. The bench now forms the differential frequency inside each transient and reads the four values back by plot name (tran1 to tran4).
