# Headroom attempt 1: tail re-proportioned to the wider bank

The tail base went to 40 units with sections of 2.5, 5 and 10 units, for the bank widened to cover the passive crossings. `signoff sim signoff/berg_tank.toml headroom --corner ss_cold` read the tail node at 0.1033 V with code 0 (limit 0.1 V) and the least Vds - Vdsat at -0.0252 V with code 7 (limit 0 V), so both rows missed. The first cut had read 0.1016 V and -0.022 V. See the headroom note for the cause.
