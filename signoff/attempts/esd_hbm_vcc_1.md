# HBM against VCC, attempt 1: the shunt coil LESD alone, as built

The chain as built, unpowered, with the 800 pH shunt coil LESD from RFIN to VSS on the pad side of CIN. VCC is grounded, VSS floats on the kit's core supply pad cell sg13g2_IOPadVdd between the rails, PD, FC and GS are held low by a kit inverter on the chain's own rails, and IREF floats. A discharge of +2 kV and -2 kV (100 pF, 1.5 kohm, 7.5 uH) goes into RFIN. Run: `signoff sim signoff/rostra_lna.toml esd_hbm_vcc` at fast_cold, and at the other corners.

| Figure | +2 kV | -2 kV |
|---|---|---|
| Stress ratio at fast_cold | 2.52 (stage 4 reverse VBE 2.52 V) | 4.02 (VCB 6.35 V, MOS 6.63 V) |
| Stress ratio at slow_cold | | 4.57 |
| Rails | VSS 3.5 to 3.9 V above VCC, 0.54 A in the pad cell | VCC 6.6 to 7.5 V above VSS, 1.22 A in the pad cell's channel |

At tt and slow_hot the -2 kV transient stalls near 0.6 ns. The whole discharge current flows between the rails, so the row asks at most 1 and this attempt misses it.
