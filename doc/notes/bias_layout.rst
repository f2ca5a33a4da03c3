Bias layout
===========

The bias block is drawn by ``layout/bias.tcl``, which ``make layout`` runs in Magic to write ``build/layout/bias.gds`` and, from it, ``build/layout/bias.lef``. Every device is a cell of the kit's own generator, placed through the guarded ``place`` call of ``layout/primitives.tcl`` and wired on first to third metal. The cell is flattened before the GDS is written. The schematic in ``cells/bias.spice`` keeps one 50 um filter resistor, which LVS compares with the four drawn segments in series.

Placement
---------

The cell has three tiers. All mirror units are 2/4 devices turned by 90 degrees, so that their gate heads face along the row, and neighbouring units on one gate line share a head at a pitch of 2.55 um (NMOS) or 2.64 um (PMOS). Units on different gate lines stand 3.18 um apart.

=========  ===================================================================  ==================================
Tier       Content, left to right                                               Ring
=========  ===================================================================  ==================================
bottom     xn_d1, xn_pr1, xn_ref1, xn_ref2, xn_pr2, xn_slc, xn_d2               substrate ring
middle     filter (dummy, four 12.5 um segments, dummy), xn_lp                  the same substrate ring
top        xp_d1, xp_pr1, xp_pr2, xp_slc, xp_d2, then xp_lp                     n-well ring
=========  ===================================================================  ==================================

The two reference diode units stand in the middle of the NMOS row, between the two prect units that they set through nbias, and the nslc diode stands next to xn_pr2. The three active PMOS units share the prect gate line, so they stand at the shared-head pitch without a break. A dummy with every terminal on its rail closes each end of both rows. Every unit has its source strapped to the nearest ring on first metal.

The filter lies along the middle tier as six res_high_po strips of 0.35 um. The four inner strips are joined in series on first metal at alternate ends, and both ends of the filter leave at the left. The outer strips are dummies with both heads tied to the ring, so LVS drops them as shorted. The substrate ring of the NMOS row and that of the filter share one edge.

The range inverter stands apart at the right. Its nfet (0.42/0.5) lies beside the filter and its pfet (0.84/0.5) beside the PMOS row inside the same n-well ring, with lp and lpb running between them on second metal. Its devices carry one gate head each, towards the other device.

Wiring
------

Each diode has its drain strip joined to the gate head beside it on first metal. Second-metal tracks run along the NMOS row over the devices: prect from the two prect drains, nbias over the outer heads of the prect units. Third-metal straps rise over the filter from the NMOS row to the PMOS row: prect from its NMOS track to the shared head of xp_pr1 and xp_pr2, nslc from the nslc diode's outer head to the drain of xp_slc, iref from the shared head of the reference diodes to the filter's upper end, and nbias from its track to the filter's lower end.

Ports
-----

Every port is labelled once, in the top cell.

======  =======  ====================================================
Port    Layer    Place
======  =======  ====================================================
iref    metal 3  strap from the reference diodes to the filter
lp      metal 2  inverter gate line, on the ring between the tiers
nbias   metal 3  strap from the filter to the nbias track
nslc    metal 3  strap from the nslc diode to xp_slc
prect   metal 3  strap from the prect track to the PMOS row
lpb     metal 2  inverter drain line, beside lp
vdd     metal 1  n-well ring, top side
vss     metal 1  substrate ring, bottom side
======  =======  ====================================================

Results
-------

The figures come from ``signoff run signoff/bias.toml``, which ended SIGNOFF PASS.

=====================  ===================================================================================
Check                  Result
=====================  ===================================================================================
Area                   385 um2 (22.39 by 17.20 um), inside the budget of 400 um2
DRC                    no violation in KLayout's deck or Magic's rules
LVS                    11 devices and 8 ports match, after four series segments merged and four dummies dropped
LEF                    8 pins, no metal outside a pin or obstruction
Wiring capacitance     50.8 fF in all: prect 9.3 fF, nbias 8.6 fF, iref 6.6 fF, nslc 5.8 fF, lpb 1.9 fF
=====================  ===================================================================================

The extracted wiring is smaller than the estimates that the schematic carried before (30 fF on nbias, 20 fF each on nslc, prect and lpb). Of the 8.6 fF on nbias, 1.9 fF couples to iref across the filter.

benches/bias_alone.sp feeds iref from a 1 uA source, drives lp through 10 kohm as the slicer's testbenches do, in both ranges, and copies one mirror unit of each kind onto nbias, nslc (NMOS, drain at 0.5 V) and prect (PMOS, drain at half supply). It fails unless lpb sits at the opposite rail to lp. Each row holds its unit current from 0.4 to 0.6 uA. The currents are the same in both ranges to the digits shown.

.. list-table:: bias_alone on the extracted layout, ``signoff run signoff/bias.toml``
   :header-rows: 1

   * - Corner
     - nunit (uA)
     - sunit (uA)
     - punit (uA)
   * - typical
     - 0.4958
     - 0.4963
     - 0.4994
   * - slow_cold
     - 0.4930
     - 0.4791
     - 0.4854
   * - fast_hot
     - 0.4984
     - 0.5103
     - 0.5104
   * - hot_rc_high
     - 0.4984
     - 0.5001
     - 0.5006

The schematic gives the same figures to four digits at every corner (``signoff sim signoff/bias.toml bias_alone --schematic``), since the block carries only dc currents.

In the whole macro at typical, bias_currents reads the same figures with the drawn bias and shaper as on the schematic with wire estimates at the previous revision (``signoff sim signoff/haste_slicer.toml bias_currents --corner typical``): a unit current of 0.4958 uA on nbias, 0.4994 uA on prect, 0.4963 uA on nslc, and an idle current of 10.25 uA in the fast range and 5.69 uA in the low-power range.

Failures met
------------

The first build had one error in Magic's rules (met3.6, third-metal area under 0.24 um2). The iref end of the filter had been given a via up to third metal, although iref leaves it on second metal, so the lone 0.4 um pad of third metal stood there. That end now has a first-metal via only.

Not covered
-----------

Antenna rules are not run. Mismatch between the units is not simulated on the extracted cell.
