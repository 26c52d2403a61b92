# Level shifter current against a 0.5 V swing

A plain lvt PMOS pair with its sources on VDD, feeding an NMOS mirror, carries the full current of whichever input is low, and one input is low at all times. Sized at 4/0.35 um so that it still followed a 0.5 V swing at 100 MHz at ss_cold, it drew 34 uA at tt in a transient of the cell alone, about three times its budget. We then tried cutting the mirror branch once the output had switched and holding the output low with a small ratioed mirror. That version glitched at ff_hot when the ring edges were slow, because the weak hold let the output rise before the true crossing and the reconnected mirror pulled it back down. The cell now has a common source node fed by an always-on PMOS (0.42/0.5 um) that acts as a resistor and caps the pair current, with no feedback around it. Its drop costs speed at ss_cold, so the first inverter was given equal 0.42 um devices, whose low trip point brings the CK duty cycle back to about 45% with a 0.5 V swing.
