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
plan, and R3-1 to R3-9 from the review of revision 2, which read the first loop's netlists and
waveforms beside a linear model of the same loop. A finding is marked covered only where the named test or run exists in this project and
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
     - Logic bench (``benches/logic.py``, Icarus against the loop model): lock at N = 10 and
       16 on each corner's band table, and the boundary case ``top_bit_misjudged`` (covered).
   * - DR-02
     - high
     - The end bands flag targets they can reach, e.g. band 0 at 780 MHz at ss for 800 MHz.
     - Recount with vhold at the far window edge before flagging; band 0 at mid-rail at least
       824 MHz at ss and band 15 at mid-rail at most 485 MHz at ff.
     - Ring bench prints band0_mid_mhz and band15_mid_mhz at every corner; logic bench cases
       ``band0_at_window_edge``, ``band15_at_window_edge``, ``target_above_band0`` and
       ``target_below_band15`` (covered).
   * - DR-03
     - high
     - A count-window lock detector cannot see slips under 3.1 %.
     - Lock from the detector's phase-window bit, a running count difference, loss of lock
       on a change of 2 or on 4 wide cycles, cal_fail on a 256-cycle timeout.
     - pfd bench for the flags; logic bench cases ``pinned_one_percent_fast``,
       ``pinned_half_percent_fast``, ``count_drift_with_flags_low`` and ``slip_in_lock``;
       the settling run of the loop bench prints the reference cycle at which lock rose
       (covered).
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
     - Model bench ``lock_time_us`` by the RTL in Icarus against the fitted model at every
       corner and N. It is a stretch row and is still missed at ss and ff, where one extra
       refinement step is taken (open, printed).
   * - DR-06
     - high
     - Bandwidth was centred on the crossover, but the row judges the closed-loop bandwidth.
     - 8.8 kOhm, 68 pF, 1.7 pF; pump current from a res_high_po reference so Icp R is fixed.
     - Model bench ``bw_min_mhz`` and ``bw_max_mhz`` at every corner over N = 10 to 16, with
       the pump table that the RTL holds (covered).
   * - DR-07
     - high
     - The peaking rule came from a second-order loop; the first cut peaked up to 3.1 dB.
     - The new filter; the transistor run uses a 0.5 ns phase step.
     - Model bench ``peaking_db``; the loop bench's 0.5 ns step and ``model_err_pct``
       (covered).
   * - DR-08
     - high
     - The transistor loop run was costed at 100 steps a cycle; runs may take 18 to 36 minutes.
     - Measure the typical run first; past 30 minutes a corner, take the two-run form.
     - Typical run's step count and CPU time recorded in the design notes; the loop bench takes
       the two-run form at every corner (covered).
   * - DR-09
     - medium
     - Phase spacing counted buffer mismatch once; the statistic fails one run in four.
     - Buffer delay sigma at most 3 ps.
     - Phases bench with 30 samples at tt on the extracted ring: buffer delay sigma 3.0 ps,
       mean + 3 sigma 24.08 ps (covered).
   * - DR-10
     - medium
     - Selecting a phase for the monitor adds 25 fF and 21 ps to that phase.
     - A res_high_po per phase in front of the mux, 40 kOhm since the phases bench showed a
       selected 10 kOhm tap pulling its phase 8.5 ps (design notes, section 4).
     - Every phases bench run holds ph0 selected, with the mux's on-state input estimated until
       the mux is built (covered for the estimate; the built mux is open, ``mon_mux``).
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
       leads of 3 and 5 ns and low at zero offset; the lock detector synchronises both flags
       and ORs them, logic bench case ``pinned_half_percent_fast`` (covered).
   * - R2-2
     - medium
     - In lock the Gray feedback count changes just as ref_clk samples it, so the running
       difference flickers by one and lock is never declared.
     - Capture the Gray count on the falling edge of ref_clk before synchronising it.
     - ``feedback_count`` in ``rtl/`` captures on the falling edge; logic bench case
       ``feedback_at_reference_edge`` with edge jitter (covered).
   * - R2-3
     - high
     - An 8-cycle first trial misjudges the top band bit about 7 % of the time, and the
       refinement that compares c and c+1 cannot recover.
     - Keep stepping the code while both refined counts lie on one side of the target.
     - Band search steps while both refined counts lie on one side; logic bench case
       ``top_bit_misjudged`` (covered).
   * - R2-4
     - medium
     - A band chosen at one temperature may not reach its target after drift to another.
     - Bench each band's drift at a fixed code over temperature and supply; size tuning and
       overlap to cover it.
     - Ring bench ``drift_margin_pct`` with its own row at every corner (covered, see R3-9).
   * - R2-5
     - high
     - The pump drives vctrl during band search, so a target outside every band can lock
       through vhold and escape cal_fail.
     - An ``en`` input on the pfd holds UP and DN off during hold; the sequencer releases it
       synchronously when vhold lets go.
     - pfd bench: UP and DN stay off with ``en`` low; the sequencer changes hold and ``en``
       together on a falling edge, logic bench case ``enable_low_during_hold`` (covered).
   * - R2-6
     - medium
     - Three monitor readings at 45, 50 and 55 % miss the worst quantisation error.
     - In each sample, find the input duty at which the codes near 45, 50 and 55 % change.
     - Monitor not built (open, rule listed with the monitor).
   * - R3-1
     - high
     - An off bank unit's bottom plate floats, sits below ground after a large kick, and the ring
       creeps by about 0.5 % and stays 0.2 % off for microseconds.
     - A low-threshold PMOS keeper, on while its unit is off, ties every off plate to its own
       node, so the plate sits at the node's DC level and carries no signal charge.
     - Ring bench ``creep_pct`` and ``kick_offset_pct`` with their own rows at every corner;
       lock_corners at ss (covered).
   * - R3-2
     - high
     - Band 0 at ss on a 4 fF wire estimate leaves no room for an extracted ring.
     - Wire loads of 9.1 fF a node from a floorplan of the cell; band 0 at mid-rail at least
       906 MHz at ss.
     - Ring bench at every corner with the floorplan estimate, then on the drawn ring's
       extraction, band 0 at mid-rail 832.4 MHz at ss; ``ring_drawn_high`` in the drawn ring's
       configuration (covered).
   * - R3-3
     - high
     - A settling run whose oscillator is fitted to the model's own benches cannot show what
       both lack.
     - The model is compared with the whole transistor deck over ten cycles after a 0.5 ns step,
       started from that run's state.
     - Loop bench ``model_err_pct`` from the transistor run (covered); the README records the
       whole transistor settling run at tt.
   * - R3-4
     - high
     - A transistor run started from the settling run's vctrl is about 1 % off frequency and
       reads as a wrong-sign correction.
     - Preset by the open-loop secant on the transistor deck; ten cycles in lock, then the step;
       sign from the first cycle's net pump charge.
     - Loop bench own rows ``count_err`` and ``correction_ok`` (covered).
   * - R3-5
     - high
     - Refinement at c = 15 counts c + 1, which wraps to band 0, and an out-of-band target hangs.
     - At c = 15 refine with 14 and 15; stepping stops at 0 and 15.
     - Logic bench cases ``target_above_band0`` and ``target_below_band15``, each ending with
       cal_fail and no lock (covered).
   * - R3-6
     - medium
     - Bisecting full monitor readings in every sample costs 4 to 20 times the budget.
     - Each sample's transitions from its own transistor figures, with one full reading a sample.
     - Monitor bench: transitions composed in every sample; the full reading cost 1,683 CPU s, so
       it runs in sample 1 of each corner only (finding M-5 below; open).
   * - R3-7
     - medium
     - A 1.2 us run leaves about 20 ps of the loop's own tail in its judged window.
     - Settling runs last at least 3 us before their last 20 cycles are judged.
     - Loop bench settling run of 3.41 us, its length printed (covered).
   * - R3-8
     - medium
     - The typical and fast runs settle near -50 and -40 ps against about -9 ps from a linear
       model.
     - The slow feedback edge from the divider flop (152 ps against 27 ps for the reference)
       made the detector's feedback flop answer 47 ps late. Identical skewed receivers now sit
       on both detector inputs.
     - Loop bench ``static_offset_ps`` from a detector and pump bench with the real reference
       driver and divider (``glostrobe/offset.py``); the model takes the same offset. Under
       10 ps near the typical lock point, but 20 to 30 ps of spread over vctrl 0.8 to 1.0 V
       remains (open, ``pump_handover``).
   * - R3-9
     - high
     - The ring slows by about 15 % from -40 to 125 C at a fixed band and vctrl, more than a
       band tunes, so a band picked cold misses its target hot.
     - A temperature-rising share of the tail current from a beta multiplier, filtered at about
       75 kHz so that its noise stays out of the loop's band.
     - Ring bench ``drift_margin_pct`` with its own row at every corner (covered). Mid-rail
       drift is within 3.6 %; at the window edges a band still moves up to 10 % because the
       control slope follows 1/R (design notes).

2 Review of the monitor revision
================================

The monitor was built on transistors with four departures from the plan: 40 kOhm phase taps
(DR-10), a static preamplifier in front of the StrongARM latch with an enable port, a ladder of
equal units with one switch a tap behind a decoder in place of a tap tree, and a monitor bench
that composes each sample's transitions and reads in full in one sample a corner. A reader who
had no part in the design reviewed that revision from the specification, the plan and a
description of the changes, and worked its cases by hand. The departures were found sound: the
bare StrongARM's 10 to 20 fC kick into the ladder's 9 kOhm was 5 to 12 codes, and a tree took 28
to 32 ns against the 10 ns between a code change and the decision. The findings below came from
that review.

.. list-table::
   :header-rows: 1
   :widths: 7 7 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and coverage
   * - M-1
     - high
     - The filter averages the phase, whose mean sits 0.5 to 0.9 % of duty below its VDD/2 duty at
       800 MHz, so every reading is low. With half a code (0.323 %) and a 3-sigma offset
       (0.421 %) that alone is 1.64 % against the 1.5 % limit.
     - The ladder's string sits one unit (0.645 % of VDD) lower, the same in every part, so the
       half-code window centres the edge term. Equal rise and fall in the phase buffer was not
       taken, because it moves every phase and loop row.
     - Monitor bench ``error_pct`` at every corner: 0.34 to 0.70 % in the samples run at tt, ss
       and ff, against 1.01 and 1.11 % before the shift; signoff's statistic over all 60 samples
       is not yet recorded (README, section 1).
   * - M-2
     - medium
     - The ladder's 10 ns window loses about 1 ns to the logic's flop and decoder, and the
       residue 10 ns after a step is up to 1.81 mV at ss (1.42 mV at tt with the preamplifier's
       gate on the tap).
     - Not changed. A preset of code 16 during settling or a second cycle for each bit would
       halve or remove it.
     - Covered only by the full reading of sample 1 (open).
   * - M-3
     - high
     - The composition leaves out the ladder's residue, the filter's settling from empty and the
       ripple at the sampling instant, together 0.17 to 0.25 %; a full reading in the middle of
       a code window cannot see an error that small.
     - Not changed.
     - Open; the full reading of sample 1 prints its difference from the composition: 0 at
       tt and ff, one code (0.645 %) at ss, where the full reading's filter output lay about
       5 mV above the filter run's (``signoff sim`` on f4a752a, README, section 1). Since
       6e348e8 sample 1's check reading starts from a precharged filter and settles 5 cycles,
       so it no longer sees the settling from empty; ``make bist`` reads from empty (design
       notes, 5.15).
   * - M-4
     - medium
     - The worst of 20 samples understates a 3-sigma offset.
     - None needed: the row judges the mean + 3 sigma of the samples' errors, not their worst.
     - ``monitor_error``, statistic 3sigma (covered).
   * - M-5
     - medium
     - A full reading in every sample takes 28 CPU hours a run; the monitor and phases benches
       together take 417 CPU minutes against the plan's 95.
     - Unselected phases held still, full reading in sample 1 of each corner, mismatch samples of
       the phases bench with ph0 held selected.
     - CPU time printed by each bench. Since d837380 the monitor's decks build the selected
       phase alone, its offset, duty and filter runs leave out the blocks they hold idle, and
       sample 1 makes a 256 ns check reading: 33 to 58 CPU s a sample and 480 to 598 s for
       sample 1 in ``signoff sim`` with 2 samples a corner on the schematic (working tree of d837380), against 373 to 3,932 s before, about
       66 CPU minutes for the bench's 60 runs against the plan's 80 (design notes, 5.15). The
       whole CI run is still over the plan's 35 minutes (open).
   * - M-6
     - medium
     - Any phase can be selected in the field, and the selected phase is pulled about 2 ps, but
       the phases bench's samples hold ph0.
     - Not changed in the samples; the nominal run at each corner selects every phase in turn.
     - ``phase_spacing_corners`` (nominal, all eight selections); samples only for ph0 (open).
   * - M-7
     - low
     - Eight taps' mux-side swing and the selected tap draw about 0.16 mW, over the plan's 0.1 mW
       idle share.
     - The taps are phase loads, already inside the loop bench's power row; the idle monitor
       blocks alone draw 1.2 uW at tt.
     - ``power`` at tt (covered).


3 Review of revision 3
======================

Revision 3 of the plan followed the landing of the logic, model, corners, drawn ring, phases
bench, monitor and flow. Its findings came from a fresh-clone run of ``.ci/run``, the landings'
CI records, the landed netlists, logs and plots, the crossings table, and a second reading of the
specification and the locked limits that worked concrete cases by hand (R4-7 to R4-11). Parts
that are not built yet stand in ``signoff/pending`` under keys without a colon.

.. list-table::
   :header-rows: 1
   :widths: 7 7 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and coverage
   * - R4-1
     - high
     - The landing CI of 4daabe1 took 6,959 s of CI's 7,200. Each loop run repeated the whole
       model fit, all 16 bands at five points, and the model bench's fit and ISF ran again under
       the filter-unit fault at every corner.
     - The phases bench's mismatch samples run at the nominal lock point. The fit tunes every
       band at mid-rail and only the lock bands and their neighbours over the window, each
       point sized as in the whole grid. The ISF's kicked runs share one clean run, and the
       settling run takes a 500 ps maximum step with its phase node from zero. The transistor
       run keeps its twenty cycles (R3-3).
     - The fresh-clone ``.ci/run`` of d8a73ad: 33 min 44 s, SIGNOFF PASS, with the CPU table by
       bench and run kind and the figures before and after in design notes, 6.7.
   * - R4-2
     - high
     - The random-jitter estimate is 11.97 ps at ss against 12 ps, with the dividers and the
       detector left out. Flicker of the ring and the v2i mirror reaches the frequency through
       the ISF's DC term, and the 68 uA pump table gives ss the lowest bandwidth.
     - The dividers and the detector join the estimate as edge-time noise; the pump setting
       comes from a table by N and band that the model fills (85 uA for the slow corner's
       bands at N = 12, 14 and 16); the v2i's tail-reference diode is longer and the bias
       low-pass resistor halved. Tails of twice the length took band 0 at ss under 824 MHz and
       were dropped (design notes, 7.3).
     - The model bench prints each source's share, and the own row ``rj_margin`` (at most 9 ps)
       reads 9.753, 10.20 and 7.680 ps at tt, ss and ff by hand runs after three recorded
       attempts, met at ff only and listed; the logic bench's ``pump_at_boundary`` and
       ``pump_above_boundary`` cases read the table.
   * - R4-3
     - high
     - On the drawn ring bands 3 and 4 overlap by 1.79 % at crossing C and the drift margin is
       -1.45 % there and -0.74 % at crossing D. At tt the bands that serve 500 to 800 MHz are
       the coarsest.
     - The bank is about 80 % of the first cut's, its units sized to step evenly at low
       capacitance, and the ring is redrawn. Band 15 at mid-rail at ff (479.6 MHz against 485)
       leaves no room for a smaller bank, and longer channels took band 0 at ss under 824 MHz
       (design notes, 7.1).
     - The crossings bench's rows at C and D are met on the extraction (overlap 5.20 and 27.08 %,
       drift margin 1.561 and 3.086 %), and the ring bench at tt, ss, ff and crossings A and B
       meets both design targets. At C the design targets of 6 % and 2 % are missed and listed
       (``crossing_ring_margin``).
   * - R4-4
     - medium
     - The v2i's offset core settles in 13 to 15 us, but band search starts 0.5 us after reset
       release.
     - A ``fast`` input shorts the offset low-pass resistor and switches in a self-limiting
       start current; the sequencer holds it high in reset and until four cycles before band
       search. The datasheet states a 2.5 us reset after supply and reference are up.
     - The ``startup`` bench's own row ``bias_error`` (at most 0.2 %) at every corner, 0.0124,
       0.0249 and 0.0137 % by hand runs at tt, ss and ff (design notes, 7.2). The planted fault
       with ``fast`` dropped at reset release is caught by the logic bench's
       ``fast_through_startup`` case and not by ``bias_error``, listed as a miss.
   * - R4-5
     - medium
     - At crossing A at 1.71 V the hold source takes 111 ns back to mid-rail against 80 ns, and
       the mux's on-resistance reaches 17.5 kOhm at -40 C, so the filter reads about 1.0 % low.
     - The hold source's mid tap gate is low-threshold and wider (62 ns at A at 1.71 V); the
       wait is unchanged, as each added cycle costs at least 120 ns of lock time. The mux gates
       are low-threshold, under 0.9 kOhm at A at 1.71 V (design notes, 7.4).
     - The hold source's bench at A and at B to D, and the monitor's composition at A at 1.71 V,
       ``error_pct`` 0.592 % against 1.900 % with the old gates, by hand runs (design notes,
       7.4); the monitor bench at every corner in CI.
   * - R4-6
     - medium
     - Over the whole transistor settling run at tt the loop undershoots 14.08 % of the step
       beyond the model, while the CI row over ten cycles reads 2.8 to 3.8 %.
     - The whole run at tt on the present netlists reads 13.56 %. Settling runs with 0.5 and
       0.1 ns steps show that the part scaling with the step undershoots 10.0 %, as the linear
       loop does; the rest is a disturbance at the loop's closing, whose source is not isolated
       (design notes, 6.5).
     - Open (``model_large_signal``).
   * - R4-7
     - high
     - Deskew by comparing neighbouring spacings hunts between two codes or chains errors from
       ph0.
     - ``rtl/deskew.sv`` compares each spacing with the mean of all eight, takes each decision
       twice with the chopper swapping the comparator's inputs, moves a code only where both
       agree, centres the codes after each sweep, and ends after a sweep with no move or after
       16 sweeps.
     - Logic bench deskew cases with 0 and 4 mV of offset, from codes 0 and 31, beyond the
       range, the toggling case and a duty reading during deskew; the planted fault
       ``fault_deskew_chop_dropped`` fails them (design notes, 7.8). The phases bench's
       ``deskewed_err_ps`` row and its transistor check of one pair (7.13).
   * - R4-8
     - high
     - An XNOR of two phases misses a buffer's crossing offset, which moves the rising and
       falling edges in opposite directions.
     - ``skew_detect``: eight rising-edge window detectors, ph_k rise to ph_(k+1) rise, each
       phase on one start and one end input; both filters through identical 1:1 dividers to
       VDD.
     - The skew detector's bench: a duty of 47 or 53 %, which moves every falling edge by
       37.5 ps, moves the windows by 0.06 to 0.32 ps, and the width sigma is 0.843 ps over 30
       samples at tt (design notes, 7.10). The phases bench's ``deskewed_err_ps`` on transistors
       at the composed codes. The detectors' power in skew mode, 988.7 uW at tt against a design
       target of 0.5 mW, stays open (``skew_detect_power``).
   * - R4-9
     - high
     - Closing ``fast`` alone hangs about 10 pF on a node that the core's start path feeds with
       about 0.6 uA, so a 2 us reset is too short.
     - A start current of about 10 uA, copied from ibias, that a copy of the core's current cuts
       off once the core carries about 4 uA; the reset length chosen at crossing A.
     - The ``startup`` bench at crossing A by hand: 0.0237 % with the 2.5 us reset, 0.0758 % with
       2.0 us and 0.336 % with 1.5 us (design notes, 7.2).
   * - R4-10
     - medium
     - The plan's CPU targets sat below measured floors, among them six 20-cycle transistor runs
       at 721 CPU s.
     - Targets of 45 minutes for what is built and 60 with revision 3, faults costed as the runs
       they repeat.
     - CPU table by bench and run kind in design notes, 6.7, faults costed there as the runs
       they repeat; the phases bench with deskew by run kind in 7.15, its samples taking the
       trims' curve from the lock table and sample 1's check from precharged filters with 5
       cycles of settling; the fresh-clone ``.ci/run`` time in the README, section 6.
   * - R4-11
     - medium
     - Trims referenced to ph0 need about 7 ps sigma of range, so ±18 ps fails 10 to 13 % of
       parts.
     - Codes centred on their mean after each sweep; ``phase_trim`` of 34 devices with a step of
       at most 1.492 ps and a range of +22.13 and -23.24 ps at tt, and a delay sigma at code 16
       of 0.853 ps over 30 samples.
     - The trim's bench at tt, ss and ff (design notes, 7.9) and the phases bench's untrimmed and
       deskewed rows. The range at ff, +17.02 and -18.05 ps, stays open
       (``phase_trim_range_ff``).

4 Review of revision 4
======================

Revision 4 of the plan followed the landings of the sign-off cuts, the ring and bias second cut
and per-phase deskew. Its findings came from a fresh-clone ``.ci/run`` of commit 4e598b3, that
run's logs and samples, sensitivity runs of the phase buffer and trim, an operating point of the
v2i at tt, a reading of the deskew logic and its benches, and a held-out model of the spacing
statistic and of the chopped deskew rule on random parts (R5-1 to R5-10), and from a second
reading of the specification, the locked limits and revision 4 (R5-11 to R5-15). The phase
path's second cut (design notes, section 8) takes R5-1, R5-2, R5-7, R5-10, R5-14 and R5-15, and
R5-6 with it. R5-3, R5-4, R5-5 and R5-13 belong to the deskew's next cut, and R5-8, R5-9, R5-11
and R5-12 to the low-noise oscillator. Neither is built yet, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 7 7 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and coverage
   * - R5-1
     - high
     - ``phase_spacing`` read 24.924 ps against 25 ps, about one seed set in seven above the
       limit; the trims had slowed the buffer's edge into 3.9 um2 of trim gate.
     - The buffer's second cut (shared replica bias, local common-mode sensing) and a trim with
       1.15 um2 of input gate. The buffer chain's own sigma is 3.506 ps a phase against the
       2.2 ps target (4.418 ps on the first cut), so the target stays open
       (``phase_chain_sigma``, ``phase_trim_sigma``); the ring's share waits for the low-noise
       oscillator.
     - ``benches/phase_chain.py`` over 30 samples at tt (design notes, 8.3); the phases bench's
       ``phase_spacing`` and the stretch row ``ring_spacing`` over 30 samples (design notes, 8.7).
   * - R5-2
     - high
     - The buffer's duty at crossing A was 53.03 to 53.36 % at 800 MHz, because the pair's common
       mode sat 127 mV above the inverters' threshold.
     - A shared bias of a replica pair side, a quarter-size inverter with input tied to output and
       an amplifier sets a sink on each buffer's sense node, so each buffer's common mode settles
       on the threshold.
     - The crossings bench's rows ``crossing_duty_a_500`` and ``crossing_duty_a_800``; the block
       bench at tt, ss, ff and crossings A to D read 48.74 to 50.80 % (design notes, 8.3).
   * - R5-3
     - high
     - Every deskew sample is composed with an offset drawn at a sigma typed in from another
       bench.
     - Not built yet: each sample measures its own comparator's offset (the deskew's next cut).
     - Not covered yet.
   * - R5-4
     - medium
     - The decisions after the chopper's swap and after a selection change see 70 and 89 % of
       their input, which the composition does not model.
     - Not built yet: settling counts from the pair bench at the slowest corner (the deskew's
       next cut).
     - Not covered yet.
   * - R5-5
     - medium
     - Deskew neither waits for nor stops on the loop, and its start bit clears recal and
       override.
     - Not built yet (the deskew's next cut).
     - Not covered yet.
   * - R5-6
     - medium
     - ``fault_fast_dropped`` could not fail ``bias_error``, since the 2.5 us reset settles the
       bias first.
     - ``fault_fast_low_in_reset``: ``fast`` held low through reset, which leaves the offset
       core to its own start path. The logic bench's fault stays.
     - The faults check; by hand the row read 46.094, 45.656 and 41.793 % under the patch at tt,
       ss and ff against 0.2 % (design notes, 8.6).
   * - R5-7
     - medium
     - The trims drew about 3.7 mW at tt and the detectors 0.99 mW in skew mode, and the trims
       and detectors doubled the loop's transistor run.
     - A trim of 22 devices with one bank of MOS capacitor pairs between two inverters, and a
       detector of one static gate a window with every idle node held. The trims still draw
       1.68 mW for eight against 1 mW (``phase_trim_power``), and the total reads 11.7 mW at tt
       against the 11.5 mW target (``power_target``).
     - The trim bench (design notes, 8.1), the detector bench, 495.7 uW at tt (8.4), the loop
       bench's ``power_mw``, and the CPU table of the sign-off (8.7).
   * - R5-8
     - high
     - The v2i sets about 40 % of the jitter variance.
     - Not built yet (the low-noise oscillator).
     - Not covered yet; ``rj_margin`` stays open.
   * - R5-9
     - medium
     - The offset core's reference leg makes the tail current follow ibias after start-up.
     - Not built yet (the low-noise oscillator).
     - Not covered yet.
   * - R5-10
     - medium
     - The monitor's check reading read one code above its composition at tt, ss and ff.
     - Two reference cycles a bit in the SAR sequencer; a reading takes 42 cycles.
     - The monitor bench's check reading of sample 1 read its composed code at tt, ss and ff
       (design notes, 8.5). ``make bist`` at tt still reads one code high at 50.006 and 55.191 %,
       from the tap step coupling through the comparator's pair onto the filter
       (``monitor_step_coupling``).
   * - R5-11
     - high
     - The buffer terms alone cannot reach the old spacing target while the pair's gate load is
       held by band 0 at ss.
     - The pair kept at its size in this cut; the ring's share is budgeted to the low-noise
       oscillator.
     - The ring bench's ``range_high`` met at tt and ss with the new buffers (design notes, 8.3);
       the rest is not covered yet.
   * - R5-12
     - high
     - A mirror with more overdrive and degeneration has no headroom at crossing C.
     - Not built yet (the low-noise oscillator).
     - Not covered yet.
   * - R5-13
     - medium
     - A second co-simulated pair at 35-cycle counts would add 2,300 to 3,500 CPU s.
     - Not built yet (the deskew's next cut).
     - Not covered yet.
   * - R5-14
     - medium
     - Five bits with a 1.5 ps step cannot give ±22 ps at ff.
     - Six code bits, reset at 32, and a sweep limit of 32 so that a phase beyond the range still
       ends with ``deskew_fail``.
     - The trim bench at tt, ss and ff: largest step 1.061 ps at tt, range +22.47 and -23.67 ps at
       ff (design notes, 8.1); the logic bench's six-bit deskew cases (8.2).
   * - R5-15
     - medium
     - A reset of the ladder's tap line between decisions would start each decision about 9 mV
       from its tap.
     - Not used. Two cycles a bit instead (R5-10).
     - The monitor bench's check reading at tt, ss and ff (design notes, 8.5).
   * - R5-16
     - high
     - After a 1 us supply ramp at tt and ff, and at crossing A, the pump's cascode bias rests with
       no current, so the loop cannot lock.
     - A start-up device pulls the cascode gate down until the NMOS master runs.
     - ``pump_start`` and ``pump_start_a`` (design notes, 8.9).
   * - R5-17
     - high
     - A cold slow or typical part locks in the bands kept for slow hot parts and takes their pump
       setting, at 1.6 to 1.8 times their oscillator gain: 6.19 MHz against 4.
     - A pump reference proportional to absolute temperature, and the table regenerated.
     - The model crossings rows (design notes, 8.10).
