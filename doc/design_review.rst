Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, working concrete cases by hand. The table keeps
each fault they showed, what was changed, and what covers it now. Where no
test exists yet, the entry says so and the item stands in ``signoff/pending``.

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
       checks that every output returns to reset. The logic bench and its
       reset test in Icarus are not built yet.
   * - 3
     - The crossover was budgeted far above the kit's fT.
     - high
     - The pair was sized from the kit's gm/Id data at gm/Id of 7.4, 35
       units of 4 um per side.
     - The device sweep in ``doc/notes/device-sweep.md``, and the s11_band
       and s11_wide rows at every corner (schematic until the core is drawn).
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
     - The gain_8g_mismatch rows over 10 fixed seeds and the mismatch spread
       goal, and ``make record-mismatch`` over 50 seeds, where the calibrated
       gain has a sigma of 0.17 dB (``doc/notes/mismatch-50.md``).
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
     - ``bench::logic_state``. The planted fault is not built yet.
   * - 11
     - A 2 ps step over the whole calibration transient costs about 50 CPU
       minutes a run.
     - medium
     - Every transient leaves the step to error control, with a 1 ns
       print step, and the 8 GHz tone forces fine steps only in its window.
     - The CPU time of the chain run, recorded in the README.
