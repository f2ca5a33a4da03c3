Shaper layout
=============

The shaper is drawn by ``layout/shaper.tcl``, which ``make layout`` runs in Magic to write ``build/layout/shaper.gds`` and ``build/layout/shaper.lef``. Its six transistors are cells of the kit's generator with the sizes of ``cells/shaper.spice``, and the cell is flattened before the GDS is written.

Placement
---------

The three inverters stand in a row from left to right: the 1 um stage (0.42/1 both), the 0.5 um stage (0.42/0.5 and 0.84/0.5) and the output stage (1/0.15 and 2/0.15). The nfets lie in a substrate ring at the bottom with their diffusions on one lower edge, and the pfets in an n-well ring above with theirs on one upper edge. Each device has a single gate head, on the side that faces the gap between the two rings, and its source strip runs straight to its ring.

Wiring
------

One second-metal line for each net crosses the gap between the rings: in, n1, n2 and dout. Each line joins the nfet and pfet drains of its stage through vias on the drain strips. The gate heads of the next stage are widened on first metal towards a via placed 0.16 um past the centre of the previous drain strip. There the via stays at least 0.14 um clear of the previous stage's own head and merges with the drain line on second metal. The input lands on the left part of the first stage's heads.

Ports
-----

======  =======  ==========================================
Port    Layer    Place
======  =======  ==========================================
in      metal 2  input line, in the gap between the rings
dout    metal 2  output stage drain line, in the gap
vdd     metal 1  n-well ring, top side
vss     metal 1  substrate ring, bottom side
======  =======  ==========================================

Results
-------

The figures come from ``signoff run signoff/shaper.toml``, which ended SIGNOFF PASS.

=====================  =================================================================
Check                  Result
=====================  =================================================================
Area                   31.9 um2 (5.17 by 6.17 um), inside the budget of 100 um2
DRC                    no violation in KLayout's deck or Magic's rules
LVS                    6 devices and 4 ports match
LEF                    4 pins, no metal outside a pin or obstruction
Wiring capacitance     11.1 fF in all: n1 2.2 fF, n2 2.3 fF, dout 2.0 fF, in 1.8 fF
=====================  =================================================================

benches/shaper_alone.sp drives the shaper with one rising and one falling ramp of 200 ns from 10 to 90% inside a 2 us chip, loads dout with a sky130_fd_sc_hd__buf_2 and 20 fF as the frames do, and reads the mean current of the shaper's own supply over the chip. The slicer's slowest output edge in shaper_crowbar's drive is the falling one in the low-power range, 51 ns at slow_cold and 64 ns at fast_hot, so the bench's edge is about three times slower. The bench fails unless dout reaches both rails. The row holds the mean at 0.5 uA, the bound of shaper_mean_current_fast.

.. list-table:: shaper_alone, extracted (``signoff run signoff/shaper.toml``) and schematic (``signoff sim signoff/shaper.toml shaper_alone --schematic``)
   :header-rows: 1

   * - Corner
     - mean_ua, extracted
     - mean_ua, schematic
     - static_na, dout low
   * - typical
     - 0.061
     - 0.047
     - 0.43
   * - slow_cold
     - 0.033
     - 0.026
     - 0.005
   * - fast_hot
     - 0.415
     - 0.380
     - 375
   * - hot_rc_high
     - 0.181
     - 0.165
     - 190

At 125 C the leakage of the output stage sets most of the mean (375 nA with dout low at fast_hot), which leaves 17% of margin at that corner.

In the whole macro at typical, shaper_crowbar with the drawn bias and shaper reads a mean of 0.0198 uA in the fast range and 0.0087 uA in the low-power range, against 0.0176 uA and 0.0099 uA on the schematics with their wire estimates before the two blocks were drawn (``signoff sim signoff/haste_slicer.toml shaper_crowbar --corner typical``). Both stay far under their rows of 0.5 and 0.2 uA.

Not covered
-----------

Antenna rules are not run, and the other corners of shaper_crowbar were not run on the drawn cells.
