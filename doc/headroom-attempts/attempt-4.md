# Headroom attempt 4: tail sections of 3, 6 and 12 units

As attempt 1, with sections of 3, 6 and 12 units, which narrow the amplitude spread over codes at ss_hot (code 7 at 1.0 V: 0.421 V against 0.390 V, edges bench). The headroom bench at ss_cold read the tail node at 0.1034 V with code 0 and the least Vds - Vdsat at -0.0293 V with code 7. This is the design kept. With the tail base later cut to 36 units for the extracted tank, CI reads 0.1107 V and -0.0246 V (see the headroom note). With a code-switched tail on one pair, the tail node moves by 24 to 29 mV between codes 0 and 7 at -40 C while the tail's saturation voltage cannot fall below about 4.5 Ut, so the two rows exclude each other.
