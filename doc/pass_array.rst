.. ============================================================================
.. pass_array.rst   datasheet of the pass and sense finger array
.. ============================================================================

===========================
Pass and sense finger array
===========================

1 Structure
===========

pass_array holds the regulator's pass device Mp and sense device M27 in one finger array of
pfet_01v8_lvt fingers of W 0.42 um and L 0.7 um. Its ports are VIN, G, D (the pass drain, OUT
in the regulator) and DS (the sense drain). The table below gives its make-up.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - rows by active columns
     - 29 by 104
   * - pass fingers
     - 3000
   * - sense fingers
     - 16, four stacks of four in series
   * - dummy fingers
     - 58, one at each end of every row
   * - area in the sign-off run
     - 6798 um2

Each gate column is one poly line through all 29 rows into a single gate strap at the top. A
met2 rail under each row takes its sources and one over it takes its drains, so the rails run
S, D, S, D up the array. The drain rails meet met3 buses at both sides, the source rails and the
dummy columns meet the n+ guard ring, which is VIN. The sense device sits in the middle of row 15,
and its drain rail piece is cut out of that row's drain rail and taken up to the DS pin on met3.
Magic holds every p diffusion within 15 um of an n-tap (LU.3), which the ring alone cannot do for
an array about 55 um tall, so after rows 10 and 20 a band of n-tap islands, one in each strip
column between the poly lines, ties the well to a VIN rail.

The generator takes an even number of columns and an even k. With an odd column count the
right dummy would stand between a drain strip and VIN, and with an odd k the last sense stack
would end on a drain strip beside a pass finger, so it refuses both. For k of 2 the single
sense drain strip gets a met2 piece wide enough to hold via2 by 0.085 um on two sides.

2 Extraction
============

The table below counts the devices of the two extracted netlists of the array. The first came
from ``signoff extract signoff/primitives.toml pass_array`` before the array's ``[[cell]]``
named ``extracted``. Since then that command writes the project's merged netlist, and
``python -m arctiler extract --flat pass_array`` writes Magic's unmerged netlist into
build/flat/ with the same 3074 devices. The second comes from ``make cells``, which runs
``python -m arctiler extract pass_array`` (Magic with ``ext2spice merge aggressive``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Of which
   * - build/extracted/pass_array.spice
     - 3074
     - one a finger
   * - build/merged/pass_array.spice
     - 18
     - the pass device with M=3000, 16 sense fingers, the dummies with M=58

signoff keeps the fingers apart, so the array is signed off on the merged netlist, named by
``extracted`` in its ``[[cell]]``. signoff's lvs and pex accepted it in the sign-off run. The
merged netlist gives each merged device ``mult`` beside ``M``, because the kit's threshold
mismatch divides by the square root of mult and not of M. Without it all 3000 fingers would
move together by one finger's offset. It also ties Magic's substrate node to ground, as
signoff's own extraction does, since a floating substrate node left the transient wrong.

3 Run time
==========

``benches/time_array.sh NETLIST`` runs benches/array_ac.sp (1 Hz to 100 MHz, 10 points a decade)
and benches/array_tran.sp (50 us with a gate step into 120 ohm and 1 uF) once each at one thread
with the kit's typical models. The table below gives the wall times on this machine, with
8 cores and no other load, for the two netlists of section 2.

.. list-table::
   :header-rows: 1

   * - Run
     - flat, 3074 devices
     - merged, 18 devices
   * - AC
     - 187.5 s
     - 4.6 s
   * - 50 us transient
     - 298.2 s
     - 6.2 s

Both netlists gave the same transconductance at 1 kHz, 25.025 mS, and the same output at 50 us,
0.5109 V. DC currents at two gate voltages agreed within 0.13 %.

4 Sense ratio
=============

benches/sense.sp holds both drains at 1.2 V, sweeps the gate and prints the pass current over the
sense current where the pass device carries 1 mA and 10 mA. The table below gives the figures of
``signoff sim signoff/primitives.toml sense --corner NAME`` on the merged netlist, and of
``--samples 30`` and ``--samples 300`` at tt. The regulator's sense_ratio row asks 2700 to 3300.

.. list-table::
   :header-rows: 1

   * - Corner
     - ratio at 1 mA
     - ratio at 10 mA
   * - tt
     - 3842
     - 3392
   * - ss_hot
     - 3534
     - 3082
   * - ss_cold
     - 3683
     - 3107
   * - ff_cold
     - 4204
     - 3631
   * - ff_hot
     - 3990
     - 3570
   * - ff_hot_low
     - 3513
     - 3124
   * - tt, 30 samples
     - 3677 to 4271, sigma 175
     - 3325 to 3512, sigma 49
   * - tt, 300 samples
     - 3496 to 4733, sigma 188
     - 3266 to 3620, sigma 55

The array misses the window. Every figure at 1 mA and four of six at 10 mA lie above 3300, and
the spread over corners and load, 3082 to 4204, is wider than the window itself. The mismatch
sigma at 10 mA, 1.5 %, is near the 2.4 % that the plan's section 3.3 expected.

5 Sense study
=============

A four-finger stack does not behave as one finger of four times the length. Its inner fingers
sit above the well's potential, which raises their threshold, and its fingers see less drain
voltage than a lone pass finger, so drain-induced barrier lowering helps the pass finger more.
At 0.33 uA a finger the pass device is in weak inversion, where both effects act
exponentially, which is why the error is largest at 1 mA.

``python3 design/pass_array/sense_study.py SERIESxPARALLEL`` simulates one pass finger against a
sense device at the six corners and scales the currents by 3000. Its 4 by 4 figures equal the
extracted array's at tt to within one count. ``--l`` sets the length of every finger, and
``--body source`` ties each sense finger's body to its own source instead of VIN. The table below
gives the configurations tried, with the smallest and largest ratio over the six corners and both
loads, and the arguments of the run that made each row.

.. list-table::
   :header-rows: 1

   * - Sense device
     - Arguments
     - Finger L
     - Smallest
     - Largest
   * - 4 in series by 4 in parallel, as built
     - ``4x4``
     - 0.7 um
     - 3082
     - 4204
   * - 4 by 5, one stack more to centre the ratio
     - ``4x5``
     - 0.7 um
     - 2465
     - 3363
   * - 2 by 2, a shorter stack
     - ``2x2``
     - 0.7 um
     - 3051
     - 3723
   * - 4 by 4 with every finger's body on its own source
     - ``4x4 --body source``
     - 0.7 um
     - 2994
     - 3653
   * - 4 by 4 at a longer finger
     - ``4x4 --l 1.0``
     - 1.0 um
     - 3050
     - 3817
   * - one finger
     - ``1x1``
     - 0.7 um
     - 3000
     - 3000

The body-on-source row cannot be drawn in one well and shows that body effect is only part of
the error. No stack of this finger keeps the ratio within a window 22 % wide over the corners,
and only a single finger, exact by count, does. A single finger has a threshold sigma near
20 mV, which the plan's finding R5 showed too large. The array keeps the plan's 4 by 4 sense
device, and the regulator's sense scheme has to change before its sense_ratio rows can be met.
The pending list holds this as ``miss:pass_array:sense_ratio``.
