# Phase match, attempt 3: each unit's current held against its own area

Each npn13G2 unit's IS was scaled by one over its drawn area, so that every unit carries the same current whatever its area. This is the limit that a degenerated or replica bias could reach. The two-channel schematic was run at tt over the same 10 mismatch samples as attempt 1, and the difference of the two channels' S21 phases at 79 GHz was taken in each sample.

| Figure | Value |
|---|---|
| Phase match, worst of 10 samples | 15.4 deg |
| Phase match, RMS over the samples | 9.5 deg |
| Gain match, worst of 10 samples | 0.65 dB |

With every current held the phase moves as much as before, because the area also moves each unit's junction capacitances. The bias does not set the spread.
