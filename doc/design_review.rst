.. ============================================================================
.. design_review.rst   the project's table of review findings
.. ============================================================================

======================
Design review findings
======================

1 Scope
=======

This is the project's record of the findings of the design review of the plan, with the test or
run that covers each finding and which findings are still open. Section 2 holds the eleven
findings of the first round, R1 to R11. Section 3 holds the second round, which is the four
cases of a second review of the plan and the four findings R12 to R15 on the plan's changes that
followed them. Section 4 holds the third round, R16 to R19, on the regulator's schematic, and
the later findings R20 and R21.

2 Findings R1 to R11
====================

The table below gives each finding with its failing case, the severity that the review gave it,
the fix, the test or run that will cover it, and its status.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1 CI time on a flat pass array
     - With 3000 separate pass fingers the regulator's runs need several core-hours against
       60 min on 2 cores.
     - high
     - The merged netlist is the baseline, extracted with Magic and named ``extracted`` if
       signoff keeps the fingers apart.
     - signoff's extraction of the array holds 3074 devices and Magic's merged one 18. One AC
       run took 187.5 s on the flat netlist and 4.6 s on the merged one, a 50 us transient
       298.2 s and 6.2 s (doc/pass_array.rst). The array is signed off on the merged netlist,
       and ``.ci/run`` prints its own run time.
     - closed for the array, the regulator's CI time is measured when it is built
   * - R2 Current limit and iq over the bias spread
     - A clamp threshold copied from I0 leaves almost no nominal window inside 15 mA to 40 mA,
       and iq nears 58 uA at high bias.
     - high
     - Clamp threshold from VREF across a res_xhigh_po. Budget stated at the high-bias corner.
     - ilim, ilim_mc and iq rows of ``signoff/ldo.toml`` at six corners, and sizing-script tests
       just outside 15 mA and 40 mA.
     - open, the sizing-script tests of 14.9 mA and 40.1 mA exist (tests/test_ldo_sizing.py), the
       schematic's iq is 26.9 uA at most (signoff run of signoff/ldo.toml), and the ilim rows wait for their bench
   * - R3 Corners missed the bias extremes
     - Pairing high resistance with hot and low with cold never ran the lowest or highest I0.
     - high
     - Six corners with the passives both ways. The sizing script adds the resistor's
       temperature coefficient, which simulation leaves out.
     - Corner lists of the three limits files, and a sizing-script test of the spread.
     - open, the sizing gives I0 from 0.70 to 1.46 times nominal, and 0.61 to 1.87 with the
       coefficient (doc/ldo_sizing.rst, section 2), and no test of the spread exists yet
   * - R4 Second stage out of headroom at ff, 125 C
     - At 1.8 V and 0.1 mA pass leakage leaves DRIVER too close to VIN, so ea_gain collapses
       while iq reads normal.
     - high
     - ff_hot at 1.8 V and 125 C, a binding regulates row, DRIVER headroom reported, first stage
       at 54 dB or more.
     - ea_gain, regulates and iq rows of ``signoff/ldo.toml`` at ff_hot.
     - open until the layout's rows run; the schematic gives 61.8 dB at ff_hot and 0.1 mA,
       regulates at every corner, and draws 24.6 uA at ff_hot and 1.8 V (signoff run of signoff/ldo.toml)
   * - R5 One sense finger
     - A single sense finger gives a sense-ratio sigma of 9.4% at 10 mA against a 10% window.
     - medium-high
     - Sense device of k by k units, since replaced by 16 parallel fingers (R12 to R15). Rows
       with 30 mismatch samples.
     - pm_mc, ilim_mc and sense_ratio_mc rows of ``signoff/ldo.toml``, and the mirror and
       divider three-sigma rows of ``signoff/primitives.toml``. The last two are built and
       printed by every sign-off run. The divider meets its row and the mirror, at its first-cut
       size, does not. The array's 32 parallel sense fingers give a ratio of 187.5 by count at
       every corner and a sigma of 1.16 % at 10 mA under mismatch (doc/pass_array.rst), which
       the array's own sense_ratio_mc row of ``signoff/primitives.toml`` reads.
     - open until the regulator's rows run
   * - R6 Ideal load sink in start-up and limit benches
     - An ideal sink drags an unpowered OUT below ground, so a working regulator fails
       startup_regulates.
     - high
     - Sinks scaled by a smooth step of V(OUT) from 0 V to 0.1 V, start-up from a zero state,
       limit read with OUT held by a source.
     - startup bench at tt on the schematic, regulated = 1 as drawn and 0 without the start-up
       device, and the ilim bench.
     - open
   * - R7 PSRR fails at tt
     - Near the triode edge at 1.6 V and 10 mA the pass device cannot give 40 dB at 10 kHz, and
       1.4 V is worse.
     - high
     - PSRR study from tt and 1.6 V. A corner out of reach after three recorded attempts stays
       unmet with its best figure.
     - psrr row of ``signoff/ldo.toml`` and the study's report of its attempts.
     - open, the attempts are recorded (doc/ldo_sizing.rst, sections 9 and 12); the schematic
       gives 46.8 dB at tt and misses at the 1.4 V corners with 28.9 dB to 30.9 dB (signoff run of signoff/ldo.toml)
   * - R8 Compensation model and budget disagree
     - The margin table assumed Gm1 of 10 uS while the budgeted pair gives 27 to 45 uS.
     - high
     - One operating point for the pair with C1 scaled to it. C2 as MOS capacitance.
     - pm rows of ``signoff/ldo.toml``, and the sizing script against the operating-point run.
     - open until the layout's rows run; the schematic's margin is 59.4 deg or more at every
       corner, load and ESR (signoff run of signoff/ldo.toml), where the loop study predicts 33.1 deg at ff_cold and 10 mA,
       and make agreement holds the sizing's iq and gain to the schematic's runs
   * - R9 Attenuator alone under the minimum load
     - The attenuator draws no DC current, so pass leakage at ff, 125 C lifts OUT towards VIN.
     - medium
     - A rail bleed of at least 0.12 mA in the joining tile, outside the ldo cell.
     - The attenuator's shortest bench once on the regulator at ff, 125 C, 1.8 V, in the
       attenuator step.
     - open
   * - R10 Switch resistance at the corners
     - 20 ohm switches compensated at tt drift with the corner and put code 31 at -0.65 dB
       against code 0.
     - medium
     - Switches under 0.5% of R0 at their worst corner, or a higher R0.
     - attenuation_error row of ``signoff/atten.toml`` at six corners.
     - open
   * - R11 Planted faults passing for the wrong reason
     - A check that reads the cell's own description misses a removed ring, and an opened Miller
       capacitor may stop at LVS.
     - medium
     - Layout check rules keyed by array kind, naming the rule that fired. The Miller fault's
       report.json read once.
     - The ``[[fault]]`` entries pair_dummies_deleted and pair_guard_ring_deleted of
       ``signoff/primitives.toml``, which run ``make check-layout`` on a patched copy and expect
       the names end_dummies and guard_ring. The dummies patch removes the end dummies from the
       pair's description, so that neither its layout nor its netlist holds them, and the ring
       patch leaves only a met1 strip for B. ``arctiler/check.py`` takes its rules from the array
       kind that each cell file declares as ``KIND``, apart from the parameters that draw it.
       The Miller fault belongs to the regulator layout step.
     - closed for the layout faults, open for the Miller fault

3 Second round
==============

The second round began with the four cases of section 3.2. The plan changed for them, and its
sense scheme became 16 parallel sense fingers and a 16:1 sample mirror. A review of that change
gave the four findings of section 3.1, R12 to R15, and the plan was fixed for each.

3.1 Findings R12 to R15
-----------------------

The table below gives each finding in the columns of section 2.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12 Rail budget without the drain side
     - At VIN of 1.4 V and 10 mA the pass device is in triode, so the sense current follows the
       drain voltage almost as strongly as the source. With DS held at OUT taken at the pin, a
       drain-side rail drop above about 22 mV (2.2 ohm) puts sense_rails under 2700, which the
       3 ohm budget allowed. The plan's 1.5% a millivolt on the source side was three times too
       high, at 0.40% to 0.65% at 10 mA.
     - high
     - A drain-sense port DSENSE on the pass drain rails beside the sense groups, carrying no
       current, is the equaliser's reference. Both rail differences held under 1 mV at 10 mA.
     - ``make rails`` in every CI run, which holds the array's rail resistance to 3 ohm and both
       differences to 1 mV from the GDS (0.519 ohm, +0.216 mV and +0.281 mV,
       doc/pass_array.rst), and the sense_rails row of ``signoff/ldo.toml``.
     - closed for the array; sense_rails runs on the schematic with the drawn rails and misses
       where sense_ratio does, moved by at most 19 (doc/ldo_schematic.rst, section 10)
   * - R13 Clamp margin read where the clamp is off or weakest
     - At ss_hot and OUT of 1.08 V the pass device gives at most 21.6 mA against a 27.1 mA
       threshold, so the clamp is off and a probe at M34 finds no crossing. In a 0.5 ohm short
       the clamp's loop gain is up to 4.5 dB higher than at 1.08 V, so 45 deg at 1.08 V becomes
       about 37 deg in the short. ringing_pct had no limit.
     - high
     - clamp_pm with OUT held at 15 mV at every corner, and at 1.08 V where the clamp sets
       limit_ma. overload_ringing holds the ringing to 10%.
     - clamp_pm and overload_ringing rows of ``signoff/ldo.toml`` at six corners, from the clamp
       and overload benches. On the schematic clamp_pm is at least 62.2 deg with C3 at 3 pF, the
       clamp is off at ss_hot at both holds, and the ringing is at most 0.05 %
       (doc/ldo_schematic.rst, sections 7 and 8).
     - met on the schematic, open until the layout
   * - R14 Short-circuit peak outside the temperature span
     - In a short DS stays at a floor of 0.5 V to 0.7 V, so pass fingers have more VSD than sense
       fingers. With the silicon coefficient at ss_hot the peak reaches about 39.5 mA for a
       35.6 mA threshold, and a three-sigma sample mismatch of 2.5% takes it past 40 mA.
       ilim_tempco read only limit_ma at 1.08 V, which at ss_hot is the pass device's own drive.
     - medium
     - Inom near 21.5 mA, for a span of 16 mA to 33 mA. peak_tempco runs peak_ma on the netlist
       copy with res_xhigh_po scaled for temperature.
     - peak_tempco row of ``signoff/ldo.toml``, from the tempco bench.
     - open, peak_tempco misses at ss_hot at 42.1 mA on the schematic (doc/ldo_schematic.rst,
       section 10)
   * - R15 Sample mirror sized at light load
     - 1% in weak inversion at 33 nA needs about 280 um2 a unit, about 4,700 um2 in all, while
       the 16 sense fingers alone have a sigma near 7% there.
     - low
     - Sample mirror sized for 1% at 10 mA, about 500 um2 in all.
     - sample_mirror_ratio and sample_mirror_ratio_mc of ``signoff/primitives.toml``, met in
       every sign-off run, with a ratio sigma of 0.58 % at 53 uA over 300 samples
       (doc/primitives.rst, section 10). The mirror has 722 um2 of gate, since the row asks every
       one of 30 samples within 2 %, which a sigma near 0.9 % at 500 um2 did not hold.
     - closed

3.2 Cases from the second review
--------------------------------

A second review of the plan filed four cases, found by reading the plan with nothing simulated.
Each concerns a part of the regulator that is not built yet, so its rule goes into the
regulator's rules document, *Regulator rules carried into its build*, and the case stays on the
pending list ``signoff/pending`` under the key given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 18 30 16 10

   * - Case
     - Title
     - Part
     - What the project will do
     - Pending key
     - Status
   * - 1
     - Overshoot after an overload clears
     - start-up and current limit, node X and C2
     - Hold X and C2 near their regulating voltage during clamp or start-up, and add an
       overload-and-release transient at every corner.
     - ``case:ldo:overload_recovery``
     - the overload bench runs at six corners, an overshoot discharge brings OUT back within
       148 us, and the overshoot still misses its 60 mV row
   * - 2
     - Resistor temperature coefficient not simulated
     - bias and current budget
     - Size iq and ilim with res_xhigh_po scaled for temperature, and run their benches on
       scaled netlist copies.
     - ``case:ldo:resistor_tempco``
     - the tempco benches run at six corners, iq_tempco and ilim_tempco hold and peak_tempco
       misses at ss_hot
   * - 3
     - Clamp loop outside the Tian probe
     - over-current clamp, M31 to M34 and C3
     - Add an overload-and-short transient at every corner, and size C3 from a loop probe at
       M34's output.
     - ``case:ldo:clamp_loop``
     - the clamp bench sizes C3 at 3 pF and clamp_pm holds, clamp_engaged misses at ss_hot
   * - 4
     - Rail metal resistance left out
     - pass and sense array, VIN and OUT rails
     - Budget the rail resistance from the drawn metal and run dropout, sense and ilim with it.
     - ``case:ldo:rail_resistance``
     - budget built and met by ``make rails``, the rails benches run at six corners,
       dropout_rails and ilim_rails hold and sense_rails misses where sense_ratio does

4 Third round
=============

A review of the regulator's schematic ran start-up, overload, current-limit and
quiescent-current decks at the six corners and gave the four findings below. The table gives
each in the columns of section 2, with what the schematic's benches now show.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 22 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R16 Start-up lets go near 0.64 V
     - The start-up released at 0.64 V to 0.79 V of SENSE, where X cannot turn M20 on far
       enough, and OUT hung at 0.64 V at ss_cold.
     - high
     - Release near 1.0 V at every corner, reported by the sizing script.
     - startup_regulates of ``signoff/ldo.toml`` at six corners and both loads, met in the signoff
       run at a88eea6. M23 over R5 of 2.3 Mohm and M84 under R5 release at 0.97 V to 1.05 V in the
       sizing, which takes M23's body effect, and a DC sweep at tt lies within 50 mV of the sizing
       (tests/test_start_release.py). The start-up fault fails the row.
     - met on the schematic
   * - R17 Overshoot after start-up and overload
     - OUT ended 1.24 V to 1.31 V after start-up at 0.1 mA, and 1.27 V to 1.37 V after an
       overload, because X slews to its rail and C2 returns slowly.
     - high
     - Hold X and C2 while the start-up or the clamp is active, or an overshoot discharge of OUT
       that draws nothing in regulation.
     - The hold of X, M77 to M80, pulls X towards its level at the limit while the clamp pulls,
       and the second inverter M81 and M82 lets M24 go at the release. overload_overshoot is at
       most 0.5 mV and overload_recovery at most 66.7 us at six corners in the signoff run at
       a88eea6, and design/ldo/start_attempts.txt records seven attempts, with the overshoot
       after start-up under 1 mV at every corner.
     - met on the schematic
   * - R18 Equaliser cannot hold DS near the limit
     - At ss_hot the sample mirror's diode sits at 0.86 V to 1.0 V at the limit, DS cannot fall
       below about 1.1 V and the peak reached 38.1 mA, 42.2 mA with the coefficient.
     - high
     - M28 biased by a copy of the sample, and a shorter, wider sample mirror.
     - M28 is one finger of M29 fed Is / 8 by M71, the mirror's unit is W 16 um at L 2 um, whose
       diode the sizing puts at 0.38 V to 0.54 V at 40 mA (tests/test_mirror_diode.py), and the
       clamp copy runs under the cascode M75. In the signoff run at a88eea6 sense_ratio holds at
       2773 to 3087 at six corners and both loads, ilim_peak at 27.5 mA and peak_tempco at
       27.4 mA at most. sense_ratio_mc misses at 2766 to 3520 in 30 samples, the diode misses
       0.5 V at ss_cold by 39 mV, and the mirror's own mismatch row misses at 1.20 % sigma.
     - met on the schematic but for sense_ratio_mc and the mirror's mismatch, which stay open
   * - R19 Load-scaled tail alone leaves regulation
     - A copy of the sample into the tail alone took OUT to 0.71 V to 1.10 V at 10 mA.
     - high
     - Copies into the tail and both cascode diodes, capped, and a balanced gate driver.
       The second cut takes the copies, each under a limiter at twice the bias of the device
       it feeds, and a pull-up of R6 beside M62, two pass fingers as a diode, in place of the
       balanced driver, whose attempts latched (doc/ldo_sizing.rst, section 12).
     - pm, pm_mc, pm_mc_10ma, clamp_pm, clamp_engaged, startup_regulates, overload, noise, iq
       and psrr in the signoff run of signoff/ldo.toml at 01a85df. psrr holds at 42.4 dB or more,
       the margins at 58.9 deg, 52.9 deg in 30 samples at 0.1 mA and 59.8 deg at 10 mA, iq at
       42.6 uA at most, and start-up and the clamp rows at six corners. overload_overshoot missed
       there and is met after finding R17's fix. ea_gain misses at ff_hot and ff_hot_low, since
       pass_wide's leakage leaves the second stage almost no gain at 0.1 mA there, and in the run at
       a88eea6 also at 10 mA at ss_hot, ff_hot and ff_hot_low, where the equaliser's bias from the
       sample closes a loop through the pass current.
     - met on the schematic for its own rows, the ea_gain misses stay open
   * - R20 Start-up hand-over at ss_cold
     - 11 of 30 samples never regulated at 10 mA.
     - high
     - M84 holds the release until the pair conducts, and R6, R8 and RTH are res_high_po.
     - startup_mc_cold, 30 of 30 at a88eea6.
     - met on the schematic
   * - R21 Margin under mismatch with the drawn cells
     - With the six drawn sub-cells extracted, some of 30 samples fall under 45 deg at tt, 0.1 mA.
     - high
     - none yet
     - pm_mc, on the schematic only.
     - open for the cells as drawn

