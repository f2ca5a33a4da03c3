Slicer output stuck high
========================

The first frame run at typical (frame_fast_9, schematic) counted 32 errors out of 32 chips, with dout held high through the whole frame.

Cause
-----

The first stage output o1 drove the gates of a second stage made of four 16/4 PMOS devices, about 2 pF with the Miller share. With 1 uA per side of the pair, o1 slewed at well under 1 V/us and never completed an edge within a 2 us chip.

Fix
---

The second stage is one 4/1 PMOS device. Its gate adds a few tens of femtofarads, so o1 settles within the chip. Its offset contribution stays small because the first-stage gain divides the difference between its source-gate voltage and the load's. With that change alone frame_fast_9 at typical counted 0 errors (signoff sim, schematic). The slicer was resized again later for delay and headroom, as the slicer delay and headroom notes describe.
