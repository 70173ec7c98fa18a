# Phase match, attempt 1: own reference and master mirror per channel

Each channel keeps its own IREF pin (2.4 mA) and its own two-unit master mirror, as the two-channel core is built. The two-channel schematic was run at tt over 10 mismatch samples with the kit's mismatch libraries, and the difference of the two channels' S21 phases at 79 GHz was taken in each sample.

| Figure | Value |
|---|---|
| Phase match, worst of 10 samples | 12.8 deg |
| Phase match, RMS over the samples | 8.1 deg |
| Gain match, worst of 10 samples | 0.33 dB |

The row asks for at most 5 deg in every sample, so this attempt misses it.
