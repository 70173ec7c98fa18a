# HBM against VCC, attempt 3: a diode from VSS to VCC and a second supply pad cell

As attempt 1, with a kit diodevss_2kv from VSS to VCC across the rails and a second sg13g2_IOPadVdd in parallel with the first. Run: `signoff sim` of a copy of the esd_hbm_vcc deck with both added, at fast_cold, in a scratch copy of the project.

| Figure | +2 kV | -2 kV |
|---|---|---|
| Stress ratio at fast_cold | 0.56 | 2.45 (VCB 3.89 V, MOS 4.05 V) |

The diode protects the positive polarity. The negative one needs a clamp that holds the rails within about 1 V at 1.2 A, and doubling the kit's pad cell brings them only to about 4 V. The clamp between the rails is the transceiver's, so no network of the chain reaches the row's limit of 1, and this attempt misses it.
