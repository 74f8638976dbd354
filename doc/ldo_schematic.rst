.. ============================================================================
.. ldo_schematic.rst   the regulator's schematic and its sign-off figures
.. ============================================================================

=====================
Regulator schematic
=====================

1 Cell
======

The ldo cell is the 1.2 V regulator with the ports VIN, OUT, SENSE, VREF and VSS. Its
netlist, build/spice/ldo.spice, is written by ``make cells`` from cells/ldo/ldo.py, which
reads every size from design/ldo/sizes.toml. The file holds the ldo subcircuit and the
subcircuits of the drawn cells that it uses. Every element is a device of the kit or one of
those cells, and the benches hold every source, load and probe. The cell has no layout yet.

2 Blocks
========

The table below names each block's devices as the netlist does. A name joined by an
underscore, such as M1_M2, is an instance of a drawn cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Function
   * - bias
     - M15 (native), R3, M14, M11, M12, M13, M8
     - I0 = (VREF minus VGS15) / R3, copied to SENSE through M12 and M13
   * - first stage
     - M1_M2 (ldo_pair), M3_M5 and M4_M6 (ldo_mirror), M7, M9, M10, M35 to M38
     - tail from SENSE, pair at FB and VREF, 3:1 outputs under cascodes into X
   * - cascode gates
     - M39 to M42
     - one diode a gate, each fed half an I0
   * - Miller capacitor
     - C1 (ldo_c1), 12 units of cap_mim_m3_1, 8.0 pF
     - from SENSE into the source of M35
   * - dynamic compensation
     - R8, C2, M19 in M31_M34_M19
     - series RC from X to ground, its resistance R8 of 150 kohm plus R18, the channel of M19
   * - second stage
     - M20, R6, M62
     - inverting driver of DRIVER, pulled up by R6 and by M62, two pass fingers wired as a diode
       whose conductance follows the load
   * - pass and sense
     - MP_M27 (pass_wide)
     - 3000 pass and 16 sense fingers of W 5 um and L 1 um
   * - sample copies
     - R7, C4, M63 to M70
     - the sample through a low-pass near 14 kHz into the tail, M39 and M42, each copy capped by a
       limiter at twice the bias of the device it feeds
   * - drain equaliser
     - M28, M29, M30, M71
     - holds DS at DSENSE and passes the sense current to M31, M28 one finger of M29 fed Is / 8
       by M71, ten units of the sample mirror, with M30 a floor of about I0 / 20
   * - sample mirror
     - M31_M34_M19 (sample_mirror)
     - diode of 80 units, CLAMP of 5 and COMP of 1, each unit nfet_01v8_lvt W 16 um L 2 um
   * - over-current clamp
     - M32, M33, M43 to M49, M72 to M75, RTH, C3 (6 pF in six units)
     - threshold current VREF / RTH compared with the sample at CL, the CLAMP copy under the
       cascode M75, whose gate M72 to M74 bias
   * - hold of X
     - M77 to M80
     - while the clamp pulls DRIVER up, a copy of M33's drive pulls X down towards its level at
       the limit, off in regulation
   * - start-up
     - M23 to M26, M55 to M57, M81, M82, R5
     - pulls DRIVER low from power-up until SENSE reaches about 1.0 V, then stays off until
       SENSE falls near 0.6 V, M24 and M61 driven by the second inverter M81 and M82
   * - overshoot discharge
     - M58 to M61
     - pulls OUT down while X holds the pass device off after the start-up has let go
   * - divider
     - R1_R2 (divider_1to2)
     - SENSE / 3 at FB

3 Departures from the plan
==========================

The plan's blocks are all present, with the changes below. Each was decided by a run of the
schematic. doc/ldo_sizing.rst, section 12 records the second cut's attempts and section 14 the
first cut's.

The second stage's pull-up M21 is the resistor R6 of 15 kohm beside M62, two pass fingers wired
as a diode from VIN to DRIVER, in place of the plan's balanced stage. M62's conductance follows
the load, so the gate pole of pass_wide's 60 pF stays above the crossover at 10 mA, and R6 keeps
DRIVER near VIN for the leakage at ff_hot and 0.1 mA. The balanced stage, with pull-up and
pull-down copies of the sample, latched into a second operating point in its attempts
(design/ldo/second_cut_b.txt), and a pull-down copy cannot cancel M62's conductance below the
output pole, since the sample follows the load there (design/ldo/second_cut_a.txt, section 3).
M20 is four times the first cut's width, for its gm at 10 mA, M33 eight times, so that the clamp
still outpulls it with X at its rail, and M24 eight times, so that the start-up pulls DRIVER down
against R6 and M62. The devices on DRIVER, M20, M24, M33 and M62, carry their drain and source
junctions, since without them the current-limit sweep found states with DRIVER beyond the rails.

The dynamic compensation is a series RC from X to ground. Its resistor is M19, the sample
mirror's COMP copy, held at zero drain voltage, so that its channel conductance follows IL in
weak inversion. C2 is an accumulation pfet with its gate at X and its well on M19's drain. An
earlier form biased M18 from X through M17 and took M17's current back out of X through M19,
and the mismatch of the two currents closed a loop through the pass current that held the
error amplifier's gain near 20 dB. M16 to M18 are therefore not in the netlist. R8, 150 kohm
of res_xhigh_po from X to C2's gate, puts a floor under the series resistance. The shorter
sample-mirror unit keeps M19 in weak inversion at 10 mA, where R18 alone fell to about 39 kohm
and left 23 deg to 41 deg of margin, and M19 units in series, which raise R18 at every load,
made 0.1 mA unstable (design/ldo/sense_attempts.txt).

The clamp's threshold is VREF across RTH, held there by an amplifier of M45 to M48 and the
native follower M49, with the threshold current copied four times by M44 against the CLAMP
copy M34. M32 is that amplifier's tail. M34 now sits under the cascode M75, since with its
drain at CL, near 1.5 V, it carried 27 % more than the diode's units in weak inversion and put
the sense ratio at 2342 at tt and 10 mA.

The drain equaliser runs M28 and M29 at one current density. M28 is one finger of M29, fed
Is / 8 by M71, ten units of the sample mirror, with M30 left as a floor of about I0 / 20 so that
M28 is on before the pass device carries current. The sample mirror's unit is W 16 um at L 2 um,
so that its diode stays near 0.5 V at 40 mA of load and DS can fall to 0.74 V in a short.

The start-up has no M22 and R4. The first cut's M25, with its gate at SENSE and its source at
ground, let go at 0.65 V to 0.80 V of SENSE, where the first stage cannot yet drive X, and the
regulator hung at 0.64 V at ss_cold. M23 over R5 of 2.3 Mohm now sets the release, 0.94 V to
1.04 V of SENSE in the sizing, which takes M23's body effect, and 0.998 V and 1.011 V in DC
sweeps of the start-up circuit at tt and ss_hot (tests/test_start_release.py). M25 sits in
series with M57, which the inverter M55 and M56 turns on once SU has fallen. SU then stays low
until SENSE falls to 0.55 V to 0.64 V, so a load step cannot wake the start-up, while a short
still does. M24 and M61 take their gates from a second inverter, M81 and M82, driven by SUB,
since on SU itself M24's gate of 64 um2 slowed SU near the release and M24 still pulled DRIVER
low with OUT at 1.2 V.

After the start-up lets go, X has slewed to its rail and returns across C2 on the first
stage's few microamperes while the pass device still gives the limit current, so OUT
overshoots, and 0.1 mA of load discharges 1 uF by only 0.1 V a millisecond. The overshoot
discharge M60 pulls OUT down while M58, a sixteenth of M20 at X, carries less than M59's
0.021 I0, which happens only when the error amplifier has turned the pass device off. M61
holds it off while the start-up drives. The hold of X, M77 to M80, mends the overshoot itself.
M77 copies M33's drive from CL into the diode M78, and M79, four times M78, pulls X down while
the clamp pulls DRIVER up, so X waits near its level at the limit instead of at its rail. M80
sinks M77's leakage, which reaches 0.15 uA at ff_hot with CL at VIN. A hold of X at a replica of
M20 during start-up and current limit was tried on the first cut and took OUT to 1.38 V to
1.42 V at 10 mA at the ff corners. design/ldo/start_attempts.txt records the seven attempts of
the hold and the release.

The pair takes FB on M1, the input whose path through M5, M9 and M10 pulls X up, so that the
first stage inverts from FB to X, as the loop needs with an inverting second stage and a pfet
pass device.

4 Operating point
=================

A direct operating point of the regulator lands in the start-up state at some corners and
loads, because ngspice's search from a guess leaves the high-gain loop. Each bench therefore
runs through benches/settle.sh, which lets the circuit settle for 500 us from
benches/ldo_start.ic in a first ngspice run, writes the node voltages, and runs the deck with
them as .nodeset lines. A run whose OUT settles outside 5% of 1.2 V, or whose bench run falls
back to ngspice's transient operating point, meets an error or fails a measure, exits
non-zero, and signoff counts it as a run with no value. A bench that holds OUT by a source,
ilim or clamp, gives settle.sh the held voltage, and the settled OUT must then equal it within
2 mV. The startup bench runs without settle.sh, from a zero state.
The LC break of the ea bench is shorted while the circuit settles.

5 Figures on the schematic
==========================

The table below gives each row of the specification that the schematic's benches measure,
from the signoff run of signoff/ldo.toml at 01a85df, whose values tests/cases/ldo_values.csv
keeps. Binding rows are judged on the schematic until the layout exists.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Holds
   * - ea_gain
     - at least 60 dB
     - 49.2 dB
     - ff_hot, 0.1 mA
     - no
   * - pm
     - at least 45 deg
     - 58.9 deg
     - ss_hot, 10 mA, no ESR
     - yes
   * - pm_mc, 30 samples
     - at least 45 deg
     - 52.9 deg
     - tt, 0.1 mA, sample 10
     - yes
   * - pm_mc_10ma, 30 samples, own row
     - at least 45 deg
     - 59.8 deg
     - tt, 10 mA, no ESR, sample 25
     - yes
   * - pm_agreement
     - at most 5 deg
     - 0.055 deg
     - ff_hot, 0.1 mA, ESR 0.1 ohm
     - yes
   * - psrr
     - at least 40 dB
     - 42.4 dB
     - ss_cold, 10 mA
     - yes
   * - iq
     - at most 50 uA
     - 42.6 uA
     - ss_cold, 1.4 V
     - yes
   * - regulates
     - 1
     - 1
     - every corner, load and supply
     - yes
   * - sense_ratio
     - 2700 to 3300
     - 2415
     - ff_cold, 1 mA
     - no
   * - sense_ratio_mc, 30 samples
     - 2700 to 3300
     - 2652 and 3307
     - tt, 10 mA, samples 1 and 18
     - no
   * - startup_regulates
     - 1
     - 1
     - every corner and load
     - yes
   * - dropout
     - at most 200 mV
     - 20.3 mV
     - ss_hot, 10 mA
     - yes
   * - ilim
     - 15 mA to 40 mA
     - no value
     - five of six corners gave none
     - not judged
   * - ilim_mc, 30 samples
     - 15 mA to 40 mA
     - no value
     - 26 of 30 samples gave none
     - not judged
   * - ilim_peak
     - at most 40 mA
     - no value
     - five of six corners gave none
     - not judged
   * - cmrr (stretch)
     - at least 60 dB
     - 38.5 dB
     - ff_hot, 10 mA
     - no
   * - vout_3sigma (stretch)
     - at most 1 %
     - -1.20 % to 1.14 %
     - tt, 1 mA, mean and three sigma of 30 samples
     - no
   * - vout_error (stretch)
     - within 1 %
     - -0.095 %
     - ss_hot, 10 mA, 1.8 V
     - yes
   * - startup_time (stretch)
     - at most 50 us
     - 147.1 us
     - ff_cold, 10 mA
     - no
   * - load_undershoot (stretch)
     - at most 50 mV
     - 33.3 mV
     - ff_hot_low, no ESR
     - yes
   * - noise (stretch)
     - at most 100 uV
     - 105.2 uV
     - ff_hot_low, 10 mA
     - no

The run gave no value for ilim, ilim_mc and ilim_peak, since signoff keeps no value for a row
while any of its runs gives none. Section 8 gives the cause.

The loop bench now brings each margin into -180 deg to 180 deg. The csv was written before that
change, and seven of pm_mc's samples read a turn high in it, 412.6 deg to 425.4 deg, which are
52.6 deg to 65.4 deg once brought into one turn. The least of them, 52.6 deg at sample 25, lies
0.3 deg under the 52.9 deg that the run reports and still holds the row. Two samples of
pm_mc_10ma read a turn high in the same way, 64.0 deg and 65.4 deg once brought into one turn.

The next table gives the error amplifier's gain and the PSRR at each corner from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - ea gain, 0.1 mA
     - ea gain, 10 mA
     - PSRR, 10 mA
   * - tt
     - 79.8 dB
     - 79.6 dB
     - 53.6 dB
   * - ss_hot
     - 73.4 dB
     - 70.4 dB
     - 43.3 dB
   * - ss_cold
     - 94.2 dB
     - 85.6 dB
     - 42.4 dB
   * - ff_cold
     - 81.8 dB
     - 81.6 dB
     - 53.9 dB
   * - ff_hot
     - 49.2 dB
     - 57.3 dB
     - 58.9 dB
   * - ff_hot_low
     - 54.7 dB
     - 67.6 dB
     - 42.7 dB

The error amplifier's gain misses 60 dB at ff_hot at both loads and at ff_hot_low at 0.1 mA.
pass_wide leaks 80 uA at ff and 125 C, so at 0.1 mA DRIVER sits within a few tens of millivolts
of VIN and the second stage gives about VSG over n Ut whatever R6's value (doc/ldo_sizing.rst,
section 12). PSRR holds at every corner and is least at the
three corners at 1.4 V, where 200 mV across pass_wide leave it near the edge of saturation. The
first cut's pass_array sat in triode there and missed the row.

The sense ratio misses at 1 mA at every corner, 2415 at ff_cold to 2567 at ss_cold, because the
equaliser's M29 runs at a lower current density than M28 there and DS falls below DSENSE. At
10 mA it holds at every corner, 2831 to 3121, and under mismatch 2 of the 30 samples fall
outside. The sense bench, benches/ldo_sense.sp, reads Is as the current of the five CLAMP units
by their names in the schematic, which an extracted netlist renames.

6 Sizing against the schematic
==============================

``make agreement`` holds the sizing's predictions of the quiescent current and of the error
amplifier's gain (design/ldo/sizes.toml, sections prediction) to a sign-off run, within 30 % as
linear quantities. Held to the signoff run of signoff/ldo.toml at 01a85df, whose values
tests/cases/ldo_values.csv keeps, through ``design/ldo/agreement.py --values
tests/cases/ldo_values.csv``, it finds 13 of the 24 figures within 30 %. All 12
quiescent-current figures agree, at ratios of 0.98 to 1.18, and of the gains only that at
ff_hot and 10 mA does.

The model predicts the other gains 1.4 to 4.6 times low as linear ratios. It puts the tail copy
too high at 10 mA, so that M6's drain lands near 0.1 V, it takes the pfet cascodes' body effect
at an n of 1.50 against about 1.25, and it puts M62's current 8 % to 26 % above the
schematic's. signoff/pending lists the misses at the six corners, so the command passes with them
listed.

7 Over-current clamp loop
=========================

In current limit the clamp closes a loop of its own, from DRIVER through the pass and sense
array, the drain equaliser and the sample mirror's CLAMP copy M34 to CL, and through M33
back to DRIVER. It passes neither OUT nor SENSE, so the loop bench leaves it closed. The
clamp bench, benches/clamp.sh, holds OUT by a source at 15 mV, a short, and at 1.08 V, and
places a Tian probe at the drain of M34. That drain lies inside the cell, so the bench runs
on a copy of the netlist written by ``python -m arctiler.netcopy split``, whose subcircuit
ldo_clm brings M34's drain out as CLM beside the rest of CL. The cell itself is not changed.

The deck, benches/clamp.sp, prints the phase margin, the crossover, the loop gain at 1 Hz, the
output current, and engaged, which is 1 when that gain exceeds 0 dB. Where the loop gain stays
below 0 dB the clamp is off and the margin reads 180 deg. The deck also breaks the loop at the
probe, drives CL and CLM in turn and takes the loop gain from the admittances of the two sides,
and tests/test_clamp_bench.py holds the two to each other at tt. C3 is 6 pF in six units, which
attempt 6 of the second cut took with R6 at 15 kohm for this bench's margin in a short and the
loop's margin at light load (design/ldo/second_cut_a.txt, section 8).

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
01a85df, whose values tests/cases/ldo_values.csv keeps. The csv holds the margin and engaged,
and the loop gain, crossover and output current are the clamp bench's prints in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT held at
     - Loop gain at 1 Hz
     - Crossover
     - Margin
     - Output current
   * - tt
     - 15 mV / 1.08 V
     - 56.7 / 50.6 dB
     - 1179 / 1213 kHz
     - 75.4 / 78.1 deg
     - 24.1 / 22.3 mA
   * - ss_hot
     - 15 mV / 1.08 V
     - 49.0 / 38.7 dB
     - 944 / 470 kHz
     - 69.9 / 81.8 deg
     - 29.6 / 36.3 mA
   * - ss_cold
     - 15 mV / 1.08 V
     - 52.8 / 41.4 dB
     - 1088 / 1000 kHz
     - 77.9 / 82.6 deg
     - 22.2 / 21.4 mA
   * - ff_cold
     - 15 mV / 1.08 V
     - 58.9 / 53.6 dB
     - 1147 / 1174 kHz
     - 80.9 / 81.9 deg
     - 20.9 / 19.0 mA
   * - ff_hot
     - 15 mV / 1.08 V
     - 50.9 / 40.7 dB
     - 1116 / 1138 kHz
     - 73.0 / 72.3 deg
     - 27.8 / 26.0 mA
   * - ff_hot_low
     - 15 mV / 1.08 V
     - 49.8 / 42.9 dB
     - 734 / 474 kHz
     - 75.0 / 83.1 deg
     - 20.7 / 21.8 mA

The clamp engages in a short at all six corners, and the row clamp_engaged holds. The row
clamp_pm asks for 45 deg and holds, least 69.9 deg at ss_hot with OUT at 15 mV. The first cut's
clamp stayed off at ss_hot at both holds, where the sample of the pass device's current lay below
the clamp's threshold, and the second cut's loop gain there is 49.0 dB and 38.7 dB. The output
current with OUT at 1.08 V is the condition of the ilim row, but that row's figure comes from
the ilim bench, which gave none (section 8).

8 Start-up, current limit and overload
======================================

The startup bench, benches/startup.sp, ramps VIN from 0 V in 10 us and runs 300 us from a
zero state, with the load sink of the other benches. ``python -m arctiler.waveform startup``
reads OUT from the run and prints regulated, 1 when OUT ends within 2 % of 1.2 V, and
time_us, from the ramp's start until OUT stays within 2 %. The ilim bench, benches/ilim.sp,
holds OUT by a source and sweeps it from 1.2 V to 0 V in 20 mV steps, and prints limit_ma at
1.08 V and peak_ma over the sweep. A sweep point can land on a false solution with DRIVER near
-10 V, so a sweep that holds one is run again at another gmin, three sweeps at most, and a run
whose last sweep still holds one has no value.

The overload bench, benches/overload.sh, settles the regulator at 1 mA, shorts OUT through
0.5 ohm from 20 us to 220 us and releases it to 0.1 mA, and runs to 820 us.
``python -m arctiler.waveform overload`` finds the short from the control it writes beside OUT
and the OUT pin's current. It prints peak_ma, ringing_pct over the second half of the short,
overshoot_mv above 1.2 V after the release and recovery_us until OUT stays within 2 %. Where OUT
has not come back by the end, recovery_us is the whole 600 us after the release, which fails
the 500 us row.

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
01a85df, whose values tests/cases/ldo_values.csv keeps, the start-up time at 0.1 mA and 10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - start-up time
     - overshoot
     - recovery
     - ringing
   * - tt
     - 91.7 / 109.5 us
     - 88.4 mV
     - 93.3 us
     - 0.019 %
   * - ss_hot
     - 72.6 / 68.4 us
     - 55.1 mV
     - 73.8 us
     - 0.015 %
   * - ss_cold
     - 73.4 / 120.5 us
     - 0.0 mV
     - 62.4 us
     - 0.025 %
   * - ff_cold
     - 91.9 / 147.1 us
     - 108.1 mV
     - 98.2 us
     - 0.019 %
   * - ff_hot
     - 76.6 / 81.4 us
     - 64.3 mV
     - 72.5 us
     - 0.012 %
   * - ff_hot_low
     - 127.0 / 127.5 us
     - 89.2 mV
     - 122.3 us
     - 0.012 %

The start-up regulates at every corner and load, in 68.4 us to 147.1 us, so the stretch row
startup_time misses everywhere. The overshoot after an overload misses its 60 mV row at tt,
ff_cold, ff_hot and ff_hot_low, because X slews to its rail while OUT charges and returns across
C2 on the first stage's current while the pass device still gives the limit current. At ss_cold
OUT does not rise above 1.2 V. The discharge brings OUT back within 122.3 us, and the ringing of
the OUT pin's current late in the short is at most 0.025 %.

The run gave no value for ilim, ilim_mc and ilim_peak. The DC sweep of benches/ilim.sp found
states with DRIVER beyond the rails in all three of its sweeps at five of the six corners. Of the
30 samples 26 gave no value, 21 with DRIVER beyond the rails and 5 stopped by an ngspice error on
a number out of range. ngspice warned of a singular matrix at RC, the node of C2 and M19's
drain, in six of the runs and at the strips of R7 in others. The protection round mends the
bench.

Two planted faults test these rows. tests/faults/startup_removed.patch removes M24, and
startup_regulates must fail on that copy. tests/faults/sense_array_cut.patch keeps 4 of
pass_wide's 16 sense fingers, a quarter of the sample, and ilim must fail on that copy. Both
are [[fault]] entries of signoff/ldo.toml, and the run judged neither. The start-up patch did
not apply to cells/ldo/ldo.py, whose M24 line now carries its junction, and the patch follows
that line from 4ddf4c5. The ilim row had no value without the fault, so sense_array_cut could
catch nothing.

9 Dropout, noise, load and line
===============================

The dropout bench, benches/dropout.sp, holds VIN at 1.8 V while the circuit settles and then
lowers it to 1.0 V at 0.1 mV/us with a 10 mA load. It prints dropout_mv, VIN less OUT where OUT
has fallen 1 % below its value at 1.8 V. The ramp stands in for a DC sweep, whose points
ngspice solves by its transient fallback in signoff's hsa mode. The slope draws 0.1 mA through
the 1 uF. On the first cut, an operating point at tt with VIN at 1.265 V, the ramp's crossing,
put OUT at 1.18762 V against the ramp's 1.18750 V (benches/op.sp through benches/settle.sh), so
the ramp read the dropout within 0.2 mV of a DC solution.

The noise bench, benches/noise.sp, integrates the output noise of the closed loop from 10 Hz to
100 kHz with VREF as the input source, and quits with a failing status when OUT lies outside
2 % of 1.2 V. The kit draws the body of res_xhigh_po as a resistor whose value follows its
voltage, which ngspice turns into a source without noise, so the figure leaves out the divider.
tests/test_ldo_noise.py holds the input pair's share of the noise at tt and 0.1 mA to a hand
estimate of its channel noise within a factor of 1.5.

The load bench, benches/load.sh, steps the sink from 0.1 mA to 10 mA in 1 us at 20 us and back
at 170 us, and ``python -m arctiler.waveform load`` prints undershoot_mv below OUT's level
before the rise, overshoot_mv above its level before the fall, and settle_us, the longer of the
two edges until OUT stays within 1 % of the level that it ends the step at. The line bench,
benches/line.sh, steps VIN by 200 mV in 1 us at 20 us and back at 120 us, upwards from 1.4 V
and 1.6 V and downwards from 1.8 V, and prints line_mv, the largest excursion of OUT from its
level before either edge. The rows load_overshoot, load_settle and line_step are stretch rows
of the project's own. They take the undershoot's 50 mV, the start-up's 50 us and the 2 % window
of regulation, since the specification sets no bar for them.

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
01a85df, whose values tests/cases/ldo_values.csv keeps. The load figures are at no ESR, and the
noise and line figures at 0.1 mA and 10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - dropout
     - noise
     - undershoot
     - overshoot
     - settling
     - line
   * - tt
     - 15.4 mV
     - 92.5 / 88.6 uV
     - 18.3 mV
     - 7.5 mV
     - 7.8 us
     - 0.27 / 1.00 mV
   * - ss_hot
     - 20.3 mV
     - 90.5 / 101.0 uV
     - 19.9 mV
     - 9.0 mV
     - 8.4 us
     - 0.19 / 1.61 mV
   * - ss_cold
     - 15.9 mV
     - 88.7 / 80.0 uV
     - 19.8 mV
     - 6.6 mV
     - 10.4 us
     - 0.66 / 1.99 mV
   * - ff_cold
     - 12.1 mV
     - 80.3 / 75.8 uV
     - 17.9 mV
     - 7.2 mV
     - 7.5 us
     - 0.30 / 1.20 mV
   * - ff_hot
     - 18.7 mV
     - 36.5 / 100.0 uV
     - 30.1 mV
     - 11.6 mV
     - 12.2 us
     - 0.25 / 0.63 mV
   * - ff_hot_low
     - 17.2 mV
     - 43.0 / 105.2 uV
     - 33.3 mV
     - 13.7 mV
     - 28.9 us
     - 0.37 / 1.53 mV

The dropout is 12.1 mV to 20.3 mV, a fifth or less of the first cut's, since pass_wide gives six
times pass_array's drive at ss_hot (doc/pass_array.rst, section 7). The noise misses its stretch
row at 10 mA at ss_hot and ff_hot_low, and at ff_hot and 10 mA it lies just under the bar at
99.998 uV. An ESR of 0.1 ohm lowers the undershoot by 0.2 mV to 0.4 mV and the overshoot by
0.4 mV to 0.5 mV, and moves the settling by at most 0.2 us. The line excursion is largest at
1.4 V and 10 mA, at ss_cold, ss_hot and ff_hot_low, where pass_wide is near the edge of
saturation.

The whole ldo sign-off at 01a85df took 31 min 57 s of wall time on 8 cores shared with other
runs, 136.5 core minutes of user time, against 6 min 14 s for the first cut run alone on
8 cores. The two-core CI time of the second cut is not measured yet. For the first cut, the
shortening that brought the CI run within budget ran the current-limit sweep in 20 mV steps and
the transient benches at coarser time steps. It moved the peak current by at most 1 %, the
settling time by at most 0.2 us, the overload's ringing from 0.052 % to 0.049 % at ss_hot, and
the other figures by less than 0.5 %.

10 Temperature and rail copies
==============================

ngspice leaves out the temperature coefficient of res_xhigh_po's body and applies only a small
one of its heads, and the schematic leaves out the pass array's rails. Two bench commands
therefore run the regulator's decks on copies of its netlist that ``python -m arctiler.netcopy``
writes into their run folders. benches/tempco.sh solves the length of every res_xhigh_po for
the whole resistor, heads included, to take the silicon factor at the corner's temperature,
0.76 at 125 C, 1.17 at -40 C and 1 at 27 C, and refuses any other temperature.
tests/test_netcopy.py holds each unit of the built regulator to its factor within 0.2 %.
benches/rails.sh replaces pass_wide by build/rails/pass_wide.spice, the merged extraction with
the rail resistances of its drawn metal, and refuses it when its ports, devices or finger counts
differ from the schematic's. The rows iq_tempco, ilim_tempco and peak_tempco, and dropout_rails,
sense_rails and ilim_rails, are the project's own and hold the limits of iq, ilim, ilim_peak,
dropout and sense_ratio.

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
01a85df, whose values tests/cases/ldo_values.csv keeps, iq at 1.4 V and 1.8 V and the sense
ratio at 1 mA and 10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq, tempco
     - sense ratio, rails
   * - tt
     - 36.3 / 36.0 uA
     - 2535 / 2917
   * - ss_hot
     - 45.9 / 45.5 uA
     - 2550 / 3057
   * - ss_cold
     - 36.6 / 36.3 uA
     - 2568 / 3138
   * - ff_cold
     - 29.6 / 29.4 uA
     - 2417 / 2842
   * - ff_hot
     - 32.5 / 31.9 uA
     - 2497 / 2876
   * - ff_hot_low
     - 25.0 / 24.6 uA
     - 2508 / 3019

iq_tempco holds, at most 45.9 uA at ss_hot and 1.4 V. The scaled resistors raise iq by 5.1 uA to
10.4 uA at the three hot corners against the schematic alone and lower it by 4.7 uA to 6.0 uA at
the two cold ones. The rails move the sense ratio by at most 17, so sense_rails misses where
sense_ratio does.

The run gave no value for ilim_tempco, peak_tempco, dropout_rails and ilim_rails, since signoff
keeps no value for a row while any of its runs gives none. The DC sweep of benches/ilim.sp found
states with DRIVER beyond the rails at four of the six corners on the tempco copy and on the
rails copy, as on the schematic (section 8), and stopped on an ngspice error at a fifth corner on
the rails copy. The rails copy's settling run at ss_cold and 10 mA ended with OUT at 0.16 mV.

The rails carry no temperature coefficient, and scaling a resistor's length also scales its
capacitance to the substrate, which the DC benches on the tempco copy do not see.
