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
in the regulator), DS (the sense drain) and DSENSE (a tap of the pass drain rails that carries
no current). The table below gives its make-up.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - rows by active columns
     - 29 by 104
   * - pass fingers
     - 3000
   * - sense fingers
     - 16 in parallel, four groups of four
   * - dummy fingers
     - 58, one at each end of every row
   * - size and area in the sign-off run
     - 114.69 um by 59.775 um, 6855.6 um2

Each gate column is one poly line through all 29 rows into a single gate strap at the top. A
met2 rail under each row takes its sources and one over it takes its drains, so the rails run
S, D, S, D up the array. Each sense group stands on active columns 51 to 54, the middle four
of 104, in rows 12, 14, 16 and 18, which are two and four rows below and above the middle
row 15. Every sense finger therefore shares its gate column, its source rail and its row with
pass fingers, and the centroid of the 16 sense fingers lies on the centre of the diffusion, as
that of the pass fingers does. The drain strips of a group go up to a piece cut out of its
row's drain rail, and a met3 line joins the four pieces to the DS pin above the gate strap.

24 met3 straps 1 um wide cross the rails on every fourth gate column outside the middle 14
columns, alternately D and VIN, mirrored about the middle. Each strap takes two via2 on every
rail of its own net and ends in a met4 bar 4 um tall, the VIN bar over the lowest rows and the
D bar over the highest. The two bars are the VIN and D pins, so the level above joins each
along its whole length. The source rails and the dummy columns also meet the n+ guard ring.
After rows 10 and 19 a band of n-tap islands, one in each strip column between the poly lines,
ties the well to a VIN rail, because Magic holds every p diffusion within 15 um of an n-tap
(LU.3). The bands sit symmetrically about the middle row, so the sense groups do too.

DSENSE taps the drain rail of each sense row two strip columns left of the group. The tap's
via2 lands on met3, and a met3 link 0.4 um wide and 1 um long under the met3 resistor marker
joins it to the DSENSE line. Magic extracts each link as the kit's res_generic_m3, about
0.12 ohm, and the netlist holds the same four links, so DSENSE is a net of its own in LVS
although the tap carries no current. The regulator's drain equaliser holds DS at DSENSE, which
takes the drain rails' own drop out of the sense ratio (design review finding R12).

The generator takes an even number of columns, an odd number of rows of at least 7 and a
multiple of 16 sense fingers. It refuses a column count that would put a source strip off the
group's middle, and an array too narrow for a VIN and a D strap on each side of the lines.

2 Sense ratio at the corners
============================

benches/sense.sp holds the pass drain at 1.2 V and the sense drain at DSENSE, sweeps the gate
and prints the pass current over the sense current where the pass device carries 1 mA and
10 mA. The ratio is 3000:16 by count, 187.5. In ``signoff run signoff/primitives.toml`` the
ratio was 187.50 at 1 mA and at 10 mA at all six corners, with an error under 1e-5 %, which is
the interpolation of the bench's measure. The project's rows sense_ratio_1ma and
sense_ratio_10ma hold the error within 2 % at every corner.

3 Sense ratio under mismatch
============================

Mismatch of the 16 sense fingers is what moves the ratio. The table below gives the figures
of ``signoff sim signoff/primitives.toml sense --samples 30`` and ``--samples 300`` at tt.

.. list-table::
   :header-rows: 1

   * - Samples
     - ratio at 1 mA
     - ratio at 10 mA
   * - 30
     - 171.0 to 209.0, sigma 4.79 %
     - 182.3 to 193.7, sigma 1.45 %
   * - 300
     - 164.4 to 213.5, sigma 4.8 %
     - 180.1 to 195.0, sigma 1.45 %

The sigma of 1.45 % at 10 mA is near the 1.3 % that the plan expected for 16 fingers. The
project's row sense_ratio_mc asks every one of 30 samples to stay within 2 % at 10 mA, and the
array misses it, from -2.76 % to 3.33 %. A sample falls outside 2 % with a chance of about
17 % at this sigma, so about five of 30 do. Three attempts were run on arrays drawn by the same
generator in the same 104 by 29 array, with the bench's ratio changed to the count of each,
and the table below gives their ratio errors at 10 mA.

.. list-table::
   :header-rows: 1

   * - Sense fingers
     - Pass fingers
     - 30 samples
     - 300 samples
   * - 16, as built
     - 3000
     - -2.76 % to 3.33 %
     - sigma 1.45 %
   * - 32
     - 2984
     - -1.93 % to 2.32 %
     - sigma 1.02 %
   * - 64
     - 2952
     - -0.98 % to 2.02 %
     - sigma 0.69 %

Even 64 fingers leave one of 30 samples past 2 %, and each step changes the sample mirror's
division and the equaliser's current. The array keeps the plan's 16 fingers, whose sigma
suits the regulator's own sense_ratio_mc window of 2700 to 3300, and the row stands in the
pending list with its figure.

4 Rail budget
=============

``make rails`` runs ``python -m arctiler rails pass_array``, which reads the GDS alone. It cuts
each metal layer into rectangles, makes each a resistor chain along its long axis at the
kit's nominal sheet resistance, joins the layers through every cut at its nominal resistance,
and takes each pin's metal as one node. It injects a pass current of 10 mA, shared alike by
the pass fingers and at the same current per finger into the sense fingers, at each strip's
licon, and solves the network of each side against its pin. The table below gives its figures
for the array as built.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - rail resistance, VIN pin through the array to the D pin
     - 1.035 ohm (0.516 source side, 0.519 drain side)
     - 3 ohm
   * - average pass source less average sense source, at 10 mA
     - +0.285 mV
     - 1 mV either way
   * - average sense drain with DS held at DSENSE less average pass drain, at 10 mA
     - +0.308 mV
     - 1 mV either way
   * - worst pass finger, source drop and drain rise
     - 5.75 mV in the top row and 5.61 mV in the bottom row, both in the middle column
     -

The licons take 0.80 ohm of the 1.035 ohm, a single licon of 600 ohm on each strip, and the
met3 straps 0.11 ohm. The same licon drop lies under every pass and every sense drain, so the
drain figure compares the sense drains with DS held at DSENSE, not DSENSE itself. DSENSE alone
sits 4.31 mV below the average pass drain, which is that licon drop. The command also writes
build/rails/pass_array.spice, the merged netlist with a T network of resistors on each side
that gives the average pass and sense finger these drops, for the regulator's dropout, sense
and ilim rows with rails.

tests/test_rails.py holds the computation to a hand calculation of one met2 rail fed at one
end with fingers along it, within 1 %, and to cases just past 3 ohm and 1 mV on each side. As
a second simulation, ``benches/rails_sense.sh build`` runs benches/sense.sp on the merged
netlist and on the copy with the rails. The table below gives the ratios of that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - merged, 1 mA and 10 mA
     - with the rails, 1 mA
     - with the rails, 10 mA
   * - tt
     - 187.50
     - 187.57
     - 187.84
   * - ss_hot
     - 187.50
     - 187.58
     - 188.08
   * - ss_cold
     - 187.50
     - 187.59
     - 188.08
   * - ff_cold
     - 187.50
     - 187.58
     - 187.83
   * - ff_hot
     - 187.50
     - 187.57
     - 187.76
   * - ff_hot_low
     - 187.50
     - 187.57
     - 188.09

The rails raise the ratio by at most 0.32 %, at the corners where the pass device is in triode
at 1.4 V. The plan's sensitivities of 0.4 % to 0.65 % a millivolt on the source side and 0.35 %
to 0.41 % a millivolt on the drain side give 0.22 % to 0.31 % for the two differences above.

The computation uses nominal sheet and cut resistances at 27 C, leaves out the p+ diffusion
between the channel and its licon, spreads no current across a rectangle's width and gives
every finger the same current. Hot metal and contacts raise every figure, and no run here
gives them at the resistance corners.

5 Extraction and run time
=========================

The table below counts the devices of the two extracted netlists of the array. ``python -m
arctiler extract --flat pass_array`` writes Magic's unmerged netlist into build/flat/, and
``make cells`` runs ``python -m arctiler extract pass_array`` (Magic with ``ext2spice merge
aggressive``) into build/merged/.

.. list-table::
   :header-rows: 1

   * - Netlist
     - MOS lines
     - Of which
   * - build/flat/pass_array.spice
     - 3074
     - one a finger, and the four DSENSE links
   * - build/merged/pass_array.spice
     - 3
     - the pass device with M=3000, the sense device with M=16, the dummies with M=58, and the
       four links

signoff keeps the fingers apart, so the array is signed off on the merged netlist, named by
``extracted`` in its ``[[cell]]``, which signoff's lvs and pex accepted in the sign-off run.
The merged netlist gives each merged device ``mult`` beside ``M``, because the kit's threshold
mismatch divides by the square root of mult and not of M. It ties Magic's substrate node to
ground, as signoff's own extraction does. Magic gives the metal of each link a node that no
device reaches, which made ngspice's operating point singular, so the 19 capacitors of those
nodes, 0.53 fF in all, are left out and a comment line says so.

``benches/time_array.sh build/merged/pass_array.spice`` runs benches/array_ac.sp (1 Hz to
100 MHz, 10 points a decade) and benches/array_tran.sp (50 us with a gate step into 120 ohm and
1 uF) once each at one thread with the kit's typical models. On this machine, with 8 cores, the
AC run took 4.2 s and the transient 3.7 s, with a transconductance of 25.025 mS at 1 kHz and
0.5109 V at 50 us, the same figures as the array with the 4 by 4 stack gave. The flat netlist
was not timed again. With the stack it took 187.5 s and 298.2 s for the same two runs.

6 The series stack that it replaced
===================================

The array was first built with a sense device of 4 by 4 fingers in series and parallel, one
finger's W/L and the mismatch of 16 fingers, for a ratio of 3000:1. On the merged netlist its
pass over sense current ran from 3082 to 4204 over the six corners at 1 mA and 10 mA, against
the regulator's window of 2700 to 3300. A four-finger stack does not behave as one finger of
four times the length. Its inner fingers sit above the well's potential, which raises their
threshold, and its fingers see less drain voltage than a lone pass finger, so drain-induced
barrier lowering helps the pass finger more. At 0.33 uA a finger the pass device is in weak
inversion, where both effects act exponentially.

``python3 design/pass_array/sense_study.py SERIESxPARALLEL`` simulates one pass finger against a
sense device at the six corners and scales the currents by 3000. The table below gives the
configurations it tried, with the smallest and largest ratio over the six corners and both
loads, and the arguments of the run that made each row.

.. list-table::
   :header-rows: 1

   * - Sense device
     - Arguments
     - Finger L
     - Smallest
     - Largest
   * - 4 in series by 4 in parallel, the first build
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

No stack of this finger kept the ratio within a window 22 % wide over the corners, and only
fingers in parallel, each like a pass finger, are exact by count. The plan therefore moved to
16 parallel sense fingers and a sample mirror that divides their current by 16, which is the
array of section 1.
