.. ============================================================================
.. primitives.rst   datasheet of the primitive library's first cells
.. ============================================================================

=========================
Primitive library, cells
=========================

1 Cells
=======

The compiler draws thirteen cells, each from one file in ``cells/``. The table below gives their
devices and the areas that ``signoff run signoff/primitives.toml`` reported.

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
   * - res_xhigh_unit
     - res_xhigh_po
     - 2.85 um / 69.785 um
     - R0 R1 B
     - 294 um2
   * - divider_1to2
     - res_xhigh_po
     - 2.85 um / 69.785 um, four units under the tap and eight over it
     - TOP TAP VSS
     - 3553 um2
   * - mim_unit
     - cap_mim_m3_1
     - 19.25 um / 19.25 um
     - TOP BOT
     - 405 um2
   * - mim_c1
     - cap_mim_m3_1
     - 19.25 um / 19.25 um, four by four units
     - TOP BOT
     - 7035 um2
   * - nvt_unit
     - nfet_03v3_nvt
     - 4 um / 0.9 um / 2
     - D G S B
     - 20.2 um2
   * - ring_p
     - nfet_01v8_lvt in a p+ ring
     - 2 um / 2 um / 2
     - D G S B
     - 40.3 um2
   * - ring_n
     - pfet_01v8_lvt in an n+ ring
     - 12 um / 7 um / 2
     - D G S B
     - 184 um2
   * - pair_input
     - pfet_01v8_lvt
     - 12 um / 7 um / 2, four units a side, ABBA over BAAB
     - GA GB DA DB S B
     - 1824 um2
   * - pass_array
     - pfet_01v8_lvt
     - 0.42 um / 1.0 um, 6000 pass and 32 sense fingers
     - D DS DSENSE G VIN
     - 17025 um2
   * - pass_wide
     - pfet_01v8_lvt
     - 5.0 um / 1.0 um, 3000 pass and 16 sense fingers
     - D DS DSENSE G VIN
     - 28796 um2
   * - sample_mirror
     - nfet_01v8_lvt
     - 16 um / 2 um / 4, 80 diode, 5 clamp and 1 compensation sub-units
     - IN CLAMP COMP VSS
     - 7750 um2

A tile is one diffusion row. Sources strap down on li to a met1 rail, drains strap up to a
met1 rail of their own, and the gates join in a poly strap under the gate rail. The body tap
lies under the source rail, inside its own n-well for the pfet. The two pass and sense arrays
share a datasheet of their own, the pass and sense finger array. Every port of the MOS and
resistor cells is labelled on met1 in the top cell, and every port of the MIM cells on met4.
A generator refuses a size that has no model bin with the cell's name and the device's, and for
a device of several fingers it gives both the finger width and the whole width W. It also
refuses a finger width, length or side that lies off the 5 nm grid, which it could only draw
rounded, away from the value in the netlist.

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

5 Resistor tile and divider
===========================

A res_xhigh_po strip has a head of 2.08 um at each end with 0.19 um by 2.0 um contact slots, li
that runs 80 nm onto the body, and a met1 pad. The drawn body is the model's l, which is also
what Magic extracts. The compiler's resistance figure takes the kit model's body and head terms
at the nominal corner and low bias. The table below compares it at one point, the unit tile,
with a hand calculation of 2000 ohm/sq over the drawn body plus 188.2 ohm um over W + 1.41 um
for each head, and with ``signoff sim signoff/primitives.toml resistor --corner tt`` on the
extracted tile. The tests repeat both comparisons within 5 %.

.. list-table::
   :header-rows: 1

   * - Source
     - Unit resistance
     - Against the compiler
   * - compiler figure
     - 50.00 kohm
     -
   * - hand calculation
     - 49.06 kohm
     - -1.9 %
   * - ngspice on the extracted tile, tt
     - 50.00 kohm
     - 0.0 %

The divider strings twelve units in series by met1 links, with a dummy strip at each side
whose heads are tied to VSS and a substrate tap under the string. Its met1 straps to VSS are at
most 2.75 um wide. Straps as wide as a 5.73 um strip made met1 over 3 um wide, which Magic's
met1.3a takes as large metal, and failed its spacing beside the tap rail. It carries 600 kohm, so 2 uA
at 1.2 V. The sign-off run gave these figures for benches/divider.sp, which holds TOP at the
corner's supply and prints the tap against one third of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - divider_ratio, six corners
     - 0.025 % to 0.032 %
     - -0.5 % to 0.5 %
   * - divider_ratio_3sigma, 30 samples at tt
     - 0.394 %
     - 0.5 % (stretch)

The kit gives the body a mismatch of 4.64 % over the square root of W L. A unit of 2.85 um by
69.785 um has 0.33 %, the four units under the tap 0.165 % and the eight over it 0.117 %. The
tap ratio then has a sigma of two thirds of their root sum square, 0.135 %, and a three sigma of
0.40 %, against the 0.394 % that the samples gave. The width of 2.85 um is the narrowest that
brings the three sigma under 0.5 % at 600 kohm, and W of 1.41 um would give about 0.8 %.

6 MIM tile and C1
=================

A cap_mim_m3_1 unit has its bottom plate on met3 and its top plate, capm, reached from met4
through a grid of via3. The bottom plate is brought up to a met4 strip through a via3 column
beside the unit. The netlist lists the top plate first. The compiler's capacitance figure is
the kit model's area term with the edge growth dw of 0.15 um on each side. The table below
compares it at the unit tile with 2 fF/um2 over the drawn plate and with
``signoff sim signoff/primitives.toml mim --corner tt`` on the extracted tile.

.. list-table::
   :header-rows: 1

   * - Source
     - Unit capacitance
     - Against the compiler
   * - compiler figure
     - 752.7 fF
     -
   * - hand calculation
     - 741.1 fF
     - -1.5 %
   * - ngspice on the extracted tile, tt
     - 787.9 fF
     - +4.7 %

Magic's extraction adds 33 fF of met4 to met3 wiring capacitance between the unit's own plates,
across the capm that lies between them, and that is most of the 4.7 %. The sign-off figures of
every MIM cell carry it. C1 is four by four units on one bottom plate with the top plates
joined on met4, 12.04 pF by the compiler's figure, with 668 fF of wiring capacitance in its
extraction.

7 Native tile
=============

The nfet_03v3_nvt tile is the finger row of the other MOS tiles inside two markers, the thick
oxide (hvi) and the native area marker, with lvtn over the gates. Magic reads that combination
as nfet_03v3_nvt, and reads a device that lies wholly outside the thick oxide as a thin one, so
both markers cover the row, its rails and its tap with 0.3 um to spare. The compiler accepts
only L of 0.5 um to 0.908 um, the span of the model's two bins. The mirror and the ring cell
draw the same markers over their row, and the pair draws them as one box over both rows, inside
its ring. The finger array is drawn for the pfet pass device only and refuses any other device.

8 Guard rings and the input pair
================================

A guard ring is a closed tap ring 0.41 um wide, p+ in the substrate or n+ for an n-well, with a
contact every 0.36 um along its centre line, li and met1 all round, and an mcon on every other
contact. ring_p and ring_n each hold one device with no tap of its own, so the ring is its only
body contact.

The pair generator draws a pfet pair in an n+ ring over its n-well, and an nfet pair, such as
matched loads, in a p+ ring in the substrate. The input pair has two rows, ABBA over BAAB, with a dummy finger at each end of each row whose
gate, source and drain sit on S. Each unit has its own drain between two sources, and each
finger its own gate contact and li strap up to the rail of its gate net. Vertical met2 straps
join each net's rails in the two rows, and the n+ ring around everything is the well contact B.
benches/pair.sp feeds 1 uA into S, holds GA and GB at 0.4 V and both drains at 0.1 V, and
prints the offset as the current imbalance over the differential transconductance. The figures
below come from the sign-off run and from
``signoff sim signoff/primitives.toml pair --corner tt --samples 300``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - pair_offset, sigma of 30 samples at tt
     - 0.716 mV
     - 1.0 mV (stretch)
   * - pair offset, sigma of 300 samples at tt
     - 0.740 mV
     -

The kit gives pfet_01v8_lvt a threshold sigma of 10.89 mV um over the square root of W L. A
device of 8 fingers of 6 um by 7 um has 0.59 mV, and the pair's offset 0.84 mV, which the
samples meet to within 12 %.

9 Layout check
==============

``make check-layout`` runs ``arctiler/check.py`` on every built cell. It reads the GDS alone for
the drawing and the cell's netlist for the units. Each cell file declares its array kind as
``KIND``, apart from the ``PARAMS`` that draw it, and the check takes its rules from its own
table of kinds, given below, never from the parameters. A cell that loses its dummies or its
ring from both its drawing and its netlist is therefore still held to them, and a new cell is
checked as soon as its file names a kind.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
     - Rules
   * - tile
     - nfet_lvt_unit, pfet_lvt_unit, nvt_unit
     - unit_count
   * - ring
     - ring_p, ring_n
     - guard_ring, unit_count
   * - mirror
     - mirror_1to3, sample_mirror
     - end_dummies, unit_count
   * - pair
     - pair_input
     - end_dummies, guard_ring, unit_count, centroid
   * - fingers
     - pass_array, pass_wide
     - end_dummies, guard_ring, unit_count
   * - resistor, divider
     - res_xhigh_unit, divider_1to2
     - unit_count, and end_dummies for the divider
   * - mim
     - mim_unit, mim_c1
     - unit_count

end_dummies asks for a finger whose gate, source and drain share one net at both ends of every
row, and a strip whose heads share one net at both sides of a string. guard_ring asks for a tap
ring whose hole holds all the diffusion, with no stretch of more than 1 um without a contact on
any side, and probes the ring's net at its lower left corner. The probe must find tap there on a
labelled net. centroid holds the gate centroids of the pair's two halves within one grid step of
5 nm.

unit_count works in two steps. It first counts the fingers, strips, MIM plates and metal
resistors drawn between each set of port nets, with every inner net under one name, against
those the netlist asks for. The metal under a res marker is cut out of its layer's net, and each
resistor body is read by the nets of the metal beyond its two ends, which is how the pass and
sense array's four DSENSE links are held to the netlist. It then compares how the inner nets
join the elements. Each side becomes a graph of elements and nets, and the two graphs are
refined together by colour, with ports keeping their names, until no class splits. A met1 short
across unit 2, 3 or 6 of the divider leaves the first counts unchanged while the tap ratio
becomes 3/11 or 4/11, and it fails here as an inner net that joins four strip ends.
Colour refinement cannot tell some regular graphs apart, such as two separate rings of inner
nets from one ring twice as long. No generator draws such a ring, and the test case of it stays
on the pending list as ``miss:check:inner_net_rings``. A source or drain probe that finds no
diffusion beside a gate also fails.

A missing or unreadable GDS or netlist, a cell file that is missing, declares no kind, declares
it twice or names a kind that the table lacks, and a crash of the check are failures. Each
failure line names its rule.

10 Sample mirror
================

The sample mirror is M31 of the regulator with its two copies. Its diode IN takes 16 IL / 3000
from the sense device through the drain equaliser. CLAMP gives one sixteenth of that, Is = IL /
3000, to the clamp's M34, and COMP gives one fifth of Is to M19 of the dynamic compensation.
Every ratio is set by unit count. The mirror is drawn in sub-units, 16 F in the diode, F in
CLAMP and one in COMP, where F is ``FRACTION`` in ``cells/sample_mirror.py``. F is 5 until the
regulator's sizing step sets it.

The regulator's protection round made the sub-unit four fingers of 4 um at L 2 um, so that the
diode stays near 0.5 V at 40 mA of load and the drain equaliser can pull DS down in a short
(design review finding R18). The sizing puts that diode at 0.38 V to 0.54 V over the corners,
0.539 V at ss_cold the one miss. The new sub-unit works in weak inversion, and a run of
``signoff run signoff/primitives.toml`` on it gave the sample_mirror_ratio_mc row -2.58 % to
2.03 % in 30 samples, sigma 1.20 %, two outside, which signoff/pending lists. Sections 10.1 and
10.2 below describe the first cut's sub-unit of 0.84 um at L 10 um and the study that chose it.

10.1 Structure
--------------

``mirror_rows`` in ``arctiler/arrays/mirror.py`` places the 86 sub-units in ten rows of eight or
nine, in the order below, from the lowest row up (I the diode, C CLAMP, c COMP).

.. code-block:: text

   I I I I I I I I
   I I I I I I I I
   I I C I I I C I I
   I I I I I I I I I
   I I I I c I I I I
   I I I I C I I I I
   I I I I I I I I I
   I I C I I I C I I
   I I I I I I I I
   I I I I I I I I

Each row reads the same from either end about one common centre, so every port's gate centroid
lies on the diode's in x. A port with an odd count takes the centre slot of a row of odd length,
so COMP and CLAMP sit at the centres of the two middle rows, and CLAMP's other four sub-units
stand in mirrored pairs in the third and eighth rows. In y CLAMP's centroid lies 0.43 um from the
diode's. COMP's lies 2.1 um away, half the row pitch of 4.255 um, because one sub-unit can only
stand in one row of an even stack.

A sub-unit is two fingers with its drain between two sources, as in the 1:3 mirror. Each row
has a dummy finger at each end whose gate, source and drain sit on VSS, and the rows of eight
carry two dummies at each end so that every row is equally long. Each row has its own substrate
tap under its VSS rail, and no guard ring surrounds the array, which is the mirror's convention.
Met2 straps beside the rows join each net's rails, and the ports are labelled on the lowest
row's rails. The cell measures 210.2 um by 42.15 um.

10.2 Sub-unit size
------------------

A sub-unit is two fingers of 0.42 um at L 10 um, 722 um2 of gate in all. The size was chosen for
a ratio sigma under 1 % at 53 uA, the sample at 10 mA of load, and for every one of the 30
fixed-seed samples of the sample_mirror_ratio_mc row inside 2 %. The table below gives the
study. Each size ran ``signoff run signoff/primitives.toml --only pex`` and then
``signoff sim signoff/primitives.toml sample_mirror --corner tt --samples N`` on the extracted
cell, with N of 30 and of 300.

.. list-table::
   :header-rows: 1

   * - L
     - Gate area
     - Ratio error sigma, 300 samples
     - Ratio error range, 30 samples
   * - 7 um
     - 506 um2
     - 0.87 %
     - -2.71 % to 1.27 %
   * - 8 um
     - 578 um2
     - 0.80 %
     - -1.43 % to 1.74 %
   * - 9 um
     - 650 um2
     - 0.70 %
     - -1.66 % to 2.53 %
   * - 10 um
     - 722 um2
     - 0.58 %
     - -1.06 % to 1.48 %

L 7 um meets the 1 % sigma with about 500 um2, but one of its 30 samples falls outside the 2 %
window, and at a sigma of 0.87 % about every second set of 30 samples would. A sigma near 0.6 %
puts the window at 3.4 sigma, where 30 samples stay inside it with 98 % odds, and L 10 um gives
that. The schematic, run with ``--schematic`` in the same way, gave 0.84 % at L 7 um and 0.60 % at
L 10 um over 300 samples. Wider fingers of the same area did worse because they run at a higher
gm/Id. Two fingers of 0.5 um at L 6 um (516 um2 in all) gave 0.98 % on the schematic, against
0.84 % for two of 0.42 um at L 7 um.

The kit gives nfet_01v8_lvt a threshold sigma of 5.456 mV um over the square root of W L. One
sub-unit of 0.84 um by 10 um has 1.88 mV, and the difference between the diode's 80 sub-units
and CLAMP's 5 has 0.87 mV. With the gm/Id of 6.93 /V below this gives a ratio sigma of 0.60 %,
which the samples meet.

10.3 Figures
------------

``benches/sample_mirror.sp`` feeds 53 uA into IN, holds CLAMP and COMP at the voltage of IN, and
prints ratio_error_pct (the diode's current over CLAMP's against 16), comp_ratio_error_pct
(CLAMP's over COMP's against 5), the diode's vgs_v and gm_id at 53 uA, and ratio_error_low_pct
at 0.53 uA, the sample at 0.1 mA of load. The tests run it on a controlled-source stand-in of
known ratios, so the sign and scale of each figure are fixed. The table below gives the figures
of ``signoff sim signoff/primitives.toml sample_mirror --corner NAME --samples 0`` on the
extracted cell at the six corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - ratio_error_pct
     - comp_ratio_error_pct
     - ratio_error_low_pct
     - vgs_v
     - gm_id
   * - tt
     - -3.2e-9 %
     - -2.0e-10 %
     - -1.1e-7 %
     - 0.718 V
     - 6.93 /V
   * - ss_hot
     - -3.3e-9 %
     - -6.5e-11 %
     - -1.8e-7 %
     - 0.757 V
     - 5.34 /V
   * - ss_cold
     - 1.9e-9 %
     - 2.1e-10 %
     - -1.9e-7 %
     - 0.766 V
     - 7.82 /V
   * - ff_cold
     - -4.6e-9 %
     - 1.3e-10 %
     - -1.6e-7 %
     - 0.687 V
     - 8.79 /V
   * - ff_hot
     - -3.1e-9 %
     - -7.9e-11 %
     - 1.2e-8 %
     - 0.662 V
     - 6.11 /V
   * - ff_hot_low
     - -3.1e-9 %
     - -7.9e-11 %
     - 1.2e-8 %
     - 0.662 V
     - 6.11 /V

The ratios are exact by count at every corner, since every sub-unit sees the same voltages.
The supply does not reach the mirror, so ff_hot and ff_hot_low agree. Mismatch alone moves the
ratios, and the table below gives it at tt from
``signoff sim signoff/primitives.toml sample_mirror --corner tt --samples 30`` and
``--samples 300``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 samples
     - 300 samples
     - Limit
   * - ratio_error_pct, sigma
     - 0.62 %
     - 0.58 %
     -
   * - ratio_error_pct, range
     - -1.06 % to 1.48 %
     - -1.44 % to 1.77 %
     - -2 % to 2 % (sample_mirror_ratio_mc)
   * - comp_ratio_error_pct, sigma
     - 1.30 %
     - 1.42 %
     -
   * - ratio_error_low_pct, sigma
     - 2.11 %
     - 1.98 %
     -

COMP is a single sub-unit against CLAMP's five, so its ratio spreads more than twice as far. At
0.53 uA the sub-units run in weak inversion, where the ratio's sigma is near 2 %. The 32 sense
fingers alone spread with a sigma of 3.29 % already at 1 mA of load (doc/pass_array.rst,
section 3), so a tighter mirror at light load would buy nothing. gm/Id is highest at ff_cold,
8.79 /V against 6.93 /V at tt, so mismatch there would spread the ratio by about a quarter more
than the samples at tt show.

The cell takes 8860 um2, about 18 % of the regulator's 0.05 mm2 area goal, because each row of
0.42 um fingers carries about 3.8 um of rails, tap and gap. Rows mirrored in pairs about a
shared VSS rail and tap would save part of that.
