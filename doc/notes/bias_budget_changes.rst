Bias currents against the plan
==============================

The mirror unit is a 2/4 NMOS device at 0.5 uA, and the reference diode is two such units, so that every branch is a whole number of units and each range switch turns off whole units.

The plan gave the slicer 2.0 uA of tail and 2.0 uA of second stage in the fast range and 0.8 uA each in the low-power range. The design uses the following, because the fast-range delay budget of 100 ns at 10 mV could not be met at 2.0 uA (see the slicer delay note) and 0.8 uA is not a whole number of units.

.. list-table::
   :header-rows: 1

   * - Branch
     - Fast range
     - Low-power range
   * - slicer tail
     - 5.0 uA (10 units)
     - 1.0 uA (2 units)
   * - second-stage sink
     - 2.0 uA (4 units)
     - 0.5 uA (1 unit)
   * - follower sink, replica stack, prect branch, reference
     - 1.0 uA each
     - 1.0 uA each

Supply power at typical is 17.9 uW in the fast range and 9.5 uW in the low-power range (frame_fast_9 and frame_lp_9, signoff run, schematic), against the specification's 30 uW and 15 uW. The plan's estimate of 15.3 uW for the fast range is exceeded by the slicer's extra 3.0 uA.
