# Headroom attempt 2: NMOS pair twice as wide

As attempt 1, with each NMOS pair device at 220 um instead of 110 um, to lower its Vgs. The headroom bench at ss_cold read the tail node at 0.1265 V with code 0 and the least Vds - Vdsat at -0.0015 V with code 7. The wider pair raised the tail node, so headroom_tail moved further out, and the tail was still below saturation.
