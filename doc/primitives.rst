.. ============================================================================
.. primitives.rst   datasheet of the primitive library's first cells
.. ============================================================================

==============================
Primitive library, first cells
==============================

1 Cells
=======

The compiler draws three cells in this step, each from one file in ``cells/``. The table below
gives their devices and the areas that ``signoff run signoff/primitives.toml`` reported.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Unit W / L / nf
     - Ports
     - Area
   * - nfet_lvt_unit
     - nfet_01v8_lvt
     - 2 um / 2 um / 2
     - D G S B
     - 21.9 um2
   * - pfet_lvt_unit
     - pfet_01v8_lvt
     - 0.84 um / 0.7 um / 2
     - D G S B
     - 10.6 um2
   * - mirror_1to3
     - nfet_01v8_lvt
     - 2 um / 2 um / 2, one input and three output units
     - IN OUT VSS
     - 94.1 um2

A tile is one diffusion row. Sources strap down on li to a met1 rail, drains strap up to a
met1 rail of their own, and the gates join in a poly strap under the gate rail. The body tap
lies under the source rail, inside its own n-well for the pfet. Every port is a met1 rail
labelled in the top cell.

2 Ratioed mirror
================

The mirror places its units in one row in the order OOIO, with a dummy finger at each end whose
gate, source and drain sit on VSS. Each unit has its own drain between two sources, so the
ratio is exact by unit count. The figures below come from the sign-off run and from
``signoff sim signoff/primitives.toml mirror_op --corner tt``, both on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - mirror_ratio, six corners, 1 uA in
     - under 1e-9 %
     - -2 % to 2 %
   * - mirror_ratio_3sigma, 30 samples at tt
     - 18.6 %
     - 2 % (stretch)
   * - input VGS at 1 uA, tt
     - 0.532 V
     -
   * - input gm/Id at 1 uA, tt
     - 16.6 /V
     -

Magic's extraction of the mirror holds 10 devices, one for each of the 8 active fingers and the
2 dummies, against 4 units and 2 dummies in the netlist.

3 Mismatch estimate
===================

The kit gives nfet_01v8_lvt a threshold sigma of 5.456 mV um over the square root of W L
(sw_mm_vth0 in the model library). One finger of 1 um by 2 um has 3.86 mV. The input unit
averages 2 fingers and the output 6, so their difference has a sigma of 3.15 mV. With the
gm/Id above, the current ratio has a sigma of 5.2 % and a three sigma of 15.7 %, against the
18.6 % that the 30 samples gave. A three sigma of 2 % needs about 61 times the area, near
245 um2 a unit, which agrees with the 230 um2 a device that section 4.10 of the plan gives for
the regulator's input devices and loads. The mirror keeps its first-cut size until the offset
study sizes the first stage, and the stretch row stays on the pending list.

4 Bench check
=============

``benches/mirror.sp`` feeds 1 uA into IN, holds OUT at the voltage of IN and prints
ratio_error_pct. The tests run it on controlled-source mirrors of gain 3, 3.066, 2.934 and 1.5,
which print 0 %, 2.2 %, -2.2 % and -50 %, so the sign and scale of the figure are fixed.
