.. ---------------------------------------------------------------------------
.. design_review.rst : review findings against the plan, and their coverage
.. ---------------------------------------------------------------------------

==========================
glostrobe design review
==========================

1 Findings
==========

The plan was reviewed before any circuit was drawn, by readers who saw only the specification
and the plan and worked concrete cases through it by hand. The findings DR-01 to DR-11 came from
that review and were fixed in the plan. Findings R2-1 to R2-6 came from a second reading of the
plan. A finding is marked covered only where the named test or run exists in this project and
passes; the others say what is still missing, and the missing part stands in
``signoff/pending``.

The table below lists each finding with its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 7 7 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and coverage
   * - DR-01
     - high
     - At ss and N = 16, band search keeps the slowest band that is still fast (band 0 at
       900 MHz against band 1 at 794 MHz), which needs 11.1 % of pull, beyond its tuning.
     - Refinement counts codes c and c+1 over 64 cycles and keeps the nearer.
     - Logic bench with targets at band boundaries: not built (open).
   * - DR-02
     - high
     - The end bands flag targets they can reach, e.g. band 0 at 780 MHz at ss for 800 MHz.
     - Recount with vhold at the far window edge before flagging; band 0 at mid-rail at least
       824 MHz at ss and band 15 at mid-rail at most 485 MHz at ff.
     - Ring bench prints band0_mid_mhz and band15_mid_mhz at every corner (built, see the
       results table); the logic bench cases are not built (open).
   * - DR-03
     - high
     - A count-window lock detector cannot see slips under 3.1 %.
     - Lock from the detector's phase-window bit, a running count difference, loss of lock
       on a change of 2 or on 4 wide cycles, cal_fail on a 256-cycle timeout.
     - The pfd block gives ``wide`` and ``wide_fb`` (pfd bench); the lock detector and its
       logic bench cases are not built (open).
   * - DR-04
     - medium
     - The first band decision is taken while vctrl still charges through a 25 kOhm divider.
     - A buffered hold source below 1 kOhm drives vctrl and vzero during hold.
     - vhold bench: settling of vctrl and vzero to 5 mV within 4 reference cycles; 31 and
       46 ns at tt, schematic, from ``make bench BENCH=vhold CORNER=tt`` (covered).
   * - DR-05
     - medium
     - The lock-time stretch row is missed by construction (8.96 us before settling).
     - Shorter trial windows, 136 cycles of refinement, phase-window lock in 64 cycles.
     - Model lock-time figure: not built (open).
   * - DR-06
     - high
     - Bandwidth was centred on the crossover, but the row judges the closed-loop bandwidth.
     - 8.8 kOhm, 68 pF, 1.7 pF; pump current from a res_high_po reference so Icp R is fixed.
     - Model bandwidth rows: not built (open). The lpf and the pump's V/R reference are built.
   * - DR-07
     - high
     - The peaking rule came from a second-order loop; the first cut peaked up to 3.1 dB.
     - The new filter; the transistor run uses a 0.5 ns phase step.
     - Loop bench runs the 0.5 ns step (built); the model peaking row is not built (open).
   * - DR-08
     - high
     - The transistor loop run was costed at 100 steps a cycle; runs may take 18 to 36 minutes.
     - Measure the typical run first; past 30 minutes a corner, take the two-run form.
     - Typical run's step count and CPU time recorded in the design notes; over 30 minutes a
       corner, so the two-run form is next (covered).
   * - DR-09
     - medium
     - Phase spacing counted buffer mismatch once; the statistic fails one run in four.
     - Buffer delay sigma at most 3 ps.
     - Phases bench with 30 samples: not built (open).
   * - DR-10
     - medium
     - Selecting a phase for the monitor adds 25 fF and 21 ps to that phase.
     - A 10 kOhm res_high_po per phase in front of the mux.
     - The resistors are in the top netlist; the phases bench with a selected phase is not
       built (open).
   * - DR-11
     - medium
     - The monitor bench gave each duty point 400 ns, shorter than one 740 ns reading.
     - One full reading per duty point, three back to back.
     - Monitor bench: not built (open).
   * - R2-1
     - high
     - With feedback leading, the reference edge resets both flops within 0.3 ns, so ``wide``
       sampled 1.5 ns after the reference reads low for any lead up to about 18.5 ns, and lock
       is asserted on a ring 1 % fast.
     - A second sampler clocked 1.5 ns after the feedback edge (``wide_fb``), to be
       synchronised and ORed into ``wide`` by the lock detector.
     - pfd bench (``make bench BENCH=pfd``, schematic, tt): ``wide_fb`` high for feedback
       leads of 3 and 5 ns and low at zero offset (built); the OR in the lock detector is not built (open).
   * - R2-2
     - medium
     - In lock the Gray feedback count changes just as ref_clk samples it, so the running
       difference flickers by one and lock is never declared.
     - Capture the Gray count on the falling edge of ref_clk before synchronising it.
     - Logic not built (open, rule listed with the logic).
   * - R2-3
     - high
     - An 8-cycle first trial misjudges the top band bit about 7 % of the time, and the
       refinement that compares c and c+1 cannot recover.
     - Keep stepping the code while both refined counts lie on one side of the target.
     - Logic not built (open, rule listed with band search).
   * - R2-4
     - medium
     - A band chosen at one temperature may not reach its target after drift to another.
     - Bench each band's drift at a fixed code over temperature and supply; size tuning and
       overlap to cover it.
     - Drift measured once on an earlier ring (design notes); no bench or row holds it (open).
   * - R2-5
     - high
     - The pump drives vctrl during band search, so a target outside every band can lock
       through vhold and escape cal_fail.
     - An ``en`` input on the pfd holds UP and DN off during hold; the sequencer releases it
       synchronously when vhold lets go.
     - pfd bench: UP and DN stay off with ``en`` low (built); the synchronous release is logic
       (open).
   * - R2-6
     - medium
     - Three monitor readings at 45, 50 and 55 % miss the worst quantisation error.
     - In each sample, find the input duty at which the codes near 45, 50 and 55 % change.
     - Monitor not built (open, rule listed with the monitor).
