Drawn parts placed off the axis
===============================

Seen in the first assembly of the first integrator: metal4 spacing errors from both DRC decks at
y = 51 um, on the pitch of the capacitor array, and LVS shorting oap to vss.

Cause. Magic's getcell puts the bounding box of the child at the box, not its origin,
so every part sat with its lower edge on the axis instead of straddling it.

Fix. The script reads each part's own bounds after drawing it and places the part by its
lower-left corner at the bounds it has in its own cell, which puts its origin on the axis.
