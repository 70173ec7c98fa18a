# Phase match, attempt 2: one master mirror for both channels

Both IREF nodes were joined and fed 4.8 mA, so that one master node biases both channels and the master mirror's own mismatch is common to them. The two-channel schematic was run at tt over the same 10 mismatch samples as attempt 1, and the difference of the two channels' S21 phases at 79 GHz was taken in each sample.

| Figure | Value |
|---|---|
| Phase match, worst of 10 samples | 14.7 deg |
| Phase match, RMS over the samples | 8.9 deg |
| Gain match, worst of 10 samples | 0.36 dB |

The shared master node does not narrow the spread, so the master mirror does not set it.
