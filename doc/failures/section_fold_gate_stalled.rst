Section's fold gates stalled above vbp after the mode change
============================================================

Seen in the first third-order tone at tt (``signoff sim`` of tone3, schematic, with a
stand-in for the phase generator's new lines): out3's common mode read -203.5 mV from vcm
at the first sample of the record, 40 periods after order3 rose, and the run stopped on the
common-mode check.

Cause. The section's fold gates were switched to the shared vbp through a PMOS. vbp sits
near 0.66 V, so once the gates came down to about one PMOS threshold above it the device
turned off, and they stayed there. The folds ran nearly off and the sinks pulled both
outputs low.

Fix. Every bias line of the section passes through an NMOS (vbp, vbn and vcn all sit at or
below 0.93 V). A 3 us run at tt then showed vbp at the section's folds equal to vbp within
0.1 mV.
