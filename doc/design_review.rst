Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, working concrete cases by hand. The table keeps
each fault they showed, what was changed, and what covers it now. Where no
test exists yet, the entry says so and the item stands in ``signoff/pending``.
Findings 12 and 13 are the two cases of a second reading of the plan against
the specification, and both held. Finding 14 came from the first landed
circuit run on the kit's RF model, and findings 15 to 18 from a review of the
changed plan. Findings 19 to 23 came from a review of the plan's section on
work beyond the specification, by reading and hand calculation, and finding 19
was then run on the landed design with the mixed corners added. Every analog
block is now drawn, so findings 20, 23 and 24 name the checks that cover the
drawn blocks, and the parts of findings 20 and 21 that concern the modes name
the tests that cover them now that the modes have landed. Findings 24 to 28 came from a review
of the plan for the IP macro, by reading the plan, the landed netlists and notes
and by hand calculation, and the macro that they concern is now built.
Findings 29 to 34 came from a review of the plan's section "Post-layout
netlists" by reading the plan, the specification, signoff's help and the kit's
MOS cards, with the landed design's figures from calibrated sparam runs at tt on
scratch copies of 726ff91, and those of finding 34 from calibrated stab runs.
Findings 37 and 39 to 41 came from the review of the landed modes and of the
plan's part on tracking under a signal, by the project's records and by hand
calculation. Findings 35, 36, 38, 42 and 43 came from the same review, on the
mixer's cases, the model's pair, CI's wall time, the input ladder and the
macro. All five are built and name their runs. Findings 44 to 49 came from
the review of the landed macro's routes and of the plan for a release, by
clean-clone CI runs, calibrated runs on scratch copies and hand calculation.
Findings 50 and 51 came from the review of the plan for the mixing cases
against the zero-reflection termination. Findings 52, 53, 56, 57 and 60 came
from the review of the re-centred design and of the plan's section on the
cascodes' gate resistance, by a clean-clone CI run, its sparam tables and
what-ifs on scratch copies, and all five are built. Findings 54, 55, 58, 59
and 61, on the CLK range, the start-up over more seeds and the coils left to
the integrator, are not yet built and have no row here.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Coupling capacitors or grounded bench ports sit on VB, so the MSB is
       judged on a rising VB or the search rails at 11111.
     - high
     - The input is DC-coupled and floating. Every bench drives from one
       floating 100 ohm source, and the chain bench adds 5 pF per side to
       VSS at the driver's terminals.
     - ``benches/calibration.inc`` (every calibration run), and
       ``make record-driver-load``, whose ff_cold runs with and without the
       5 pF both end at code 14 (``doc/notes/driver-load-record.md``).
   * - 2
     - EN held high through the supply ramp leaves the flops in their
       power-up state, and DONE claims a part calibrated at 11 Iu.
     - high
     - EN must stay low until VDD is in range and CLK has run two cycles,
       and EN low resets every register at once.
     - The chain bench ramps VDD with EN low and raises EN at 200 ns, and
       ``tests/logic.test`` drops EN in the middle of a search in ngspice and
       checks that every output returns to reset. The logic bench
       (``rtl/sar_cal_tb.sv``, row logic_bench) drops EN at every step of
       the search, and the reset test (``rtl/sar_cal_reset_tb.sv``, row
       logic_reset) holds EN high through power-up with every register
       unknown and fails on any unknown output after EN falls.
   * - 3
     - The crossover was budgeted far above the kit's fT.
     - high
     - The pair was sized from the kit's gm/Id data at gm/Id of 7.4, 35
       units of 4 um per side.
     - The device sweep in ``doc/notes/device-sweep.md``, and the s11_band
       and s11_wide rows at every corner on the extracted core.
   * - 4
     - Calibration holds gm against rppd, so wT*Ls follows 1/R while R_zl
       follows R, and the match moves at ss_hot and ff_cold.
     - medium
     - The match is designed for a ratio of 0.78 to 1.30, and no claim is
       made that the search trims the match.
     - The s11_band and s11_wide rows at ss_hot and ff_cold.
   * - 5
     - Replica mismatch three times the budget.
     - medium
     - R1 is 12 units (48 um, W_M1/2.9) and R2 48 units, each its own
       instance, and the sensor runs during the search only.
     - The gain_8g_mismatch rows over 10 fixed seeds at every corner and the
       mismatch spread goal, and replica_match in the core's configuration.
       ``make record-mismatch`` over 50 seeds was run on the first cut's
       schematic at tt only (sigma 0.17 dB, ``doc/notes/mismatch-50.md``).
   * - 6
     - With its source resistors at the corner temperature the noise bench
       reads 0.77 of the excess noise at 105 C.
     - medium
     - The noise bench holds its source resistors at 290 K with ``dtemp``
       and its load is noiseless.
     - ``tests/noise.test``: the matched 3 dB pad at 105 C gives 3.62 dB,
       and a lone 50 ohm rppd gives 4kTR.
   * - 7
     - The DAC range has no margin at ss_hot, and a railed code goes
       unflagged.
     - medium
     - Base and Iu were set from the replica sweep at each corner, and a code
       of 00000 or 11111 after DONE is a failed calibration for which no
       bench prints a figure.
     - The cal_code row at every corner, ``bench::logic_state`` in every
       bench, and ``doc/notes/replica-sweep.md``.
   * - 8
     - The DAC and the sensor lack headroom at 1.08 V, worst at ss_hot.
     - medium
     - The DAC is NMOS and cascoded under a PMOS diode, one PMOS device
       feeds Mb, and M2 is 1.5 times wider than M1.
     - ``sparam`` prints headroom_mv, the least VDS - VDSAT of the pair,
       cascodes, a DAC unit, its cascode and the mirror device, at every
       corner.
   * - 9
     - The gain budget lost 4.35 dB where 3 dB was planned.
     - medium
     - Each loss has its own line, and both transformer windings are tuned.
     - The gain_8g row at every corner.
   * - 10
     - A swapped comparator could pass function_tt at code 31.
     - medium
     - A railed code is a failed calibration and the chain prints no gain.
     - ``bench::logic_state``, and the planted fault ``swapped_comparator``,
       which fails function_tt.
   * - 11
     - A 2 ps step over the whole calibration transient costs about 50 CPU
       minutes a run.
     - medium
     - Every transient leaves the step to error control, with a 1 ns
       print step, and the 8 GHz tone forces fine steps only in its window.
     - The CPU time of the chain run, recorded in the design note "Runs
       behind the figures".
   * - 12
     - Mismatch was run at tt alone, inside the corner extremes. Adding the
       plan's own terms gives 2.15 dB before mismatch, and a low part at
       ss_hot with a high part at ff_cold spreads 2.6 to 3.5 dB. The first
       cut measured 2.42 dB with 10 seeds at ss_hot and ff_cold.
     - high
     - The locked mismatch rows run 10 seeds at every corner, R1 is 12 units
       and R2 48, and the corner spread was brought down at its causes by
       stronger degeneration (``doc/notes/gain-spread-terms.md``).
     - gain_8g_mismatch, gain_8g_mismatch_top and the goal
       gain_spread_mismatch_db at every corner on the extracted core, and
       replica_match in the core's own configuration. A 50-seed record at
       ss_hot and ff_cold was not run on this design, because on the
       extracted core it costs about 11 CPU hours.
   * - 13
     - A code found at a cold start is held while the die warms up, so the
       current stays at the cold corner's while the hot corner needs more.
       Held codes spread the gain by about 3 dB and DONE still reads high.
     - medium
     - The datasheet and the README give a recalibration window in
       temperature and supply, measured with the code held, and EN must be
       toggled beyond it.
     - The drift bench at every corner, its rows drift_edge_min and
       drift_edge_max and the goals on the window's edges, and
       ``make record-drift`` (``doc/notes/drift-window.md``).
   * - 14
     - The first cut was centred on the plain MOS model. On the RF model its
       match failed at every corner (s11_band -8.6 to -8.9 dB) and its gain
       at ss_hot fell to 6.09 dB.
     - high
     - The pair and cascodes carry ``rfmode=1``, and the design was centred
       on the extracted core, whose fingers the RF card sees one by one.
     - Every transistor row at every corner on the extracted core, and the
       RF device sweep in ``doc/notes/device-sweep.md``.
   * - 15
     - Re-matching on the RF model does not win back the gain, because the
       gate branch's loss depends on Cgs once gm is held.
     - high
     - The series gate section absorbs the Miller and wiring shunt, L_zl and
       Ls were re-centred for the extracted RF pair, the load went to 3.2 nH
       with both windings tuned at 8 GHz, and the mirror into Mb went to
       1:10 with Rs lowered, for about 14% more gm.
     - gain_8g, s11_band and s11_wide at every corner on the extracted core.
   * - 16
     - The drift bench could not reach a fast part calibrated hot, since no
       locked corner holds one.
     - medium
     - Each drift run calibrates at its corner's own point and again at the
       far ends of temperature and supply, and holds both codes, with the
       temperature and supply of every ngspice run read back.
     - The drift bench, which fails when a run's read-back differs from the
       point asked for.
   * - 17
     - The RF model on every core unit more than doubles the time of a
       calibrated run, and mismatch at every corner adds 30 runs.
     - medium
     - The replicas, Mb and the DAC units stay on the plain model, because
       their DC is the same and VB carries no RF. The command benches also
       run their calibration transients with the pair and cascodes on the
       plain card, and every row after it on the RF card
       (``doc/notes/calibration-transient-cost.md``).
     - The CPU time of the chain run and of the whole CI, recorded in the
       design note "Runs behind the figures", and
       ``make record-calibration-card``, which runs the 55
       sparam calibration decks again on the RF card (54 of 55 on the same
       code on the re-centred sizes).
   * - 18
     - An array interleaved in both directions needs 30 to 40 fF of gate
       wiring per side, against the 15 fF first planned.
     - medium
     - The pair is interleaved in one direction only, in rows of ABBA with
       one gate spine per side, and the gate wiring is budgeted from the
       drawn core.
     - The core's wiring_fF and its gate nets from extraction
       (``doc/notes/core-layout.md``), and s11_band and s11_wide on the
       extracted core.
   * - 19
     - The lock tied slow MOS to worst-case passives and fast MOS to
       best-case ones, but the sensor's rppd varies apart from the MOS. A
       best-case rppd raises the gm target by about 9% and the current by
       about 19%. On the landed design the search ends at 31 at ss and at tt
       with 1.08 V, 105 C and bcs, so no figure is printed, and ff at -40 C
       and 1.32 V with wcs lands at code 6. With IREF raised to 66 uA,
       ss_hot_bcs lands at code 27, where the pair and the PMOS mirror into
       Mb leave saturation (-15 and -22 mV of VDS - VDSAT) and the gain is
       6.91 dB.
     - high
     - The lock holds the five corners that bound the box (tt, ss_hot,
       ss_hot_bcs, ss_cold_hv and ff_cold_wcs). The gm target is 18% lower
       (Rs 52 ohm), so ss_hot_bcs asks for about 8 mA a side, and Ls and
       the primary were re-centred for the gain. The DAC gives Mb
       12.7 Iu (6 + code) through a PMOS mirror at L = 0.5 um, with the
       cascode bias re-sized for IREF 10% low with a best-case rppd.
     - Every locked row at the five corners of the lock, cal_code among
       them, and headroom_mv from the sparam bench over 10 seeds a corner.
       ``make record-range`` calibrates every corner and seed with IREF at
       45 and 55 uA and counts the codes outside 3 to 28, and
       ``make record-replica`` does the same by a static search. The
       attempts are in the design note "Calibration over the five corners".
   * - 20
     - The landed chain takes 10 minutes (17 at ss_hot). Drawn with their 70
       RF fingers a side, the cascodes would double the RF devices and take
       ss_hot to about 31 minutes, and a whole-circuit tracking run of the
       search and 8 updates would take about 70 minutes at tt.
     - high
     - The cascodes are drawn with as few fingers as their gate resistance
       allows, because their gate is an AC ground. Tracking's sequences are
       proven by the logic's own testbench in Icarus, and the transistor
       check in CI runs one update from the calibrated code and one from a
       code two steps off, on a logic build with an 8-cycle interval.
       Convergence from a far-end code and a tone across an update are
       make-target records.
     - The cascodes are drawn as 10 fingers of 21 um a side, 20 RF devices
       against 140. Their source strips leave at both ends, so they meet
       electromigration at the override current, and their drain-to-source
       coupling is 49.8 fF a side, because the first 10-finger draw's
       63.9 fF failed the stability row at ss_cold_hv (design note "Gain
       stage layout"). Every bench's CPU time at this landing is in the
       design note "Cost of CI". Tracking's sequences are proven at 1024
       cycles by the logic's testbench (2788 checks), and the track bench runs
       the search, one update from the calibrated code and one from each of
       two codes loaded two steps off, at every corner, on the plain card with
       the logic built at 8 cycles. Convergence from a far-end code and a tone
       across an update have no make target yet and stand in
       ``signoff/pending``.
   * - 21
     - Powering the sensor raises the replica drains from VSS to about
       0.6 V and puts about 100 fC onto VB. On about 2.1 pF VB jumps by
       about 48 mV, against 4.6 mV for one code, so the pair's current steps
       by 5 to 33% for a few ns at every tracking update. The search runs
       with no signal, which hid it.
     - medium
     - The sensor's switching moves VB by at most 1 mV, either because the
       header ramps over about 50 ns or because the replica drains are held
       near their operating point while the sensor is off.
     - The sensor_kick bench measures VB's movement at every corner
       (row vb_kick_mv, at most 1 mV). On the sensor as drawn it is 22.9 to
       36.6 mV, and four recorded attempts, two with a ramped header, one
       with a Miller-controlled ramp and one with the sensor held on, found
       no sensor that is quiet, settles before an update's first compare and
       stays off in hold. The row and the tone across an update stand in
       ``signoff/pending`` (design note "VB kick from the gm sensor").
   * - 22
     - The IF side of a DC-coupled passive mixer sits at VB (0.78 V at
       ss_cold and ss_hot), so NMOS switches need a gate bias of 1.13 to
       1.33 V with body effect, above the 1.08 V supply. A fixed bias gives
       a duty of 43 to 57% at a 0.45 V LO peak, and with EN low VB falls to
       VSS while the gates still swing to about 1.8 V.
     - high
     - Either PMOS switches biased a PMOS threshold below VB from a replica
       at VB, with their width and the LO budget worked again, or NMOS switches
       with their gate bias at VDD and an LO swing that turns them on at
       ss_hot and 1.08 V. Every device stays within its rated voltage, with
       EN low too.
     - PMOS switches with their wells at VB and their gates a follower's
       VGS below it. The mixer bench's mixer_conv_gain row holds the
       conversion gain at every corner, and its mixer_stress_margin row the
       largest voltage across any terminal pair of every mixer device, over
       the LO cycle with EN high and with EN low, against the 1.65 V rating
       of the kit's process specification.
   * - 23
     - Block rows planned before the devices landed cannot be met. The
       comparator's offset over 30 seeds has a sigma of 1.25 mV (4.2 mV at
       3 sigma) against the 3 mV first planned, the sensor mirror's 12 and
       12 devices give about 2.5% at 3 sigma against 1%, and R_zl is drawn
       at 48.4 ohm, so a band about 50 ohm fails at bcs.
     - medium
     - Each block's row comes from its own budget line: the comparator's
       offset within 6 mV at 3 sigma (2 mV at 1 sigma in the matching
       budget), the sensor mirror within 3% at 3 sigma, the input network
       judged on the capacitance that its layout adds at the coil ports and
       at VB, and the DAC on monotonic steps.
     - Each drawn block's own configuration: comparator_offset in
       ``signoff/strongarm.toml``, mirror_ratio in ``signoff/gm_sensor.toml``,
       the network_port and network_vb rows in ``signoff/input_network.toml``,
       dac_monotonic in ``signoff/bias_dac.toml``, primary_cap in
       ``signoff/gain_stage.toml`` and io_edges in ``signoff/logic_io.toml``.
   * - 24
     - Once the sensor is drawn, the benches simulate its extraction, so a
       swapped comparator planted in ``gm_sensor.sp`` alone either leaves the
       extracted sensor as it was or fails the extraction's match, and
       neither is a catch.
     - high
     - A fault on a drawn block is planted in its schematic and its layout
       script alike, with a build that redraws the layout, so that LVS still
       matches and the railed search fails function_tt.
     - The faults check of ``signoff/inabsorb.toml`` with the sensor drawn.
       The swapped_comparator patch changes ``circuits/gm_sensor.sp`` and
       ``layout/gm_sensor.tcl`` alike, and its build redraws the layout. In
       the CI run of dcfa875 it failed function_tt.
   * - 25
     - The landed CI takes 202 CPU minutes on the developers' machine, and the
       drawn blocks, the macro, the mixer cases and the track bench add about
       55 more, which puts CI past 120 minutes on a machine of 2 cores.
     - high
     - The landed runs give up CPU time at its cause: the held circuit's
       operating points go straight to gmin stepping, the drift bench reads
       the kit's models once for each calibration point, the chain keeps
       trtol 1 only in the comparator's periods and in its tone, and the
       calibration transient stops 8 ns after DONE. Its search keeps its
       time steps, because any change of them moved a code (design note
       "Cost of CI"). The track bench runs on the plain card in one
       transient per corner, and each new part has its budget in the plan's
       CPU table.
     - ``make record-cost``, whose run holds every figure of every bench to
       the run before the cuts and gives the CPU time of every bench run, and
       the CPU time of CI recorded at each landing.
   * - 26
     - Override can hold code 31, which at ss_hot_bcs with IREF 10% high
       gives about 12.3 mA a side, against the 9 mA that the 4.5 um Metal5
       trunks carry at 105 C.
     - medium
     - The trunks, the drain and source routes and the ring are rated for
       code 31 at IREF 55 uA and 105 C, about 12.3 mA a side and 25 mA in the
       ring.
     - The macro comes later. It will be covered by its route table against
       the kit's electromigration rules, in the core-layout note.
   * - 27
     - The extraction is capacitance only, so no bench sees the IR drop of
       about 4 mV on each trunk, which takes the pair at ss_hot_bcs under the
       50 mV headroom target while the bench prints 54.8 mV.
     - medium
     - The trunks are taken out at both ends, the macro's drain and source
       routes run on TopMetal1 or TopMetal2, and the drop from the cascode
       gates' VDD tie to the Ls pins is at most 3 mV at the highest
       calibrated current, counted in the headroom target.
     - The macro comes later. It will be covered by the computed drop in the
       core-layout note, beside headroom_mv on the extracted macro.
   * - 28
     - With the routed logic as a block beside the macro, the nets between
       the logic interface and the logic are joined by name in the benches,
       so two crossed code bits would pass DRC, LVS and every row.
     - medium
     - The macro places the routed logic's GDS and straps it to the logic
       interface, and its schematic holds the logic's gate-level netlist as
       the kit's standard-cell subcircuits.
     - The macro comes later. It will be covered by the macro's LVS and its
       function row on the extracted macro.
   * - 29
     - The planted fault leaves one DAC unit of the core open. A netlist
       writer that matched each extracted device to a schematic instance by
       its nets would find the open unit's fingers on a net that no instance
       has and stop, so the fault's build would fail before LVS runs and the
       faults check would see a failed build, not a catch.
     - high
     - The writer takes each instance's fingers from the layout's hierarchy,
       since every device is drawn in a subcell of its own, and checks no
       nets, which stay LVS's job. It stops only on a line that it cannot
       parse or on a finger that it cannot place in an instance.
     - The core's faults check, in which the open DAC unit must still fail
       lvs, and the writer's test of a garbled netlist line, which must stop
       it (``tests/pex.test``).
   * - 30
     - Nothing that signoff runs checks the parameters that the writer
       emits. Its match compares W and L after merging parallel devices and
       its capacitance check asks for half of Magic's, so a joined cascode
       that lost pre_layout=0 (1.1 dB less gain, the tank about 0.5 GHz low)
       or one written with ng=1 as a single finger 210 um wide would pass.
     - high
     - The writer copies every parameter except ng, w and the junction areas
       and perimeters, which it sums per instance, and a finger listed with
       drain and source swapped adds its areas to the other side. A deck
       compares every block's DC branch currents at tt on Magic's netlist
       and on the written one, within 0.1%.
     - The writer's tests in ``tests/pex.test``, and the DC branch-current
       comparison of every block on Magic's netlist and the written one
       (``tests/pex_dc.test``, run by ``make test``).
   * - 31
     - The card draws length and width mismatch once per instance as
       absolute values (2 nm and 4 nm), so the pair's 35 units joined into
       one device would keep the 1.5% length error of one 0.13 um device,
       where separate units average it to 0.26%. The RF card also gives each
       instance one 40 ohm gate contact and scales its substrate resistance
       and outer fringe with its fingers. The pair joined into one instance
       of 70 fingers gave 9.40 dB and s11_wide -14.2 dB, against 12.22 dB
       and -17.9 dB with units of 2.
     - high
     - The writer joins the fingers of one drawn instance only, and keeps
       separate instances apart even where they share every net.
     - The writer's test of two instances on the same nets, which must stay
       apart (``tests/pex.test``), and the core's replica_match and the
       sparam mismatch rows, taken on the written netlist.
   * - 32
     - A listed parent is simulated from its own extraction, so the macro's
       function row would run on Magic's netlist, every finger a device and
       the dummies kept. That is 0.3 dB and 5 dB of in-band match away from
       the blocks' own netlists and about 2.5 times as long.
     - medium
     - The macro's ``extracted`` key names its own post-layout netlist,
       written by the same script with the standard cells left as Magic
       gives them, and the route capacitances of ``inabsorb_analog.sp`` are
       written from it by net name by a committed generator.
     - Not covered yet. The macro's function row and that row's CPU time
       against the budget table will cover it once the macro lands.
   * - 33
     - The specification takes the noise figure from .noise on the schematic
       and the supply power on the schematic, while every row is signed off
       on the drawn blocks. At the same sizes the schematic view lies 2.6 dB
       lower in gain, with its tank 0.6 GHz lower.
     - medium
     - CI keeps both rows on the drawn blocks, which hold the wiring that the
       schematic's estimates stood for. A make-target record takes the noise
       figure and the supply power on the schematic view at the five
       corners, and the datasheet gives both views side by side with the
       cause of their difference.
     - ``make record-views``, and the views side by side at tt in the design
       note "Gain stage layout".
   * - 34
     - With the cascode as the one 10-finger instance that it is drawn as,
       mu at ss_cold_hv is 0.877 at 8.3 GHz (1.0068 as signed off), and with
       the pair's units as instances of 2 as well, 0.893 at ss_cold_hv and
       0.921 at ff_cold_wcs. The pair's units alone change nothing. The card
       gives the instance about 44 ohm of gate resistance, against 8.5 ohm
       for ten one-finger devices and about 11 ohm for the drawn poly and
       contacts, so the signed-off margin of 0.005 depends on which view
       models the gate.
     - high
     - A 2.5 kohm rppd across the primary (Rdamp in the gain stage) damps
       the tank, paid for by the excess gain, with the primary at 3.5 nH. The
       RF PCell alone changed nothing, and split cascodes failed with twice
       the card's gate resistance. With Rdamp mu stays at 1.13 or more in band
       with twice that resistance at every corner, the gain spreads by 1.55
       dB over the corners instead of 2.52 dB, and the gain at 8 GHz is 9.26
       to 10.81 dB.
     - The stability row at every corner on the post-layout netlist, and
       stab on Magic's netlist beside it in the design note "Stability on
       the post-layout netlist".
   * - 35
     - Behind the mixer the absorptive input left less product than the
       twin at the mixer's IF port in cases 2 and 3, but its 250 pH series
       section handed the tones above the band to the pair, which mixed them
       into the band, so the improvement at the output was -5.3, 1.2 and 4.0
       dB at tt against the reference's 6.3, 10.7 and 7.1 dB.
     - high
     - A trace on the transistors showed that the pair's own part comes
       from the LO's common-mode feedthrough at the pins mixed with the IF
       or with RF2 - LO. The series section became a ladder with two lossy
       shunts (40 fF with 79 ohm at the pins, 236 fF with 22.3 ohm at the
       middle nodes, drawn in the input network) and coils of 254, 623 and
       537 pH, which takes the gates' voltage from 24 to 54 GHz 11.4 dB or
       more down at every corner and holds S11 at or below -11.4 dB to 40
       GHz. On the transistors at tt the absorptive input's product fell by
       6.7 and 5.1 dB in cases 1 and 3 and rose by 0.6 dB in case 2, where
       the ladder reflects RF2 - LO at 11.95 GHz. Against the twin on the
       re-centred sizes and the macro's routes the improvement is +0.8,
       +0.7 and +8.9 dB at tt, so the reference's is met in case 3 alone
       (``signoff/pending``).
     - ``make record-im3-trace`` at tt, ``make record-im3`` at tt with each
       LO phase loaded and at ss_hot with phase n, row s11_to_40g at the
       five corners and the noise bench's gates figures (design notes
       "Input ladder" and "Mixing-product cases behind the mixer").
   * - 36
     - The model's pair was linear at the extracted card, so the model's
       improvements in CI lay 9.7 and 4.6 dB above the transistors' in cases
       2 and 3.
     - medium
     - The model's pair takes its large-signal law per side from a block
       run at the corner, a polynomial in vgs fitted to one side's DC current
       with bounded ends, so the model makes the pair's own mixing.
     - The im3 bench in CI (rows case1_improvement_db to
       case3_improvement_db) against ``make record-im3`` at tt, compared in
       the design note "Mixing-product cases behind the mixer".
   * - 37
     - The replicas' 240 um of gate sat on VB, so powering the sensor for a
       tracking update moved VB by 23 to 37 mV for about a nanosecond, five
       to eight codes of the pair's bias. Four attempts at a quiet header
       failed, because VB's 4 ns time constant needs a 45 ns ramp that then
       ends too late to settle.
     - medium
     - Mb and the replicas moved to a node of their own, VS, which the DAC
       feeds, and the pair's bias VB follows VS through a 100 kohm Riso in the
       bias DAC, shorted by a transmission gate while DONE is low. The
       replica drains' capacitance to the pair's gates in the core, 1.6 fF a
       side, which carried the charge to VB through R_zl, is shielded down
       to 0.2 fF. No DC current flows in Riso, so the codes and the
       pair-to-replica match are those of the single node.
     - The sensor_kick bench at the five corners (row vb_kick_mv, at most
       1 mV, with VS's own movement printed beside it) and the tone record
       across an update, ``make record-track-tone`` (design note "VB kick
       from the gm sensor", section "The fix").
   * - 38
     - CI's wall time was set by the im3 bench, whose six model cases ran in
       one folder that started last, 1665 s into the spec check, for 33 min
       47 s in all.
     - medium
     - Each of the three im3 rows takes its own case (``im3_case``), so the
       cases run in three folders side by side, none of them dropped.
     - CI's wall time and the end times of its run folders, in the design
       note "Cost of CI".
   * - 39
     - A trial current added to the sensor's own bias leg through the
       mirror scales with the code, so a trial sized for one code at code 16
       is half a code at code 5, and at ff_cold_wcs the code would toggle
       between two updates.
     - medium
     - No own bias leg is built. The update's trial of code + 1 stays on
       the DAC, which moves VS and the replicas by exactly one code.
     - The track bench's hold, up and down rows at the five corners.
   * - 40
     - An own bias leg of two pair-sized units for the replicas would add
       about 2.3% to the pair-to-replica ratio at 3 sigma, against 1%.
     - medium
     - Does not apply: the replicas and the pair's bias diode stay on one
       node, and VB is tied to it through a resistor that carries no DC
       current, so no second diode has to match Mb.
     - The core's replica_match row, unchanged in its method.
   * - 41
     - With an own leg, the replicas' charge on VS would return to VB
       through the mirror's shared gate line, about 2 mV.
     - medium
     - Does not apply in the form built: VS is the mirror's only output,
       and what reaches VB is the share through Riso and the extracted
       couplings, both in the netlists that the sensor_kick bench runs.
     - Row vb_kick_mv at the five corners.
   * - 42
     - Lossy sections between the R_zl node and the gate cost noise and
       gain, and one lossy shunt ahead of the node was not enough. The
       lumped sizing of two shunts ahead of the node lost the in-band match
       on the transistors.
     - medium
     - The ladder runs from the pin to the R_zl node with two lossy shunts
       and a coil from the node to the gate, sized on the post-layout
       netlists at every corner. Its noise figure misses the 0.3 dB budget by
       up to 0.29 dB, most of it from the coils' assumed Q of 10, with three
       recorded attempts (``signoff/pending``).
     - S11 from 0.5 to 40 GHz (row s11_to_40g), the noise figure and the
       gates' voltage at every corner, in the design note "Input ladder".
   * - 43
     - The macro's function row with the logic as standard-cell transistors
       would take 20 to 30 CPU minutes on one thread and set CI's wall time.
     - medium
     - The macro's row (macro_function_tt) runs the analog part of its
       post-layout netlist with the logic in Icarus through d_cosim, and
       the standard cells are covered by the macro's LVS and by a gate-level
       Icarus run of the flow's final netlist.
     - The macro's LVS and its fault crossed_code_bits, the rows
       macro_function_tt and gate_level, and the macro's CPU time in the
       design note "The IP macro".
   * - 44
     - The noise figure at 8 GHz missed the specification on the macro's
       routes, 7.08 dB at ss_hot, because the gates' drawn route is 8.5 fF a
       side where the ladder was sized with 30 fF.
     - high
     - The analog top is re-centred on the macro's routes from a new table
       of the gain's and the noise figure's terms: L_zl 975 pH takes R_zl's
       share of the noise down, and the primary tuned above the band takes
       back the spread that it adds. The worst noise figure is 6.61 dB.
     - Row nf_8g at the five corners and the project's goal nf_margin_db
       (at most 6.7 dB), in the design note "Margins on the macro's routes".
   * - 45
     - The ladder's gate coil made the gain depend on the corner, 2.44 dB
       of spread over corners and mismatch against 2.5.
     - high
     - The terms on the macro's routes showed the passives' corner and
       temperature as the largest. A 3.3 nH primary with a 0.8 nH secondary
       and a shorter Rdamp halve the passives' term, for a spread of 1.58 dB
       over the corners and 1.90 dB with the seeds. No cascode clamp is
       built.
     - The project's goal gain_spread_margin_db (at most 2.2 dB over the
       five corners and ten seeds), and the terms table in the design note
       "Terms of the calibrated gain spread".
   * - 46
     - With code 31 held, mu at ff_cold_wcs was 0.980 at 8.3 GHz.
     - high
     - Rdamp is 1.33 kohm, so mu stays above 1.007 at codes 0 and 31 at
       every corner. The margin against twice the cascodes' gate
       resistance at the high codes of the cold corners came with the
       cascodes drawn as three instances a side (finding 52).
     - Rows stability_code0, stability_code31, stability_gate_margin and
       stability_code31_gate_margin at the five corners.
   * - 47
     - A cascode gate held below VDD at 1.08 V would take the pair into
       triode.
     - medium
     - No clamp is built, because the primary's tuning cut the spread with
       the cascode gates still at VDD. The headroom row counts the trunks'
       2.85 mV drop.
     - Row headroom (at least 52.85 mV over the seeds at every corner).
   * - 48
     - A clamp of CODE_IN to the corners' codes keeps neither stability nor
       the current within the routes' rating; code 31 draws 13 to 15.1 mA a
       side with IREF at 55 uA, above the 12.3 mA that the gain stage's strips
       are rated for at 105 C.
     - high
     - Stability is shown at codes 0 and 31 (finding 46). Override is
       limited in the logic to eight codes either side of the code that the
       search found, which keeps every settable code within 12.3 mA a side.
     - The power bench's current at code 31 at 105 C and 1.32 V, the
       logic's testbench, and the design notes "Current at code 31" and
       "Tracking and override in the calibration logic".
   * - 49
     - The margins were not enforced, and floors of "each row at its
       present margin" would forbid every lever.
     - medium
     - The two margins are project goals, and the floors that leave room to
       trade are goals too (s11_band at most -14 dB, least gain over the
       seeds at least 9.5 dB, mu at least 1.005), beside the headroom row.
     - The goals in ``signoff/inabsorb.toml``.
   * - 50
     - The ideal termination is not a lower bound, because a reflected line
       mixed again can cancel part of the direct product.
     - medium
     - The termination absorbs at every frequency (50 ohm a side to VB).
       The input's reflections are judged at the port against it, and the
       pair's own mixing as the output less the port.
     - The im3 bench prints, beside each case's figures, the ceiling, the
       port over the termination and the pair's own mixing on the model at
       tt. ``make record-im3`` runs the termination in the absorptive
       input's folders and ``records/im3_table.tcl`` prints the same on the
       transistors, run at tt with LO phase n on 33d556e; ss_hot and phase p
       have not run with it (``signoff/pending``).
   * - 51
     - The LO's balance is not a lever; the products exist only through the
       bench's 20 fF on one LO phase.
     - medium
     - The 20 fF stays fixed and is printed in every run, and the ceiling
       (the twin's output less the termination's port) is printed beside
       each case.
     - The ceiling in the im3 bench's output and the im3_reference row of
       ``signoff/pending``.
   * - 52
     - The gain and the stability rested on the card's gate contact
       resistance: one cascode instance of 10 fingers of 21 um carried 44.6
       ohm a side, and with it doubled mu at code 31 was 0.718 at
       ff_cold_wcs and the calibrated spread 2.78 dB.
     - high
     - Each cascode is three instances of 10 fingers of 7 um a side (14.3
       ohm a side), with no MIM across the primary, a 7 um Csec, a 4.5 nH
       primary with a 1 nH secondary, Ls 230 pH and L_zl 1050 pH. Two
       instances lost the margin or met it by under 0.1 dB, and more
       calibrated gm ran out of the DAC's range and the pair's headroom.
     - Rows stability, stability_code0, stability_code16,
       stability_code31 and the four gate-margin rows at the five corners,
       the goal gain_spread_rg2_db (at most 2.2 dB), and the design note
       "Cascodes in three instances".
   * - 53
     - The spread was held at 8 GHz alone, where the corners cancelled on
       the tank's slope: 3.07 dB at 9 GHz over corners and seeds.
     - high
     - The tank without its MIM and the smaller secondary MIM take most of
       the capacitors' corner out of the band's upper end, for 2.18 dB at
       9 GHz over corners and seeds.
     - The goal gain_band_spread_db (at most 2.5 dB at every 0.25 GHz from
       7 to 9 GHz, over the corners and ten seeds), the recorded spreads
       at 7, 7.5, 8, 8.5 and 9 GHz, and the rows bw_1db and gain_peak.
   * - 56
     - A split cascode could not buy its gain back from the tank alone
       without spending the spread at 9 GHz.
     - medium
     - The lever table at 7, 8 and 9 GHz priced each lever. More
       calibrated gm cannot be had within the DAC's 5 bits and the pair's
       headroom at ss_hot_bcs, so the gain came from taking Ctune out,
       the secondary re-set, Ls and L_zl, and three instances in place of
       four. The least gain over the seeds is 9.92 dB.
     - The goal gain_mismatch_floor_db (at least 9.5 dB) and the terms and
       lever tables in the design note "Cascodes in three instances".
   * - 57
     - The stab bench stopped on a second cascode a side, and 44 ohm in
       series with each instance would shrink with their number.
     - high
     - The rewrite joins every instance of a side onto one series node,
       and the resistance added is the card's own for the side, read from
       the model's rg of every instance, at least 20 ohm.
     - The bench's tests with one, two and four instances a side in
       ``tests/bench.test`` and the gate-margin rows at the five corners.
   * - 60
     - Metal for code 31 on the split would add drain-to-source coupling
       and spend the stability margin.
     - medium
     - The split's metal is rated for the 12.3 mA a side that override's
       window bounds, and its coupling is held at 50.6 fF a side, 0.7 fF
       over the single instance's, with the margin taken on the drawn
       block.
     - The electromigration table in the design note "Gain stage layout"
       and the gate-margin rows on the post-layout netlist.
