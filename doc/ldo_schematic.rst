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
     - M23 to M26, M55 to M57, M81, M82, M84, R5
     - pulls DRIVER low from power-up until SENSE reaches about 1.0 V, with M84 holding the
       release back until the first stage carries its tail, then stays off until SENSE falls
       near 0.6 V, M24 and M61 driven by the second inverter M81 and M82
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
of res_high_po from X to C2's gate, puts a floor under the series resistance. The shorter
sample-mirror unit keeps M19 in weak inversion at 10 mA, where R18 alone fell to about 39 kohm
and left 23 deg to 41 deg of margin, and M19 units in series, which raise R18 at every load,
made 0.1 mA unstable (design/ldo/sense_attempts.txt).

The clamp's threshold is VREF across RTH, held there by an amplifier of M45 to M48 and the
native follower M49, with the threshold current copied four times by M44 against the CLAMP
copy M34. M32 is that amplifier's tail. M34 now sits under the cascode M75, since with its
drain at CL, near 1.5 V, it carried 27 % more than the diode's units in weak inversion and put
the sense ratio at 2342 at tt and 10 mA.

R6, R8 and RTH are res_high_po, which has no voltage coefficient and whose temperature
coefficient ngspice applies. The voltage coefficient of res_xhigh_po takes a short strip's
resistance through zero a few tens of volts across it, and single runs ended with the inner
nodes of all three run off.

The drain equaliser runs M28 and M29 at one current density. M28 is one finger of M29, fed
Is / 8 by M71, ten units of the sample mirror, with M30 left as a floor of about I0 / 20 so that
M28 is on before the pass device carries current. The sample mirror's unit is W 16 um at L 2 um,
so that its diode stays near 0.5 V at 40 mA of load and DS can fall to 0.74 V in a short.

The start-up has no M22 and R4. The first cut's M25, with its gate at SENSE and its source at
ground, let go at 0.65 V to 0.80 V of SENSE, where the first stage cannot yet drive X, and the
regulator hung at 0.64 V at ss_cold. The release is the higher of two conditions in series. M23
over R5 of 2.3 Mohm lets go at a SENSE set by M23's threshold and body effect, and M84, an
nfet_01v8_lvt of W 9.6 um and L 4 um, M4's W/L, at the foot of R5 with its gate on A2, the
diode node of M4, lets go only once the first stage carries its tail and FB has come within a
few n Ut of VREF. Below that SENSE the first stage cannot hold X where M20 keeps the pass
device on, and a full load pulls OUT back down. The sizing puts the release at 0.97 V of SENSE
at ff_cold to 1.05 V at ss_cold, where M84 binds (doc/ldo_sizing.rst, section 13), and
tests/test_start_release.py holds it at tt to a DC sweep of the start-up circuit within 50 mV.
M25 sits in series with M57, which the inverter M55 and M56 turns on once SU has fallen. SU
then stays low until SENSE falls to 0.55 V to 0.64 V, so a load step cannot wake the start-up,
while a short still does. M24 and M61 take their gates from a second inverter, M81 and M82,
driven by SUB, since on SU itself M24's gate of 64 um2 slowed SU near the release and M24 still
pulled DRIVER low with OUT at 1.2 V.

After the start-up lets go, X has slewed to its rail and returns across C2 on the first
stage's few microamperes while the pass device still gives the limit current, so OUT
overshoots, and 0.1 mA of load discharges 1 uF by only 0.1 V a millisecond. The overshoot
discharge M60 pulls OUT down while M58, a quarter of M20 at X, carries less than M59's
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
them as .nodeset lines. A run whose OUT settles outside 5 % of 1.2 V, or whose bench run falls
back to ngspice's transient operating point, meets an error or fails a measure, exits
non-zero, and signoff counts it as a run with no value. A bench that holds OUT by a source,
ilim or clamp, gives settle.sh the held voltage, and the settled OUT must then equal it within
2 mV. The startup bench runs without settle.sh, from a zero state. The LC break of the ea bench
is shorted while the circuit settles.

In the signoff run of signoff/ldo.toml at a88eea6, whose values tests/cases/ldo_values.csv
keeps, no settling run ended outside the window, at the six corners or in any mismatch
sample, on the schematic or on either copy of section 10.

5 Figures on the schematic
==========================

The table below gives each row of the specification that the schematic's benches measure,
from the signoff run of signoff/ldo.toml at a88eea6, whose values tests/cases/ldo_values.csv
keeps. Binding rows are judged on the schematic until the layout exists, and the schematic's
figures do not all carry over to the cells as drawn. With the drawn sub-cells' extracted
netlists in place of their schematics, the phase margin under mismatch at tt, 0.1 mA and no ESR
falls under 45 deg in some of the 30 samples, so pm_mc is not met by the cells as drawn. The
drawn cells take their loss mostly through the drawn capacitance of the sample mirror's COMP
node, C2's well, and at the nominal tt and ss_cold, 0.1 mA and no ESR they keep the margin above
45 deg on the current circuit. The fail of 45 deg at ss_cold, 0.1 mA and no ESR with all six
drawn sub-cells, sample_mirror, pass_wide, ldo_c1, ldo_pair, ldo_mirror and divider_1to2, was the
circuit at 49a361a, under 45 deg there against 63.8 deg on the schematic. Probe runs of the loop
bench at 6bdd107 with the three cells whose extraction the project makes take the margin at
ss_cold and 0.1 mA from 64.7 deg to 51.1 deg with sample_mirror alone and to 48.8 deg with
pass_wide and divider_1to2 as well, and at tt and 0.1 mA from 66.9 deg to 57.7 deg. ldo_c1,
ldo_pair and ldo_mirror have no extraction of their own in the project yet, and no mismatch run
with drawn cells is made by the project.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Holds
   * - ea_gain
     - at least 60 dB
     - 48.3 dB
     - ff_hot, 0.1 mA
     - no
   * - pm
     - at least 45 deg
     - 58.6 deg
     - ss_hot, 10 mA, no ESR
     - on the schematic
   * - pm_mc, 30 samples
     - at least 45 deg
     - 47.5 deg
     - tt, 0.1 mA, sample 7
     - on the schematic, not with the drawn cells' extraction
   * - pm_mc_10ma, 30 samples, own row
     - at least 45 deg
     - 58.3 deg
     - tt, 10 mA, no ESR, sample 8
     - yes
   * - pm_agreement
     - at most 5 deg
     - 0.062 deg
     - ff_hot, 0.1 mA, ESR 0.1 ohm
     - yes
   * - psrr
     - at least 40 dB
     - 40.7 dB
     - ff_hot_low, 10 mA
     - yes
   * - iq
     - at most 50 uA
     - 44.4 uA
     - ss_cold, 1.4 V
     - yes
   * - regulates
     - 1
     - 1
     - every corner, load and supply
     - yes
   * - sense_ratio
     - 2700 to 3300
     - 2773
     - ff_hot_low, 1 mA
     - yes
   * - sense_ratio_mc, 30 samples
     - 2700 to 3300
     - 3520
     - tt, 10 mA, sample 26
     - no
   * - startup_regulates
     - 1
     - 1
     - every corner and load
     - yes
   * - startup_mc_cold, 30 samples, own row
     - 1
     - 1
     - ss_cold, 10 mA, every sample
     - yes
   * - dropout
     - at most 200 mV
     - 54.7 mV
     - ff_hot_low, 10 mA
     - yes
   * - ilim
     - 15 mA to 40 mA
     - 16.7 mA
     - ff_hot_low
     - yes
   * - ilim_mc, 30 samples
     - 15 mA to 40 mA
     - 20.6 mA
     - tt, sample 3
     - yes
   * - ilim_peak
     - at most 40 mA
     - 27.5 mA
     - ss_hot
     - yes
   * - cmrr (stretch)
     - at least 60 dB
     - 38.8 dB
     - ff_hot, 10 mA
     - no
   * - vout_3sigma (stretch)
     - at most 1 %
     - no value
     - tt, 1 mA, figure refused
     - not judged
   * - vout_error (stretch)
     - within 1 %
     - -0.099 %
     - ss_hot, 10 mA, 1.8 V
     - yes
   * - startup_time (stretch)
     - at most 50 us
     - 155.5 us
     - ff_hot_low, 10 mA
     - no
   * - load_undershoot (stretch)
     - at most 50 mV
     - 35.8 mV
     - ff_hot_low, no ESR
     - yes
   * - noise (stretch)
     - at most 100 uV
     - 103.4 uV
     - ss_hot, 10 mA
     - no

Every run of the schematic gave a value, and signoff refused one figure. For vout_3sigma it
takes the mean less three sigma of 30 samples of the op bench at tt and 1 mA, -1.17 %, and
refuses it, since a row of at most 1 % would pass it by its sign alone. The samples read
-0.57 % to 0.62 % in the bench logs of the same run, a mean of -0.09 % and a three sigma of
1.08 %, which misses the stretch row.

pm_mc holds on the schematic in the fixed-seed run, least 47.5 deg in sample 7 against a nominal
66.9 deg at tt and 0.1 mA, and the next least is 49.0 deg in sample 22. With its two least
samples 2.5 deg and 4.0 deg above 45 deg, the margin under mismatch at 0.1 mA lies near the row
on the schematic, and its pass rests on the draws that the fixed seeds give. The same two
samples put the sense ratio at 3370 and 3327, above its row, so their mismatch moves the sample
and with it R18 and the copies. The sample mirror's unit of 32 um2 spreads 1.20 % in the
primitive library's run (primitives:spec:sample_mirror_ratio_mc). pm_mc_10ma holds in every
sample, 58.3 deg in sample 8 to 63.6 deg.

The next table gives the error amplifier's gain and the PSRR at each corner from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - ea gain, 0.1 mA
     - ea gain, 10 mA
     - PSRR, 10 mA
   * - tt
     - 79.6 dB
     - 73.7 dB
     - 53.7 dB
   * - ss_hot
     - 73.5 dB
     - 56.8 dB
     - 43.1 dB
   * - ss_cold
     - 90.6 dB
     - 83.3 dB
     - 43.0 dB
   * - ff_cold
     - 81.6 dB
     - 78.9 dB
     - 54.3 dB
   * - ff_hot
     - 48.3 dB
     - 56.7 dB
     - 58.6 dB
   * - ff_hot_low
     - 54.4 dB
     - 56.9 dB
     - 40.7 dB

The error amplifier's gain misses 60 dB at five points, at ff_hot and ff_hot_low at both loads
and at ss_hot at 10 mA. pass_wide leaks 80 uA at ff and 125 C, so at 0.1 mA its VSG sits near
19 mV and the second stage gives about VSG over n Ut whatever R6's value. The row needs about
11 dB more gain ahead of DRIVER there, or a pass device that leaks less (doc/ldo_sizing.rst,
section 12). At 10 mA the equaliser's bias from the sample closes a loop through the pass
current, which the ea bench keeps closed. An ea run at ss_hot with M28 fed from I0, on the
schematic before M84 and res_high_po, gave 63.9 dB against 56.6 dB and lowered the sense ratio
at 1 mA (signoff/pending,
ldo:spec:ea_gain/schematic). PSRR holds at every corner and is least at the three corners at
1.4 V, where 200 mV across pass_wide leave it near the edge of saturation. The first cut's
pass_array sat in triode there and missed the row.

The sense ratio holds at every corner and both loads, 2773 at ff_hot_low and 1 mA to 3087 at
ss_cold and 10 mA, with M28 at M29's current density and M34 under the cascode M75. Under
mismatch the 30 samples read 2766 to 3520, and four fall outside, 3327, 3370, 3441 and 3520 in
samples 22, 7, 20 and 26. M28 is a single finger of M29, W 5 um at L 0.5 um, whose threshold
spread of about 7 mV moves DS against DSENSE, and the sample mirror adds its own 1.20 %
(design/ldo/sense_attempts.txt). The sense bench, benches/ldo_sense.sp, reads Is as the current
of the five CLAMP units by their names in the schematic, which an extracted netlist renames.

6 Sizing against the schematic
==============================

``make agreement`` holds the sizing's predictions of the quiescent current and of the error
amplifier's gain (design/ldo/sizes.toml, sections prediction) to a sign-off run, within 30 % as
linear quantities. Held to the signoff run of signoff/ldo.toml at a88eea6, whose values
tests/cases/ldo_values.csv keeps, through ``design/ldo/agreement.py --values
tests/cases/ldo_values.csv``, it finds 14 of the 24 figures within 30 %. All 12
quiescent-current figures agree, at ratios of 0.986 to 1.179, and of the gains those at ss_hot
and ff_hot at 10 mA agree, at 0.863 and 0.807.

Of the other ten gains the model predicts nine 1.36 to 3.07 times low as linear ratios, and the
gain at ff_hot_low and 10 mA 1.79 times high, a ratio of 0.560. It puts the tail copy too high
at 10 mA, so that M6's drain lands near 0.1 V, where its gds moves fourfold in 35 mV. It takes
the pfet cascodes' body effect at an n of 1.50 against about 1.25 from the thresholds, puts
M62's current 8 % to 26 % above the schematic's, and leaves out the loop through the
equaliser's sample bias that lowers the gain at 10 mA. signoff/pending lists the misses at the
six corners as miss:ldo:agreement rows, so the command passes with them listed.

7 Over-current clamp loop
=========================

In current limit the clamp closes a loop of its own, from DRIVER through the pass and sense
array, the drain equaliser and the sample mirror's CLAMP copy M34 under its cascode M75 to CL,
and through M33 back to DRIVER. CL also reaches X through the hold, M77 to M79. The loop passes
neither OUT nor SENSE, so the loop bench leaves it closed. The clamp bench, benches/clamp.sh,
holds OUT by a source at 15 mV, a short, and at 1.08 V, and places a Tian probe at the drain
of M75, so that both paths from CL lie inside the broken loop. That drain lies inside the cell,
so the bench runs on a copy of the netlist written by ``python -m arctiler.netcopy split``,
whose subcircuit ldo_clm brings M75's drain out as CLM beside the rest of CL. The cell itself is
not changed.

The deck, benches/clamp.sp, prints the phase margin, the crossover, the loop gain at 1 Hz, the
output current, and engaged, which is 1 when that gain exceeds 0 dB. Where the loop gain stays
below 0 dB the clamp is off and the margin reads 180 deg. The deck also breaks the loop at the
probe, drives CL and CLM in turn and takes the loop gain from the admittances of the two sides,
and tests/test_clamp_bench.py holds the two to each other at tt. C3 is 6 pF in six units, which
attempt 6 of the second cut took with R6 at 15 kohm for this bench's margin in a short and the
loop's margin at light load (design/ldo/second_cut_a.txt, section 8).

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
a88eea6, whose values tests/cases/ldo_values.csv keeps. The csv holds the margin and engaged,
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
     - 62.8 / 75.2 dB
     - 1189 / 1412 kHz
     - 75.3 / 78.9 deg
     - 24.4 / 22.1 mA
   * - ss_hot
     - 15 mV / 1.08 V
     - 56.0 / 54.0 dB
     - 1130 / 1364 kHz
     - 66.7 / 74.5 deg
     - 27.5 / 25.2 mA
   * - ss_cold
     - 15 mV / 1.08 V
     - 59.4 / 75.3 dB
     - 1147 / 1432 kHz
     - 77.4 / 80.4 deg
     - 24.1 / 21.0 mA
   * - ff_cold
     - 15 mV / 1.08 V
     - 65.5 / 64.7 dB
     - 1144 / 1307 kHz
     - 80.4 / 80.9 deg
     - 21.7 / 19.3 mA
   * - ff_hot
     - 15 mV / 1.08 V
     - 55.5 / 34.1 dB
     - 1054 / 1253 kHz
     - 73.9 / 74.9 deg
     - 25.6 / 22.2 mA
   * - ff_hot_low
     - 15 mV / 1.08 V
     - 54.0 / 46.2 dB
     - 712 / 798 kHz
     - 75.1 / 80.4 deg
     - 19.1 / 16.7 mA

The clamp engages in a short at all six corners, and the row clamp_engaged holds. The row
clamp_pm asks for 45 deg and holds, least 66.7 deg at ss_hot with OUT at 15 mV. The broken
loop's margin lies within 0.001 deg of the Tian probe's at every point of the run. The output
current with OUT at 1.08 V equals the ilim bench's limit at every corner to the printed
digits, and with OUT at 15 mV it lies within 0.2 % below the ilim bench's peak (section 8).

8 Start-up, current limit and overload
======================================

From power-up the start-up pulls DRIVER low until SENSE reaches about 1.0 V and the first stage
carries its tail, and the pass device charges the output at the clamp's limit while the hold of
X keeps X near its level at the limit. When SU falls, the second inverter M81 and M82 turns M24
and M61 off, and X returns to its level in regulation from near its level at the limit rather
than from its rail. After an overload the same hold acts while the clamp pulls DRIVER up.

The startup bench, benches/startup.sp, ramps VIN from 0 V in 10 us and runs 300 us from a zero
state, with the load sink of the other benches. ``python -m arctiler.waveform startup`` reads
OUT from the run and prints regulated, 1 when OUT ends within 2 % of 1.2 V, and time_us, from
the ramp's start until OUT stays within 2 %.

The ilim bench, benches/ilim.sp, holds OUT by a source at 1.2 V while the circuit settles and
then lowers it by a transient staircase of 60 stairs of 20 mV down to 0 V, each an edge of
10 us and a hold of 200 us, the first hold 500 us. It reads the output current at the end of
each hold and prints limit_ma at 1.08 V and peak_ma, the largest reading. The staircase
replaces a DC sweep, whose points ngspice in signoff's hsa mode solves only by gmin stepping
and which landed on false states with DRIVER beyond the rails. A run is refused when any node
of the clamp or the gate drive, DRIVER, X, CL, PCAS, NCAS, SU, NSG, ISAMP, NS or OD, leaves the
rails by more than 0.1 V, or when the last quarter of a hold moves the current by more than
0.5 % or 20 uA. At tt the staircase's limit agrees within 1 % with a DC sweep of the held OUT
down to 0.9 V, and its peak within 1 % with a DC sweep down to 0 V (tests/test_ilim_bench.py).

The overload bench, benches/overload.sh, settles the regulator at 1 mA, shorts OUT through
0.5 ohm from 20 us to 220 us and releases it to 0.1 mA, and runs to 820 us.
``python -m arctiler.waveform overload`` finds the short from the control it writes beside OUT
and the OUT pin's current. It prints peak_ma, ringing_pct over the second half of the short,
overshoot_mv above 1.2 V after the release and recovery_us until OUT stays within 2 %. Where OUT
has not come back by the end, recovery_us is the whole 600 us after the release, which fails
the 500 us row.

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
a88eea6, whose values tests/cases/ldo_values.csv keeps, the start-up time at 0.1 mA and 10 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - start-up time
     - limit
     - peak
     - overshoot
     - recovery
     - ringing
   * - tt
     - 58.7 / 95.0 us
     - 22.1 mA
     - 24.5 mA
     - 0.0 mV
     - 53.1 us
     - 0.023 %
   * - ss_hot
     - 54.0 / 80.6 us
     - 25.2 mA
     - 27.5 mA
     - 0.0 mV
     - 47.8 us
     - 0.010 %
   * - ss_cold
     - 65.0 / 119.3 us
     - 21.0 mA
     - 24.2 mA
     - 0.0 mV
     - 59.2 us
     - 0.024 %
   * - ff_cold
     - 65.0 / 119.5 us
     - 19.3 mA
     - 21.7 mA
     - 0.0 mV
     - 60.4 us
     - 0.170 %
   * - ff_hot
     - 54.5 / 91.6 us
     - 22.2 mA
     - 25.6 mA
     - 0.5 mV
     - 49.8 us
     - 0.015 %
   * - ff_hot_low
     - 72.1 / 155.5 us
     - 16.7 mA
     - 19.2 mA
     - 0.5 mV
     - 66.7 us
     - 0.011 %

The start-up regulates at every corner and load, in 54.0 us to 155.5 us, so the stretch row
startup_time misses everywhere, at ss_hot and 0.1 mA by 4.0 us. The pass device charges 1 uF to
1.2 V at its limit less the load, and 50 us at 10 mA would need a limit above 34 mA, near the
top of the 15 mA to 40 mA row. Under mismatch at ss_cold and 10 mA the start-up regulates in
all 30 samples, and startup_mc_cold holds. ilim holds at every corner, 16.7 mA at ff_hot_low to
25.2 mA at ss_hot, and ilim_mc in all 30 samples at tt, 20.6 mA in sample 3 to 25.1 mA in
sample 20. ilim_peak holds, at most 27.5 mA at ss_hot. With the hold of X the overshoot after
an overload is at most 0.5 mV, at ff_hot_low, and nothing at four corners, against the 60 mV
row. OUT is back within 66.7 us, and the ringing of the OUT pin's current late in the short is
at most 0.170 %, at ff_cold.

Three planted faults test these rows, all [[fault]] entries of signoff/ldo.toml.
tests/faults/startup_removed.patch removes M24, and startup_regulates must fail on that copy.
On the copy it reads 0 at every corner and load, and the run counts the fault as caught.
tests/faults/release_gate_removed.patch removes M84 and returns R5 to VSS, and startup_mc_cold
must fail on that copy. The sign-off run at a88eea6 did not yet hold this fault. A run of
signoff sim of the startup bench on the faulty copy read 0 in 9 of the 30 samples at ss_cold.
tests/faults/sense_array_cut.patch keeps 4 of pass_wide's 16 sense fingers, a quarter of the
sample, and ilim must fail on that copy. On the faulty copy the staircase gave no value at
ss_cold, where the hold with OUT at 0.68 V had not settled and still moved the current from
77.4 mA to 75.6 mA. signoff therefore counts the row as giving no value rather than failing,
and cannot judge the fault (signoff/pending, ldo:faults:sense_array_cut). The other five
corners of the faulty copy read 65.6 mA to 101.0 mA, above the row.

9 Dropout, noise, load and line
===============================

The dropout bench, benches/dropout.sp, holds VIN at 1.8 V while the circuit settles and then
lowers it to 1.0 V at 0.1 mV/us with a 10 mA load. It prints dropout_mv, VIN less OUT where OUT
has fallen 1 % below its value at 1.8 V. The ramp stands in for a DC sweep, whose points
ngspice solves by its transient fallback in signoff's hsa mode. The slope draws 0.1 mA through
the 1 uF. On the first cut an operating point at tt with VIN at 1.265 V, the ramp's crossing,
put OUT at 1.18762 V against the ramp's 1.18750 V (benches/op.sp through benches/settle.sh), so
the ramp read the dropout within 0.2 mV of a DC solution.

The noise bench, benches/noise.sp, integrates the output noise of the closed loop from 10 Hz to
100 kHz with VREF as the input source, and quits with a failing status when OUT lies outside
2 % of 1.2 V. The kit draws the body of res_xhigh_po as a resistor whose value follows its
voltage, which ngspice turns into a source without noise, so the figure leaves out the thermal
noise of the divider, R3, R5 and R7. R6, R8 and RTH are res_high_po, whose noise it counts.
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
a88eea6, whose values tests/cases/ldo_values.csv keeps. The load figures are at no ESR, and the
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
     - 15.5 mV
     - 92.0 / 87.9 uV
     - 19.9 mV
     - 8.4 mV
     - 7.4 us
     - 0.30 / 1.01 mV
   * - ss_hot
     - 21.3 mV
     - 87.0 / 103.4 uV
     - 25.5 mV
     - 11.5 mV
     - 9.0 us
     - 0.21 / 1.80 mV
   * - ss_cold
     - 15.8 mV
     - 89.3 / 78.9 uV
     - 19.4 mV
     - 6.8 mV
     - 9.4 us
     - 0.70 / 1.80 mV
   * - ff_cold
     - 12.0 mV
     - 81.4 / 73.0 uV
     - 16.1 mV
     - 6.8 mV
     - 5.9 us
     - 0.35 / 1.02 mV
   * - ff_hot
     - 26.8 mV
     - 35.1 / 101.3 uV
     - 34.0 mV
     - 13.7 mV
     - 24.1 us
     - 0.28 / 0.71 mV
   * - ff_hot_low
     - 54.7 mV
     - 41.7 / 100.5 uV
     - 35.8 mV
     - 14.9 mV
     - 30.1 us
     - 0.42 / 1.67 mV

The dropout is 12.0 mV at ff_cold to 54.7 mV at ff_hot_low, under the 200 mV row at every
corner, since pass_wide gives six times the first cut's pass_array drive at ss_hot
(doc/pass_array.rst, section 7). The noise misses its stretch row at 10 mA at ss_hot, ff_hot
and ff_hot_low, at most 103.4 uV at ss_hot. At 0.1 mA the table's figures, at most 92.0 uV at
tt, leave out the thermal noise of the res_xhigh_po bodies, and once it is counted the row fails
at 0.1 mA too at tt. Probe runs of the noise bench at 6bdd107 with a plain copy of the model
card's body in each res_xhigh_po gave 100.6 uV at tt and 96.4 uV at ss_cold at 0.1 mA, against
91.96 uV and 89.33 uV with the kit's body. An ESR of 0.1 ohm lowers the
undershoot by 0.2 mV to 0.4 mV and the overshoot by 0.3 mV to 0.5 mV, and moves the settling by
at most 2.3 us, at ff_hot. The line excursion is largest at 10 mA at the three corners at
1.4 V, at most 1.80 mV at ss_cold, where pass_wide is near the edge of saturation.

The whole ldo sign-off at a88eea6 took 11 min 52 s of wall time on 8 cores with the test suite
running beside it, of which its spec checks took 623 s and its faults 88 s. The clean-clone CI
run, .ci/run, took 3059 s at 018ab05, the second cut, with other runs on the machine beside it.
The two-core CI time is not measured. The transient benches keep the coarser time steps that brought the first cut's CI
run within budget. On the first cut they moved the settling time by at most 0.2 us, the
overload's ringing at ss_hot from 0.052 % to 0.049 %, and the other figures by less than
0.5 %.

10 Temperature and rail copies
==============================

ngspice leaves out the temperature coefficient of res_xhigh_po's body and applies only a small
one of its heads, and the schematic leaves out the pass array's rails. Two bench commands
therefore run the regulator's decks on copies of its netlist that
``python -m arctiler.netcopy`` writes into their run folders. benches/tempco.sh solves the
length of every res_xhigh_po for the whole resistor, heads included, to take the silicon factor
at the corner's temperature, 0.76 at 125 C, 1.17 at -40 C and 1 at 27 C, and refuses any other
temperature. It leaves R6, R8 and RTH as they are, since ngspice applies res_high_po's
coefficient of +0.514e-3 per K in every run. tests/test_netcopy.py holds each unit of the built
regulator to its factor within 0.2 %. benches/rails.sh replaces pass_wide by
build/rails/pass_wide.spice, the merged extraction with the rail resistances of its drawn
metal, and refuses it when its ports, devices or finger counts differ from the schematic's. The
rows iq_tempco, ilim_tempco and peak_tempco, and dropout_rails, sense_rails and ilim_rails, are
the project's own and hold the limits of iq, ilim, ilim_peak, dropout and sense_ratio.

The table below gives the figures at each corner from the signoff run of signoff/ldo.toml at
a88eea6, whose values tests/cases/ldo_values.csv keeps, on the tempco copy iq at 1.4 V and
1.8 V, the limit and the peak, and on the rails copy the dropout, the sense ratio at 1 mA and
10 mA and the limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq, tempco
     - limit / peak, tempco
     - dropout, rails
     - sense ratio, rails
     - limit, rails
   * - tt
     - 35.4 / 35.2 uA
     - 22.1 / 24.5 mA
     - 17.2 mV
     - 2871 / 3054
     - 22.2 mA
   * - ss_hot
     - 38.1 / 38.0 uA
     - 25.2 / 27.4 mA
     - 23.0 mV
     - 2800 / 2964
     - 25.4 mA
   * - ss_cold
     - 43.4 / 43.0 uA
     - 21.0 / 24.2 mA
     - 17.4 mV
     - 2916 / 3101
     - 21.2 mA
   * - ff_cold
     - 32.6 / 32.2 uA
     - 19.3 / 21.8 mA
     - 13.7 mV
     - 2894 / 3073
     - 19.4 mA
   * - ff_hot
     - 29.1 / 28.8 uA
     - 22.3 / 25.5 mA
     - 27.4 mV
     - 2809 / 3019
     - 22.3 mA
   * - ff_hot_low
     - 22.6 / 22.4 uA
     - 16.9 / 19.1 mA
     - 54.9 mV
     - 2774 / 2910
     - 16.8 mA

iq_tempco holds, at most 43.4 uA at ss_cold and 1.4 V. The scaled resistors raise iq by 3.8 uA
to 5.1 uA at the three hot corners against the schematic alone and lower it by 1.0 uA to
1.3 uA at the two cold ones. The copy leaves the clamp's threshold VREF / RTH as the schematic
has it and moves the limit only through the bias, by -0.3 % to +1.2 % against the schematic's.
ilim_tempco holds, 16.9 mA at ff_hot_low to 25.2 mA at ss_hot, and peak_tempco holds, at most
27.4 mA at ss_hot. On the rails copy dropout_rails holds, 13.7 mV at ff_cold to 54.9 mV at
ff_hot_low, 0.2 mV to 1.7 mV above the schematic's. The rails move the sense ratio by at most
14, and sense_rails holds, 2774 at ff_hot_low and 1 mA to 3101 at ss_cold and 10 mA. ilim_rails
holds, 16.8 mA at ff_hot_low to 25.4 mA at ss_hot, 0.4 % to 0.7 % above the schematic's limit.

The rails carry no temperature coefficient. Scaling a resistor's length also scales its
capacitance to the substrate, which the op bench on the tempco copy does not see and the
staircase sees only on its edges, since each reading is taken at the end of a hold that the
bench checks for settling.
