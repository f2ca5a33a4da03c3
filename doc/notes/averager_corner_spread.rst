Averager time constant at hot_rc_high
=====================================

The averagers' time constants were budgeted as 8 us and 20 us with a spread of -27% to +35%, and their own rows hold 5.84 to 10.8 us and 14.6 to 27 us at typical, slow_cold and fast_hot. The kit's spread is wider. The ff corner narrows the poly, which raises res_high_po by about 3.5%, and at 125 C with res and cap high the time constants reach 11.26 us and 27.8 us, about +38% of typical. The full spread over the kit's corners and temperatures is about -28% to +39% (threshold_tc, schematic). No centring of R or C fits that into the old bounds, so the corner hot_rc_high has rows of its own.

Bounds at hot_rc_high
---------------------

The upper bound comes from the residue that the preamble leaves. When the carrier turns on, env rises by about 175 mV at hot_rc_high under a 300 mV carrier (0.7335 V at rest to a mean of 0.9077 V, frame_fast_9 at hot_rc_high, schematic), and the averager follows with its time constant. The 20-chip preamble is 40 us in the fast range and 100 us in the low-power range. After the preamble the settled least overdrive of a zero chip is about 16 mV at this corner, and the least-overdrive rows hold 9 mV, so the residue must stay under about 6 mV. That gives

.. math::

   \tau \le \frac{T_\mathrm{preamble}}{\ln(175\,\mathrm{mV} / 6\,\mathrm{mV})}

which is 11.8 us in the fast range and 29.6 us in the low-power range. The lower bounds, 7.4 us and 18.1 us, are 90% of the typical time constants. With res and cap both high the averager cannot be faster than at typical, so a figure below them means a wrong resistor or capacitor, not a corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Bounds
   * - threshold_tau_fast
     - typical, slow_cold, fast_hot
     - 5.84 to 10.8 us
   * - threshold_tau_lp
     - typical, slow_cold, fast_hot
     - 14.6 to 27 us
   * - threshold_tau_fast_hot_rc_high
     - hot_rc_high
     - 7.4 to 11.8 us
   * - threshold_tau_lp_hot_rc_high
     - hot_rc_high
     - 18.1 to 29.6 us

Crossings
---------

The fastest averager is at ss, -40 C and 1.62 V with res and cap low, a crossing that no locked corner reaches. There the first units of the drawn threshold gave a low-power time constant of 14.52 us against 14.6 us (threshold_alone, extracted). The low-power plates were made 1.2% larger, which gives 14.87 us there and 29.02 us at hot_rc_high against 29.6 us (threshold_tc, extracted). The fast averager reads 5.95 us and 11.56 us at the same two ends against 5.84 us and 11.8 us. The crossing stays in CI as the corner cold_rc_low of the threshold's own configuration, whose rows span the whole macro's averager bounds.
