Noise estimate counted common-mode noise
========================================

Seen in the first run of the reworked noise bench at tt: 366 uVrms, with 4.6e-7 V^2
across each F capacitor in phase 1, forty times the kT/C of its units.

Cause. The bench took each side's capacitor voltage single-ended and added the p and n
variances as if independent. The held output's common-mode noise is in both and cancels
in the differential charge.

Fix. A behavioural probe per branch takes the differential voltage across the capacitor
pair, (p left - p right) - (n left - n right), and .noise reads that. The figure at tt fell
to 206 uVrms.
