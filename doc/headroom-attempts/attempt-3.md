# Headroom attempt 3: tail and bias diode twice as wide

As attempt 2, with every tail unit and the bias diode twice as wide, to lower the tail's saturation voltage. The headroom bench at ss_cold read the tail node at 0.1302 V with code 0 and the least Vds - Vdsat at +0.0098 V with code 7. The tail then saturates, but the node rises further, the NMOS pair adds about 0.15 pF to the tank, which the band plan cannot carry, and the tail's gate line passes its 2 pF budget. Not kept.
