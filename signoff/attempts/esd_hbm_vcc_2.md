# HBM against VCC, attempt 2: LESD with the kit's diode pair at the pad

As attempt 1, with the kit's diodevdd_2kv from RFIN to VCC and diodevss_2kv from VSS to RFIN added at the pad. Run: `signoff sim` of a copy of the esd_hbm_vcc deck with the pair added, at fast_cold, in a scratch copy of the project.

| Figure | +2 kV | -2 kV |
|---|---|---|
| Stress ratio at fast_cold | 0.54 | 4.02 |

The pair gives the positive discharge a path from the pad to VCC, but the negative one still crosses from VCC to VSS through the supply pad cell's channel, which holds the rails 6.6 to 7.5 V apart. The pair also costs 0.8 dB of gain or more at 79 GHz. The row asks at most 1, so this attempt misses it.
