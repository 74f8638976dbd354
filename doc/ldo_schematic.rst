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
     - M19 in M31_M34_M19, C2
     - series RC from X to ground, R18 the channel of M19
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
     - M28, M29, M30
     - holds DS at DSENSE and passes the sense current to M31
   * - sample mirror
     - M31_M34_M19 (sample_mirror)
     - diode of 80 units, CLAMP of 5 and COMP of 1
   * - over-current clamp
     - M32, M33, M43 to M49, RTH, C3 (6 pF in six units)
     - threshold current VREF / RTH compared with the sample at CL
   * - start-up
     - M23 to M26, M55 to M57, R5
     - pulls DRIVER low from power-up until SENSE reaches about 0.9 V, then stays off until
       SENSE falls near 0.6 V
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
error amplifier's gain near 20 dB. M16 to M18 are therefore not in the netlist.

The clamp's threshold is VREF across RTH, held there by an amplifier of M45 to M48 and the
native follower M49, with the threshold current copied four times by M44 against the CLAMP
copy M34. M32 is that amplifier's tail.

The start-up has no M22 and R4. The first cut's M25, with its gate at SENSE and its source at
ground, let go at 0.65 V to 0.80 V of SENSE, where the first stage cannot yet drive X, and the
regulator hung at 0.64 V at ss_cold. M23 over R5 now sets the release, 0.87 V to 1.00 V in a DC
sweep of OUT, and M25 sits in series with M57, which the inverter M55 and M56 turns on once SU
has fallen. SU then stays low until SENSE falls to 0.55 V to 0.64 V, so a load step cannot
wake the start-up, while a short still does.

After the start-up lets go, X has slewed to its rail and returns across C2 on the first
stage's few microamperes while the pass device still gives the limit current, so OUT
overshoots, and 0.1 mA of load discharges 1 uF by only 0.1 V a millisecond. The overshoot
discharge M60 pulls OUT down while M58, a sixteenth of M20 at X, carries less than M59's
0.021 I0, which happens only when the error amplifier has turned the pass device off. M61
holds it off while the start-up drives. A hold of X at a replica of M20 during start-up and
current limit was tried instead and took OUT to 1.38 V to 1.42 V at 10 mA at the ff corners,
so it was not kept. The overshoot itself is not mended, and the overload rows record it.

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
from the signoff run of signoff/ldo.toml whose values tests/cases/ldo_values.csv keeps. Binding rows
are judged on the schematic until the layout exists.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Holds
   * - ea_gain
     - at least 60 dB
     - 61.8 dB
     - ff_hot, 0.1 mA
     - yes
   * - pm
     - at least 45 deg
     - 56.9 deg
     - ff_hot_low, 10 mA, no ESR
     - yes
   * - pm_mc, 30 samples
     - at least 45 deg
     - 77.4 deg
     - tt, 0.1 mA
     - yes
   * - pm_mc_10ma, 30 samples, own row
     - at least 45 deg
     - 58.4 deg
     - tt, 10 mA, no ESR, in ``signoff sim signoff/ldo.toml loop --corner tt --samples 30``
     - yes
   * - pm_agreement
     - at most 5 deg
     - 0.004 deg
     - ff_hot, 0.1 mA
     - yes
   * - psrr
     - at least 40 dB
     - 28.9 dB
     - ss_cold, 10 mA
     - no
   * - iq
     - at most 50 uA
     - 26.9 uA
     - ss_hot, 1.8 V
     - yes
   * - regulates
     - 1
     - 1
     - every corner, load and supply
     - yes
   * - sense_ratio
     - 2700 to 3300
     - 2452
     - ff_cold, 1 mA
     - no
   * - sense_ratio_mc, 30 samples
     - 2700 to 3300
     - 2229
     - tt, 10 mA
     - no
   * - startup_regulates
     - 1
     - 1
     - every corner and load
     - yes
   * - dropout
     - at most 200 mV
     - 100.7 mV
     - ss_hot, 10 mA
     - yes
   * - ilim
     - 15 mA to 40 mA
     - 19.3 mA and 31.9 mA
     - ff_cold and ss_hot
     - yes
   * - ilim_mc, 30 samples
     - 15 mA to 40 mA
     - 19.4 mA and 27.8 mA
     - tt
     - yes
   * - ilim_peak
     - at most 40 mA
     - 38.6 mA
     - ss_hot
     - yes
   * - cmrr (stretch)
     - at least 60 dB
     - 46.4 dB
     - ff_hot, 10 mA
     - no
   * - vout_3sigma (stretch)
     - at most 1 %
     - 1.04 %
     - tt, 1 mA, 30 samples
     - no
   * - vout_error (stretch)
     - within 1 %
     - 0.061 %
     - ss_hot, 10 mA
     - yes
   * - startup_time (stretch)
     - at most 50 us
     - 200.8 us
     - ss_cold, 10 mA
     - no
   * - load_undershoot (stretch)
     - at most 50 mV
     - 32.6 mV
     - ff_hot_low, no ESR
     - yes
   * - noise (stretch)
     - at most 100 uV
     - 121.7 uV
     - ff_hot_low, 10 mA
     - no

The next table gives the error amplifier's gain and the PSRR at each corner from the same
run.

.. list-table::
   :header-rows: 1

   * - Corner
     - ea gain, 0.1 mA
     - ea gain, 10 mA
     - PSRR, 10 mA
   * - tt
     - 80.0 dB
     - 83.1 dB
     - 46.8 dB
   * - ss_hot
     - 74.8 dB
     - 73.5 dB
     - 29.8 dB
   * - ss_cold
     - 86.4 dB
     - 88.3 dB
     - 28.9 dB
   * - ff_cold
     - 80.8 dB
     - 84.6 dB
     - 50.0 dB
   * - ff_hot
     - 61.8 dB
     - 70.5 dB
     - 55.1 dB
   * - ff_hot_low
     - 63.7 dB
     - 75.5 dB
     - 30.9 dB

The PSRR row misses at the three corners at 1.4 V, where the pass device is in triode, and
stays on the pending list with these figures. The sense ratio misses at 1 mA at every corner,
because the equaliser's M29 runs at a lower current density than M28 there and DS falls below
DSENSE. The sense bench, benches/ldo_sense.sp, reads Is as the current of the five CLAMP units
by their names in the schematic, which an extracted netlist renames.

6 Sizing against the schematic
==============================

``make agreement`` holds the sizing's predictions of the quiescent current and of the error
amplifier's gain (design/ldo/sizes.toml, sections prediction) to the run, within 30% as linear
quantities. All 12 quiescent-current figures and 10 of the 12 gains agree. The gain at
ss_hot is predicted 4.6 dB to 5.5 dB low, because the sizing leaves out the body effect of the
pfet cascodes, and it stands on the pending list.

7 Over-current clamp loop
=========================

In current limit the clamp closes a loop of its own, from DRIVER through the pass and sense
array, the drain equaliser and the sample mirror's CLAMP copy M34 to CL, and through M33
back to DRIVER. It passes neither OUT nor SENSE, so the loop bench leaves it closed. The
clamp bench, benches/clamp.sh, holds OUT by a source at 15 mV, a short, and at 1.08 V, and
places a Tian probe at the drain of M34. That drain lies inside the cell, so the bench runs
on a copy of the netlist written by ``python -m arctiler.netcopy split``, whose subcircuit
ldo_clm brings M34's drain out as CLM beside the rest of CL. The cell itself is not changed.

The deck, benches/clamp.sp, prints the phase margin, the crossover, the loop gain at 1 Hz,
and engaged, which is 1 when that gain exceeds 0 dB. Where the loop gain stays below 0 dB
the clamp is off and the margin reads 180 deg. The deck also breaks the loop at the probe,
drives CL and CLM in turn and takes the loop gain from the admittances of the two sides, and
tests/test_clamp_bench.py holds the two to each other at tt. C3 is 3 pF, sized from this
bench's margin in a short (doc/ldo_sizing.rst, section 14).

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml.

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
     - 44.5 / 47.1 dB
     - 988 / 941 kHz
     - 67.3 / 79.8 deg
     - 23.1 / 23.8 mA
   * - ss_hot
     - 15 mV / 1.08 V
     - -33.0 / -52.0 dB
     - none
     - 180 / 180 deg
     - 22.5 / 31.9 mA
   * - ss_cold
     - 15 mV / 1.08 V
     - 36.1 / 7.1 dB
     - 629 / 166 kHz
     - 73.1 / 114.8 deg
     - 21.2 / 26.0 mA
   * - ff_cold
     - 15 mV / 1.08 V
     - 50.3 / 53.8 dB
     - 1113 / 1187 kHz
     - 75.1 / 80.6 deg
     - 19.9 / 19.3 mA
   * - ff_hot
     - 15 mV / 1.08 V
     - 42.6 / 50.4 dB
     - 1090 / 1136 kHz
     - 62.2 / 73.3 deg
     - 26.9 / 26.9 mA
   * - ff_hot_low
     - 15 mV / 1.08 V
     - 35.6 / 31.6 dB
     - 605 / 252 kHz
     - 67.2 / 87.4 deg
     - 20.6 / 26.0 mA

The row clamp_pm asks for 45 deg and holds. The row clamp_engaged asks the clamp to engage
in a short and misses at ss_hot. There SENSE at 15 mV starves the error amplifier, the
start-up pull-down M24 against R6 holds DRIVER near 0.4 V, and the sample of the 22.5 mA that
the pass device then gives stays below the clamp's threshold. At ss_hot and 1.08 V the sample
of the pass device's 31.9 mA is below the threshold too, so the clamp is off there as well.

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

The table below gives the figures at each corner from the same run, the start-up time at
0.1 mA and 10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - start-up time
     - limit at 1.08 V
     - peak
     - overshoot
     - recovery
   * - tt
     - 104 / 138 us
     - 23.8 mA
     - 25.6 mA
     - 132 mV
     - 118 us
   * - ss_hot
     - 90 / 102 us
     - 31.9 mA
     - 38.6 mA
     - 62 mV
     - 88 us
   * - ss_cold
     - 111 / 201 us
     - 26.0 mA
     - 28.4 mA
     - 0.2 mV
     - 84 us
   * - ff_cold
     - 84 / 179 us
     - 19.3 mA
     - 19.9 mA
     - 133 mV
     - 109 us
   * - ff_hot
     - 109 / 92 us
     - 26.9 mA
     - 27.4 mA
     - 123 mV
     - 103 us
   * - ff_hot_low
     - 155 / 130 us
     - 26.0 mA
     - 30.7 mA
     - 124 mV
     - 148 us

The start-up regulates at every corner and load, and the current limit and its peak hold.
The overshoot after an overload misses its 60 mV row at five corners, because X slews to its
rail while OUT charges and returns across C2 on the first stage's current while the pass
device still gives the limit current. The discharge brings OUT back within 148 us. The
ringing of the OUT pin's current late in the short is at most 0.049 %. The peak at ss_hot
comes from the drain equaliser's floor in a short, which leaves the sample low.

Two planted faults test these rows. tests/faults/startup_removed.patch removes M24, and
startup_regulates fails on that copy. tests/faults/sense_array_cut.patch keeps 4 of the 32
sense fingers, an eighth of the sample, and ilim fails on that copy, where the clamp's
threshold lies past the pass device's own drive. Both are [[fault]] entries of
signoff/ldo.toml.

9 Dropout, noise, load and line
===============================

The dropout bench, benches/dropout.sp, holds VIN at 1.8 V while the circuit settles and then
lowers it to 1.0 V at 0.1 mV/us with a 10 mA load. It prints dropout_mv, VIN less OUT where OUT
has fallen 1 % below its value at 1.8 V. The ramp stands in for a DC sweep, whose points
ngspice solves by its transient fallback in signoff's hsa mode. The slope draws 0.1 mA through
the 1 uF. An operating point at tt with VIN at 1.265 V, the ramp's crossing, puts OUT at
1.18762 V against the ramp's 1.18750 V (benches/op.sp through benches/settle.sh), so the ramp
reads the dropout within 0.2 mV of a DC solution.

The noise bench, benches/noise.sp, integrates the output noise of the closed loop from 10 Hz to
100 kHz with VREF as the input source, and quits with a failing status when OUT lies outside
2 % of 1.2 V. The kit draws the body of res_xhigh_po as a resistor whose value follows its
voltage, which ngspice turns into a source without noise, so the figure leaves out the divider.
A noise summary by device at tt and 0.1 mA, a probe run that is not kept, gives the first
stage's nfet mirrors M3 to M6 three quarters of the noise power and the input pair a fifth. tests/test_ldo_noise.py holds the pair's share, 36.1 uV, to a hand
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

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml whose
values tests/cases/ldo_values.csv keeps. The load figures are at no ESR, and the noise and line
figures at 0.1 mA and 10 mA.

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
     - 77.5 mV
     - 81.6 / 110.8 uV
     - 20.5 mV
     - 11.0 mV
     - 9.4 us
     - 0.24 / 1.52 mV
   * - ss_hot
     - 100.7 mV
     - 89.1 / 117.0 uV
     - 22.5 mV
     - 14.4 mV
     - 11.5 us
     - 0.23 / 6.48 mV
   * - ss_cold
     - 94.5 mV
     - 79.0 / 95.3 uV
     - 22.7 mV
     - 12.3 mV
     - 13.8 us
     - 0.57 / 5.56 mV
   * - ff_cold
     - 59.8 mV
     - 70.0 / 96.6 uV
     - 20.3 mV
     - 11.2 mV
     - 8.7 us
     - 0.25 / 1.81 mV
   * - ff_hot
     - 73.4 mV
     - 54.9 / 118.8 uV
     - 27.4 mV
     - 13.6 mV
     - 11.9 us
     - 0.09 / 1.32 mV
   * - ff_hot_low
     - 71.6 mV
     - 58.1 / 121.7 uV
     - 32.6 mV
     - 19.9 mV
     - 14.3 us
     - 0.14 / 6.74 mV

A whole run of signoff/ldo.toml with these benches took 6 min 14 s on 8 cores, 42.8 core
minutes, and 20 min 40 s within a clean-clone ``.ci/run`` held to two cores, whose whole run took
26 min 51 s. The shortening that brought it there ran the current-limit sweep in 20 mV steps and
the transient benches at coarser time steps. It moved the peak current by at most 1 %, the
settling time by at most 0.2 us, the overload's ringing from 0.052 % to 0.049 % at ss_hot, and
the other figures by less than 0.5 %.

An ESR of 0.1 ohm lowers the undershoot and overshoot by 0.3 mV to 0.5 mV and leaves the
settling within 0.1 us. The noise misses its stretch row at 10 mA at tt, ss_hot, ff_hot and
ff_hot_low.
The line excursion is largest at 1.4 V and 10 mA, where the pass device is in triode.

10 Temperature and rail copies
==============================

ngspice leaves out the temperature coefficient of res_xhigh_po, and the schematic leaves out
the pass array's rails. Two bench commands therefore run the regulator's decks on copies of its
netlist that ``python -m arctiler.netcopy`` writes into their run folders.
benches/tempco.sh scales the length of every res_xhigh_po by the silicon factor at the corner's
temperature, 0.76 at 125 C, 1.17 at -40 C and 1 at 27 C, and refuses any other temperature.
The kit keeps the resistor's two heads apart from its body, and for the regulator's units the
scaled length moves the whole resistor within 0.14 % of the factor. benches/rails.sh replaces
pass_array by build/rails/pass_array.spice, the merged extraction with the rail resistances of
its drawn metal, and refuses it when its ports, devices or finger counts differ from the
schematic's. The rows iq_tempco, ilim_tempco and peak_tempco, and dropout_rails, sense_rails and
ilim_rails, are the project's own and hold the limits of iq, ilim, ilim_peak, dropout and
sense_ratio.

The table below gives the figures at each corner from the same run, iq at 1.8 V and the sense
ratio at 1 mA and 10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq, tempco
     - limit, tempco
     - peak, tempco
     - dropout, rails
     - sense ratio, rails
     - limit, rails
   * - tt
     - 22.7 uA
     - 23.8 mA
     - 25.6 mA
     - 82.4 mV
     - 2574 / 2933
     - 24.0 mA
   * - ss_hot
     - 34.5 uA
     - 31.1 mA
     - 42.1 mA
     - 105.6 mV
     - 2532 / 3145
     - 30.3 mA
   * - ss_cold
     - 18.6 uA
     - 22.8 mA
     - 25.8 mA
     - 99.3 mV
     - 2589 / 3397
     - 26.1 mA
   * - ff_cold
     - 16.8 uA
     - 16.5 mA
     - 17.0 mA
     - 64.7 mV
     - 2453 / 2834
     - 19.4 mA
   * - ff_hot
     - 31.2 uA
     - 36.8 mA
     - 37.8 mA
     - 78.4 mV
     - 2538 / 2872
     - 27.0 mA
   * - ff_hot_low
     - 24.0 uA
     - 38.1 mA
     - 39.3 mA
     - 76.6 mV
     - 2485 / 3079
     - 26.4 mA

The peak with the scaled resistors misses at ss_hot, 42.1 mA against 40 mA, where the drain
equaliser's floor in a short leaves the sample low, as finding R18 of the design review
predicted. The limit comes within 1.5 mA of 15 mA at ff_cold and the peak within 0.7 mA of
40 mA at ff_hot_low. The rails add 4.8 mV to 5.0 mV to the dropout, against 5.2 mV for the
0.519 ohm of the pass path at 10 mA from ``make rails``, and move the sense ratio by at most 19,
so sense_rails misses where sense_ratio does. The rails carry no temperature coefficient, and
scaling a resistor's length also scales its capacitance to the substrate, which the DC benches
on the tempco copy do not see.
