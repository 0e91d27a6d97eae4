.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
glostrobe design notes
==========================

Each note below is a failure met while building the loop, with its cause and the fix that
went into the design or its benches. Figures in sections 1 to 3 are from the schematic, and those
in section 4 from the drawn ring's extraction where it says so. Figures in section 1
name their run; those in section 2 come from the block benches (``make bench``,
``benches/ring.py`` or ``signoff sim`` of the named bench) at tt unless a corner is named, on
the netlist as it stood at the time of the failure.

1 Loop and benches
==================

1.1 Behavioural flop reset tied to the wrong polarity
-----------------------------------------------------

The first behavioural loop (``benches/loop_behavioural.sp``) stopped at the operating point
with "too many iteration passes". The XSPICE ``d_dff`` reset is active high, and it had been
fed the inverted AND of UP and DN, so both flops sat in reset and toggled against the
inverter. The AND output now drives the resets directly, and the loop locks.

1.2 Spur read low over a short window
-------------------------------------

Fitting the ideal edge line alone over a window of k reference cycles absorbs up to
6/(pi k)^2 of a sine-phase spur, so a two-cycle window read -53.4 dBc for -52.0 dBc. The
spur measurement now fits the line and the first three reference harmonics together in one
least-squares fit (``glostrobe/measure.py``, with its test).

1.3 Waveform reader too slow for the loop run
---------------------------------------------

Splitting lines into Python lists took 5.5 s on an 82 MB ``wrdata`` file. The reader now hands
the body to ``numpy.loadtxt`` after the header line.

1.4 Inline comments in SPICE
----------------------------

ngspice takes ``*`` as a comment only at the start of a line, so a size reason written after a
device with ``*`` is read as more nodes or parameters. Reasons go on the line above the device.

1.5 Hand runs read 2 to 5 % faster than sign-off runs
-----------------------------------------------------

signoff starts ngspice with ``set ngbehavior=hsa``, and the first hand runs did not, so the ring
read 2 % faster at tt and 5 % at ss than under ``signoff sim``. ``glostrobe/spice.py`` now writes
the same start-up file into every hand-run folder.

1.6 Kit multipliers do nothing on MIM capacitors and poly resistors
-------------------------------------------------------------------

ngspice feeds ``mult`` of ``cap_mim_m3_1`` and ``res_high_po`` only into their mismatch terms, so
a ``mult=4`` capacitor measured as one unit. C1 of the filter is 40 repeated 29 x 29 um units.

1.7 Detector flops power up set and pump for a whole cycle
----------------------------------------------------------

In the first swap (``benches/loop_pump.sp``: transistor detector, pump and filter with a
behavioural oscillator) vctrl fell from its 0.90 V preset to 0.18 V before the first reference
edge. The kit flops of the detector settle to an arbitrary state at the operating point, and a
set UP or DN flop drives the pump until the next edge, 2 pC into the filter's small capacitor.
The loop bench now holds the detector's ``en`` low until 5 ns before the first reference edge,
as the sequencer's close_loop will, and the detector block has the ``en`` port for it.

1.8 Preset vctrl from the ring bench leaves a slow tail
-------------------------------------------------------

The first whole-loop run at tt (N = 16, stand-in hold source, 80 uA pump) ended with a phase
error of 276 ps, decaying with a time constant of about 610 ns. The preset came from the ring
bench, whose loads differ from the loop's, and was 27 mV above the settled vctrl, so the
filter's 68 pF capacitor had 1.8 pC to lose through the pump. That charge leaves as a tail of
about A = dV T / (Icp R), roughly 28 ps for each millivolt at 80 uA, which the zero lets decay
only slowly. The loop bench now takes the band and a first vctrl from a short ring run, then
makes two open-loop runs of its own deck (detector held off) and sets vctrl by a secant step
onto the target frequency. In the next hand run of the loop bench at tt (same stand-in hold
source, schematic) the preset landed within 0.3 MHz (about 0.7 mV) of the target.

1.9 Dummy divider load missing from the sign-off netlist
--------------------------------------------------------

The first CI run failed every loop run with "unknown subckt div2_dummy". The dummy load was a
second subcircuit in ``spice/div2.sp``, and signoff copies only a listed cell's subcircuit and
what it instantiates, so the dummy never reached the netlist. It is now its own file and cell,
``spice/div2_dummy.sp``, listed in the configuration and in the loop bench's cells.

1.10 Run time of the whole transistor loop
------------------------------------------

The typical run of the sign-off (commit 0530d72, tt_025C_1v80, N = 16, 1.2 us) took 48,742 time
points and 1,887 s of CPU, on one thread, with seven other runs on the machine. The N = 10 run at
the same corner took 48,736 points and 1,786 s. Together they take about 61 minutes, over the
30 minutes a corner that the plan allows, so the loop bench takes the plan's two-run form in the
next step of the work. Each point costs about five Newton iterations of 6 ms for about 900
transistors, most of them in the detector's kit cells, the dividers and the retiming flops. A
25 ps step limit (50 steps a cycle at 800 MHz) and the KLU solver were chosen after a 40 ns
comparison: 10 ps took 1.5 times as long, and KLU saved about an eighth.

1.11 Outer corners settle too slowly
------------------------------------

In the same sign-off run the phase error over the last 20 reference cycles was 68 ps (N = 16)
and 41 ps (N = 10) at tt, but 142 ps and 104 ps at ss. The error passes through zero within
0.15 us and then returns from about -90 ps through the filter zero, whose time constant is
about 600 ns. Part of that tail is the loop's own step response (about 20 ps at the window by
a linear calculation with 80 uA and 300 MHz/V); the rest is the open bank plates' slow
frequency creep, which the preset cannot see in an 80 ns open-loop run. The creep was removed from the ring (section 2.1, bank plates), and the loop bench took the
two-run form, whose settling run lasts 3.41 us.

1.12 Static offset from the feedback edge rate
----------------------------------------------

A bench of the detector and pump (``glostrobe/offset.py``) with the loop deck's reference driver
(kit buffer and 50 Ohm) and the real dividers at N = 16 found the edge offset of zero net pump
charge at -32.7 ps (tt, vctrl 0.9 V). The feedback edge from the divider's output flop took
152 ps from 20 to 80 % against 27 ps for the reference, and the detector's flop answered 47 ps
later on the slow edge; the pump's own asymmetry pulled about 17 ps back. A kit clock buffer on
each input only moved the gap into the buffers (-34.1 ps). Both detector inputs now pass an
identical receiver, a 4/0.42 um inverter skewed towards its NMOS followed by ``clkinv_2``, so
both flops see the same edge. The offset at 0.9 V is now -0.2, -2.9 and -2.9 ps at tt, ss and
ff (+6.3 ps at ss after the pump change below). Over vctrl 0.8 to 1.0 V it still moves by 20
to 30 ps, because the make-before-break dump switches kick the pump's internal nodes (nsink
dips 36 mV at 1.0 V against 7 mV at 0.8 V). Wider and low-threshold NMOS switches halved the
slope but shifted the curve by -20 ps, and were not kept. The spread is listed as
``pump_handover``. Figures from hand runs of ``static_offset_ps``, schematic.

1.13 Loop bench in its two-run form
-----------------------------------

- The logic holds hold high from reset until the falling edge after its reset synchroniser
  releases. In a 45 ns trial that pulled vzero 1.9 mV towards mid-rail, about 50 ps of tail.
  The settling run releases reset 30 ps into the run and gives the reference two 100 ps pulses
  first, so the loop closes at 0.54 ns; vzero still moves about 0.75 mV.
- Steps read at the source were 431 to 591 ps at the detector, because the reference driver
  takes 89 ps at tt and 118 ps at ss. The open-loop runs now carry reference edges (detector
  held off) to measure the driver's delay, and a 2 ns probe run gives the settling deck's first
  feedback edge, so the step at the detector is 506 to 509 ps.
- The model's tuning comes from the ring bench's loads and differed from the loop deck by 8.9 %
  (tt) and 9.3 % (ss). The model is scaled onto the open-loop frequency at the preset, which
  brought ``model_err_pct`` from 8.9 to 3.9 % at tt.
- d_cosim maps a node list onto its vector most significant bit first (checked on a 3-bit
  case), and its outputs are 0 at the operating point, so band and N settle from 0 within about
  60 ps of the start.
- The behavioural phase node holds only the phase beyond the preset frequency times t, so the
  solver's relative tolerance stays meaningful over about 2,700 cycles.
- The second secant point is kept at least 15 mV from the first, so the slope is not lost in
  the frequency reading.

1.14 Logic bench
----------------

- Bus writes in the first two cycles after rst_n rises are dropped while the reset synchroniser
  still holds the logic, and the first N = 10 cases searched at N = 16. The bench waits three
  cycles before its first write, and the README states the rule.
- Jittered feedback edges ahead of a reference edge were produced only after that edge, so a
  capture on the rising edge still passed. The model now runs 500 ps past the next edge, so
  jitter lands on both sides.
- At 1 % fast the count difference steps in the middle of each wide-low stretch, so lock stays
  off even without ``wide_fb``. A 0.5 % case tests the OR of the flags, and a case with the
  flags held low tests the count difference.
- The first slip case skipped a falling edge, which the logic missed and the model did not. The
  skip now starts at a rising edge.
- The case ``top_bit_misjudged`` passed on the first band tables and failed in a sign-off run of
  commit b7a746c ("the top bit was not dropped, so the case did not arise") after the tables were
  regenerated for the new v2i. Whether the 8-cycle count of a ring 5 % fast reads 8 or 9 depends
  on the feedback phase at the start of the trial, which every band met before it moves. The case
  now runs on a fixed ladder of bands 7.5 % apart, with band 8 5 % fast and band 9 2.9 % slow, so
  a change of the ring no longer decides whether it arises.

1.15 Model and ISF
------------------

- The continuous transfer read the closed-loop gain about 10 % high at twice the bandwidth at
  N = 10 with 120 uA (a tenth of the reference). The model's transfer is now that of the
  sampled loop, each cycle's charge an impulse at its reference edge; it agrees with the
  stepped model within 0.5 % at 0.3, 1 and 2 times the bandwidth. Noise shaping up to 25 MHz
  uses the continuous form, because the sampled one folds about half the reference.
- Both pump currents flow for the flop-output overlap (437 ps at tt), not for the 261 ps from
  the later flop to RESET_B, and the model takes the overlap.
- The measured static offset already holds the mismatch times the overlap, so the model shifts
  its reference by the static offset less its own mismatch term.
- ``.noise`` aborted with "Noise input source has no AC value". The input is a probe current
  into the v2i mirror node with ``ac 1``, which also gives the transresistance to the tails.
- After an aborted ``.noise``, ``write`` saved the constants plot; the reader checks the plot's
  name. ngspice names noise contributions in two forms (dotted MOSFET names and
  ``onoise_r..._thermal``), and the reader takes both.
- A ring and v2i change landed in the middle of one ISF run, which then mixed two netlists.
  ``rj_ps`` now fails when its sub-folders hold different netlists.
- scipy was not importable by this machine's python3 before CI's install, so the model and the
  fits use numpy alone.


1.16 Loop bandwidth over 4 MHz at ff after the bias noise fix
------------------------------------------------------------

The v2i's noise fix raised Kvco at the 800 MHz lock point at ff to 364 MHz/V and moved the bias
pole to 169 MHz, and the model bench of a sign-off run of commit 86519a7 (stopped before its end)
read bw_max_mhz 4.031 at ff, N = 16, over the specification's 4 MHz. The 80 uA setting was
already the lowest, so the pump's reference resistor is now 21.2 kOhm, for units of 17 uA and
settings of 68, 85 and 102 uA; Icp R still tracks over corners. ``signoff sim`` of the model bench
with the new pump gave bw_max_mhz 3.353 at ff and bw_min_mhz 1.889 at ss. The jitter estimate at
ss rose from 10.73 to 11.68 ps, because the lower bandwidth passes more of the oscillator's own
noise.

1.17 Planted bank-weight fault stopped the ring bench
-----------------------------------------------------

In the sign-off run of commit b7a746c the fault ``fault_bank_weights`` was not caught: with the
bank weights swapped the bands fall out of order, the drift step's band search refused the table,
and the ring bench exited with an error before ``band_overlap`` was judged, which counts as no
catch. The drift reruns now take the band nearest each target at mid-rail when the bands are out
of order, and the bench says so in its output.

1.18 CI time
------------

The sign-off run of commit b7a746c through ``.ci/run`` on a fresh clone took 56.5 minutes of wall
time on 8 cores: 32 minutes for the rows (1,913 s) and 24.5 minutes for the three planted faults
(1,468 s). It shared the machine with a whole transistor loop run and, for a while, with another
sign-off run. The plan aims at 30 minutes. Each loop bench run takes 17 to 22 CPU minutes, and the
filter-unit fault reruns the model bench, ISF step included, at every corner. The run of
commit d0eb20d, on the extracted ring with the phases bench added, took 48.7 minutes: 2,032 s for
the rows, 869 s for the three faults, and under a minute for the drawn ring's configuration.

1.19 Divide ratio written as a float
-----------------------------------

``signoff sim signoff/glostrobe.toml loop --at ndiv=16`` sets ``SIGNOFF_NDIV`` to ``16.0``, and the
loop bench stopped in ``int()``. It now reads the value as a number and takes it only when it is
whole, so ``16.0`` gives 16 and ``16.5`` still stops the bench.

2 Blocks
========

2.1 Ring
--------

- With cross-coupled PMOS loads alone the latch was stronger than the tail and the ring stopped
  with one node at 0 V. Diode loads now sit in parallel, with the cross pair at a fraction of
  their width.
- Standard-threshold PMOS loads (about 0.95 V at L = 0.3 um) swung rail to rail below 400 MHz.
  The loads are low-threshold devices at L = 0.35 um.
- The tail entered triode at the differential crossing, so frequency hardly followed current
  at ss. A low-threshold input pair and a wider tail fixed it.
- ``nfet_01v8`` at L = 1 um with several 1 to 2 um fingers fails the BSIM4 parameter check
  (negative Dsub or Vsat); those devices use one finger.
- A fixed share of the tail current from ``ibias`` made the tuning range 10.5 % at ss and 19 %
  at ff, so Kvco at tt and ff was higher than needed. The offset branch now runs from VDD through
  res_high_po and tracks the control branch.
- The bias filter's MIM and resistor both move with the corner, so its corner spread over 1.6
  times and passed 60 MHz at ff. The tail gates are now the filter's capacitance, for 40.7 to
  58.8 MHz.
- Two phase buffers per node add about 15 fF, and band 0 fell to 670 MHz at ss (range_high
  missed, 767 MHz). Wider diode loads, a lower cross-pair ratio and a 1.5 times wider tail
  restored 1003 MHz, with larger bank units to keep band 15 under 485 MHz at ff.
- The open units' bottom plates float. A large kick on a ring node leaves them below ground,
  the off switches conduct, and the frequency creeps by about 0.5 % over tens of ns and stays
  about 0.2 % off for microseconds. Benches start the ring with a small kick near its common
  mode. A weak pull-up on each plate was tried and dropped: a long PMOS that is on hangs its
  channel capacitance on the plate and slowed band 0 at tt from 1174 to 877 MHz. The creep
  stays in the design for now.
- Kvco at the 800 MHz lock point came out near 300 MHz/V at every corner, not the 200 MHz/V
  of the first cut, because +-10 % of tuning at ss needs it. The pump table uses the 80 uA
  setting for every N until the model fills it; 80 uA with 300 MHz/V gives about the loop gain
  of the first cut at 120 uA.

- Bank plates. Every bank unit now has a minimum low-threshold PMOS keeper from its plate to its
  own node, on while the unit is off, so an off plate sits at the node's DC level and carries
  no signal charge. ``creep_pct`` at mid-rail is under 0.0003 % at every corner. A creep read
  from 30 to 300 ns did not see the old floating plates (0.00005 % at tt), which ran 0.22 %
  fast against a gentle start for microseconds, so the bench also prints ``kick_offset_pct``
  against a gently started run, with its own row.
- Creep artefact. At 60 steps a period band 15 read 0.010 to 0.012 % of creep, a step of the
  period near 150 ns with every bias node flat, from the trapezoidal rule's phase error. The
  creep runs take 120 steps a period.
- Drift. With the offset share as (VDD - Vgs)/R the tail rose only 14 % from -40 to 125 C while
  the ring at a fixed tail slows by about a quarter. The offset share now comes from a beta
  multiplier in moderate inversion, whose current rises with temperature. Band 3 at tt at
  mid-rail went from 874.7/804.1/742.1 to 833/812/814 MHz at -40/25/125 C. At the window edges
  a band still moves 5 to 10 %, because the control share follows 1/R and falls about 8 % as
  the resistor warms. A 4 times wider control device changed nothing; a 1.5 times wider tail
  worsened ss mid-rail drift to -2.3 % and pulled the bias pole to 37 MHz, and was not kept.
  ``drift_margin_pct`` holds at every corner.
- Tail in triode at ss. The larger tail current left 0.15 V across the tail at 0.70 VDD, and
  overlap fell to 1.6 %. The input pair at minimum length lowers Vgs and its gate load; band 0
  at ss rose from 935 to 1219 MHz in that trial.
- Bank switches. After the units grew, the 0.5 um switch no longer shorted its plate at ss, and
  band 0 to 1 stepped only 4.7 % against 15 % at ff. The switches are twice as wide.
- Random jitter from the offset core. The temperature-rising offset was two thirds of the tail
  current, mirrored straight from the beta multiplier's diode, and its noise gave 36.5 of the
  39.4 ps estimate at tt. The offset carries no loop signal, so it now passes a 250 kOhm and
  7 pF low-pass (66 to 86 kHz) into 13.2 degenerated copies of the core's resistor branch, and
  the loop suppresses what passes below its bandwidth. The tail reference was half a ring tail,
  so its noise reached every tail doubled; it is now three tails wide, and the control and
  offset shares run near 190 uA, for about 2 mW more. The bias-filter resistor's noise reaches
  the tails in full below the pole; 1.3 kOhm gave 5.8 ps, and 330 Ohm gives 3.0 ps with the
  pole at 114 to 169 MHz. The estimate fell to 10.1, 10.1 and 8.9 ps at tt, ss and ff
  (``make isf``, schematic, commit 4cbb72d).
- Bias start-up. The filtered offset core needs 13 to 15 us after the supply ramps to settle
  within 1 % (vdd ramped in 1 us, four tails as load). Reset must be released after it; no
  power-on timer is built (listed as ``bias_startup``).

2.2 Phase buffer and dividers
-----------------------------

- AC-coupled inverters with resistor feedback turned inverter threshold mismatch straight
  into duty error (8 to 13 ps of delay sigma). The buffer is now DC coupled into a matched
  NMOS pair.
- A five-transistor mirror stage after the pair slewed at mirror current, so mirror mismatch
  became delay (5.8 ps sigma). Two inverters with a weak latch follow the linear first stage.
- With PMOS diode loads the inverters switched on a flat part of the waveform (11 ps sigma).
  The first stage's tail now senses the output common mode and holds it at the inverters'
  switching point.
- Small NMOS carry large threshold mismatch in the kit's models (24 mV at 0.84/0.15 um), and
  0.35 um poly loads add about 10 % of contact-end mismatch. Critical NMOS use L >= 0.3 um and
  the loads are 1.41 um wide.
- A plain twisted-ring feedback in div58 has stray cycles. The four-flop shift register uses
  NAND-term feedback, and every state joins the divide-by-M cycle within five clocks.
- A 5 ps ``.tran`` step capped the internal step and made one div58 run take 8 minutes; the
  divider benches use 50 ps.

2.3 Phase detector, pump, filter and hold source
------------------------------------------------

- ``dlygate4sd3_1`` fails the BSIM4 check at ss_125C (its ``pfet_01v8_hvt`` bin); the delays
  use ``clkdlybuf4s50_1`` and ``dlymetal6s2s_1``.
- A plain ``pfet_01v8`` diode needed 1.17 V at 10 uA; every PMOS mirror is low-threshold.
- The first dump buffer, a five-transistor stage, was 70 to 107 mV off at the window's ends.
  It is now a folded cascode with a native input pair, 2 to 15 mV off.
- With symmetric drivers both switches of a pair were partly off during a handover, and the
  net charge was -3 to -8 fC at zero phase error. The drivers are now make-before-break and the
  switches 20/10 um; the net charge is -0.8 to +0.6 fC over corners.
- The logic flops loaded the reference driver more than the feedback driver and gave a false
  20 ps offset in the pfd bench; the logic clock has its own buffer there.
- ngspice stalled at a PWL corner 25 ps from a reference edge; the pfd bench sets
  ``minbreak=1e-14``. Default tolerances at a 50 ps maximum step put the charge 1.5 fC off; the
  pump benches use ``reltol=1e-4 trtol=2``.
- With diode loads the hold amplifier's input pair left saturation at 0.7 VDD (-84 mV). A
  folded load keeps it under 6 mV.
- vctrl lagged vzero by 10 to 20 ns while C1 charged through its switch. A low-threshold switch
  now ties vctrl to vzero across the filter resistor while holding.
- Mid-rail to 0.7 VDD took 98 ns at ss; a 120 uA tail with 1:12 mirrors brings it to 64 ns.
- At ff, 125 C and 1.71 V with low resistors (a crossing), the low-threshold cascodes of the off
  pump units leaked 11.1 uA and UP ran 12 % high (+7.64 fC at zero offset). The mirror gates of
  the switched units are now switched off with their cascodes, for 0.19 uA and +0.61 fC.
- The phase buffer bench's 10 ns band trials held no second crossing at ss and -40 C; they run
  16 ns.

3 Crossings
===========

Each block's shortest bench was run once outside CI at the crossings that the ranges allow, on
schematics, the drawn ring on its extraction. A is ss at -40 C with high resistors and capacitors (1.80 V, with 1.71 and 1.89 V
where supply mattered), B is ff at 125 C and 1.71 V with low ones, C is ss at 125 C and 1.71 V
with low ones, and D is ff at -40 C and 1.89 V with high ones. Block benches ran by
``python3 -m glostrobe.bench BENCH --at PROCESS,VDD,TEMP,RES,CAP`` on the netlists of commit
fb93273 (pump benches at B after the change of commit 47fb704); the drawn ring was rerun
at A to D by ``python3 benches/ring.py --at ...`` on its extraction (layout of commit 23c74ac,
netlists of commit 2c5f628), the phases bench at A and B on commit 6fd2df0, the mux, filter and
ladder benches on commit 16634ee (the mux and filter bench before its phase-buffer drive, so
its figures are taken against the phase's own mean), and the second comparator on commit f794234
with a shortened copy of its bench (0.8 mV steps) at B and at A with 1.71 V; the second
comparator was not run at C and D.

The table below gives the main figures and the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 12 10 58 20

   * - Block
     - Crossing
     - Main figures
     - Outcome
   * - ring (drawn)
     - A
     - range 172.6 to 1046 MHz, overlap 24.4 %, band 0 / 15 at mid-rail 905.6 / 216.6 MHz, drift
       margin 3.73 %; at 1.71 V band 0 at mid-rail 831.5 MHz
     - pass
   * - ring (drawn)
     - B
     - range 344.4 to 1342 MHz, overlap 9.38 %, band 0 / 15 at mid-rail 1233 / 380.8 MHz, drift
       margin 11.8 %
     - pass
   * - ring (drawn)
     - C
     - range 277.5 to 1014 MHz, overlap 1.79 % (bands 3 and 4), drift margin -1.45 % (band 2
       reaches 801.2 MHz at the window's top at -40 C)
     - miss, listed (``crossing_ring_overlap``, ``crossing_ring_drift``)
   * - ring (drawn)
     - D
     - range 230.6 to 1401 MHz, overlap 27.0 %, band 0 / 15 at mid-rail 1219 / 284.9 MHz, drift
       margin -0.74 % (band 3 reaches 806.9 MHz at 125 C)
     - miss, listed (``crossing_ring_drift``)
   * - phases
     - A, B
     - spacing 6.17 and 2.98 ps, duty 51.95 to 52.39 % and 49.42 to 49.59 %
     - pass
   * - pfd
     - A
     - reset delay 316 ps (362 ps at 1.71 V), net charge at zero -0.77 fC, gain ratio 1.08
     - pass
   * - pfd, cp
     - B
     - +7.64 fC at zero and UP 12 % high before the pump change; +0.61 fC and 2.08 % after
     - mended
   * - pfd, cp
     - C
     - -1.57 fC at zero, 84.3 / 84.4 uA, mismatch 2.10 %
     - miss, listed (``crossing_pump_charge``)
   * - pfd, cp
     - D
     - +0.96 fC at zero, 75.2 / 75.5 uA, mismatch 1.51 %
     - pass
   * - vhold
     - A
     - back to mid-rail in 75 ns at 1.80 V, 111 ns at 1.71 V
     - miss at 1.71 V, mended (7.4)
   * - vhold
     - B, C, D
     - back to mid-rail in 38, 41 and 37 ns; levels 50.0, 30.2 to 30.8 and 69.7 to 69.9 % of VDD
     - pass
   * - div2, div58
     - A to D
     - ratio 2 at 800 and 1000 MHz; M = 5 to 8 at 400 and 500 MHz
     - pass
   * - phase_buffer
     - A to D
     - duty at 800 MHz 51.82 to 52.01, 49.47 to 49.61, 51.81 to 51.96 and 49.53 to 49.70 %
     - pass after the bench's longer band trials
   * - mon_mux, mon_filter
     - A
     - slow mode 81.4 ns, on-resistance up to 6.8 kOhm near 0.55 VDD (17.5 kOhm at 1.71 V), filter
       0.43 % of duty below the phase's mean at 55 % and 500 MHz (about 1.0 % at 1.71 V)
     - miss, mended (7.4)
   * - mon_mux, mon_filter
     - B, C, D
     - slow mode 57.9, 55.8 and 85.0 ns, ripple at most 0.049 % of VDD, filter within 0.008 % of
       the phase's mean
     - pass
   * - ladder
     - A to D
     - largest tap error 0.059 LSB, string current 65.3 to 77.3 uA, off current at most 59.5 nA,
       settled to 0.1 mV in 10.0 to 14.8 ns
     - pass
   * - comparator
     - A, B
     - second cut: offset 0 and 1.6 mV at DC inputs, within 0.09 and 0.20 mV of the offset in
       place; delay at most 1.87 ns; down-ramp trip 2.4 mV above the up-ramp trip at B
     - pass, memory at B listed (``crossing_comparator_memory``)

4 Drawn ring and phases
=======================

The ring is drawn by ``layout/ring.py`` and simulated from Magic's extraction, capacitance only.
Figures below come from ``signoff run signoff/ring.toml`` and ``signoff sim signoff/glostrobe.toml
ring`` on the extraction unless another run is named; the layout is that of commit 23c74ac.

4.1 Band 0 too slow at ss on the first extraction
-------------------------------------------------

The first drawn ring put band 0 at mid-rail at 779.3 MHz at ss, under the 824 MHz that DR-02
asks for. Wire on the switch side of each unit sits in series with the open unit and still loads
band 0 (7 to 12 fF a plate; with that capacitance removed by hand the ring ran at 911 MHz), and
lanes running the whole block width added about 10 fF between complementary nodes. Six layout
changes, each judged by the ``ring_drawn`` bench at ss, raised it step by step.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Change
     - Band 0 at mid-rail, ss (MHz)
   * - lanes across two columns, one switch block a bank
     - 779.3
   * - a switch and keeper beside each unit, short plate-to-switch wire
     - 791.8
   * - bottom plates on the node, short met4 straps to the switch-side islands
     - 820.3
   * - supply lines clear of the node lines, straps apart, 1.5 um between banks, lanes raised
     - 827.5
   * - grounded shields at the channel ends removed
     - 831.5
   * - input pair below the tail, next to the lanes
     - 834.4 (kept)
   * - lane pitch 1.0 um instead of 1.2 um
     - 834.6 (not kept)

The bottom plate's capacitance to the substrate now loads the node in every band, and the
schematic's MIMs were turned round with it, top plate on the switch side, so that LVS matches.
The shields had loaded the end lanes (p0 and n3) about 2.5 fF more than the rest; without them
the lanes are within about 1.5 fF of one another.

4.2 Bank codes shorted in LVS
-----------------------------

The first LVS run found b0 to b3 joined. The table of gate jumpers was indexed by position, so
the b3 bar reached b0's jumper. It is indexed by bit now.

4.3 Ideal capacitors in the drawn block's schematic
---------------------------------------------------

LVS refuses ideal elements, and the schematic still held the floorplan's wire estimates
(``cw_*``). They were removed when the ring got its layout key, since the extraction now gives
the wire.

4.4 Substrate tap contacts on the switch source
-----------------------------------------------

DRC failed ct.1_b, ct.2 and mcon.2 where a local substrate tap's mcon landed on the switch's
source mcon. The tap has no mcon of its own now, and the source strips carry its li to the rail.

4.5 Undrawn blocks in the analog configuration
----------------------------------------------

The first ``signoff/ring.toml`` listed the v2i and phase buffer, which have no layout, and the
row was then met only on the schematic. The configuration lists the ring alone, and the
``ring_drawn`` bench adds the v2i and buffers from their schematics.

4.6 Hand runs on a stale extraction
-----------------------------------

Hand runs read whichever ``build/extracted/ring.spice`` was written last, so an edited layout
script ran against the old ring until ``make layout`` was run again. Run ``make layout`` after
every change to the script.

4.7 ISF and model bench stopped on the flat extraction
------------------------------------------------------

Once the ring was drawn, the ISF estimate, and with it the whole model bench, failed. The kicked
tail node (``xring.xs0.tail``) and the grouping of noise sources by instance path assumed the
schematic's hierarchy, while Magic's extraction is flat, names the tail ``xs0_tail`` and numbers
its devices finger by finger. ``glostrobe/isf.py`` now reads the ring subcircuit of the netlist it
runs, names each tail from what is there, and groups flat devices by their nets and model. A
device it cannot place stops the run.

4.8 Bank-weight fault no longer reached the simulated ring
----------------------------------------------------------

The planted bank-weight fault patched only ``spice/ring.sp``, and its lines no longer applied
once the MIMs were turned round. The ring is simulated from its layout now, so a schematic swap
alone would not have reached the benches either. The patch swaps the units in the schematic
and in ``layout/ring.py``, and the fault rebuilds the GDS (``make gds``). On a copy, LVS still
matched and band_overlap fell to -10.8 % at ss.

4.9 Selected monitor tap moved its phase by 8.5 ps
--------------------------------------------------

The first 30-sample run of the phases bench gave a mean + 3 sigma of 28.06 ps, over the 25 ps
limit, with ph0 selected by the monitor. At 800 MHz the mux node's capacitance holds the
selected tap's far end near mid-rail, so the 10 kOhm tap acts as a resistor to mid-rail and pulls
ph0 about 8.5 ps early (its duty rises 0.3 %). The real divider on ph0 loads it less than the
dummies load the other phases, which moves ph0 another 1.9 ps. The taps are 40 kOhm now, and
the same seeds give 24.08 ps (``signoff sim signoff/glostrobe.toml phases --corner
tt_025C_1v80`` on commit 56cc251, extracted ring). The divider's 1.9 ps is left as it is.

4.10 Phases bench step
----------------------

The final run of the phases bench uses a 5 ps step, which reads within 0.02 ps of a 2 ps step at
tt and runs about four times faster; a 10 ps step was off by up to 0.06 ps. The final run reads
0.2 to 0.25 % faster than the search's runs at 40 steps a period, so the figure is taken against
its own measured period.

4.11 Ring bench past its time-out on the extraction
---------------------------------------------------

The extracted ring holds each finger as its own device and a capacitor on every net, so the ring
bench's CPU time rose to 504 s at tt and 616 s at ss. In the first whole sign-off run on the
extraction, with other runs sharing the machine, the ring bench at ff had not finished after its
20 minutes, and every ring row at ff went unjudged. The bench's time-out is 40 minutes now.

5 Monitor, flow and faults
==========================

5.1 Kit inverters as phase sources read 1.2 % low
-------------------------------------------------

The first monitor and filter benches drove the phases from kit inv_2 cells. Under the 40 kOhm
tap the inverter's PMOS drooped 52 mV, and its rise of 140 to 150 ps against a fall of 57 to
81 ps put the phase's averaged level 1.2 to 1.5 % of duty below its duty at the VDD/2
crossings, so the monitor bench read error_pct 1.82 % at tt. The product's phase buffers now
drive the benches from ring-like differential pulses. Their own edges still leave the averaged
level 0.5 to 0.9 % below the crossing duty at 800 MHz (mux and filter bench, commit 95d1efc),
which is the largest term of the monitor's error: the monitor bench still read 1.01 and 1.11 %
at tt (seeds 1 and 2, commit c14907b). The ladder's string now sits one unit (one code) lower,
the same in every part, so the reading's half-code window centres the term, and the same bench
reads 0.34 to 0.70 % in the samples run at tt, ss and ff (commit 79abe82; README, section 1).

5.2 Comparator kick through the ladder
--------------------------------------

The first comparator, a bare StrongARM with an 8/1 um pair, met its 3 mV offset sigma with DC
sources but drew 10 to 20 fC from each input as evaluation began. Through the ladder's 9 kOhm at
the middle tap, against the filter's capacitor on the other input, that set the trip point 55 to
133 mV below the tap (one code is 11.6 mV), and the first full reading came out 6 codes high.
Clocked dummies, a weak tail and a discharged-start latch each left 36 mV or more. A
resistor-loaded low-threshold preamplifier, biased while mon_en is high, now takes the latch's
kick on its own outputs. Each input sees about 1 fC, and the offset in place agrees with the
DC-input offset within 0.9 mV at every corner and crossing that was run.

5.3 Comparator hysteresis and its bench
---------------------------------------

The SR latch's gates loaded the StrongARM's nodes with a state-dependent capacitance, which gave
2.5 to 10 mV of hysteresis; inverters now sit between them. The ramp bench also read a false
-9.6 mV offset at ff and 125 C, because the SR latch starts at its midpoint in the operating
point and its first edge was read as a trip. The rising trip is now taken after the first
decision. With the first cut's minimum-length bias switch the comparator leaked 215 nA idle at
ff and 125 C; at 1 um it leaks 5.7 nA.

5.4 Tap tree too slow
---------------------

The ladder's 5-level tree of transmission gates settled to 0.1 mV in 32 ns (28 ns with
low-threshold gates), against the 10 ns between a code change and the decision, because every
tree node stays tied to some tap and hangs about 1 pF on the string. One low-threshold switch a
tap behind a 5-to-32 decoder settles in 8.5 to 15.7 ns, leaving at most 1.81 mV (0.1 % of duty)
10 ns after a step at ss. Resistor heads and bodies move differently over corners, so every
string segment is the same unit.

5.5 Mux gate and averaged levels
--------------------------------

A 1/2 um transmission gate has about 10 kOhm at mid-rail, where the selected tap's far end
sits; at 16/32 um it has 0.42 kOhm. ngspice writes its time points densely at edges, so a plain
average of the samples read 0.2 % of VDD high; every mean is now weighted by time.

5.6 Monitor bench against the co-simulated sequencer
----------------------------------------------------

At ss an adc_bridge on the buffered reference let a rejected analog step move an input time
back, and the Icarus shim stopped on a time reversal. Clock, reset and start now come from a
digital source, and cmp is captured by an XSPICE flip-flop 1 ns before each rising edge. The
bench also copies the top's netlist once a sample, because an edit made during a run paired a
new parent with old cells.

5.7 CPU time of the monitor and phases benches
----------------------------------------------

A monitor sample with a full reading took about 1,900 CPU s at tt (ladder 8 s, offset 33 s,
duty runs 45 s, filter run 149 s, full reading 1,683 s), so 60 samples would have taken 32 CPU
hours against the plan's 80 CPU minutes. The seven unselected phases are now held still, since
their toggling moved the filter output by under 0.004 % of duty, and the full co-simulated
reading runs in sample 1 of each corner only. The phases bench's nominal run steps the select
through all eight phases in 385 CPU s, four times its earlier cost, so the 30 mismatch samples
hold ph0 selected, the worst window at nominal. Its windows take an even count of cycles,
because the divider on ph0 makes spacings 0 and 7 alternate by about 2.5 ps from cycle to cycle.

5.8 Flow hold margin and per-corner timing
------------------------------------------

With a hold margin of 0.1 ns the routed logic kept only 0.094 ns of hold slack, because hold
repair works on placement estimates and routing took the rest; a margin of 0.25 ns leaves
0.245 ns for 33 more cells. The flow's final report gives one worst slack over both corners
loaded together (0.087 ns of hold against 0.094 ns at the fast corner alone), so the flow bench
times each corner by itself with ``flow/corner_sta.tcl``. The repair after the clock tree stops
at 0.161 ns on the feedback counter (RSZ-0062) against its 0.2 ns margin; the routed slack is
0.37 ns.

5.9 Ring-via fault stopped its bench
------------------------------------

In the main configuration the missing via of ``fault_ring_via`` leaves a stage's input gate
open, and the extracted ring does not start. The ring bench stopped with an error at its first
probe, band 0 at the window's top, and a bench that stops catches nothing. It now prints an
upper bound on f_high_mhz when the ring has no whole period there (145.5 MHz at tt with the
fault), so range_high fails, and the other rows fail as not measured.

5.10 Ring bench at the crossings
--------------------------------

The ring bench could take only the signed-off corners, so the drawn ring had not been run at
the crossings. It takes ``--at PROCESS,VDD,TEMP,RES,CAP`` for hand runs now.

5.11 Monitor filter run from a precharged state
-----------------------------------------------

The buffered ph0 sits low for about 2 ns after the run starts, which drained the precharged mux
output by 45 mV and left a 9 mV dip that settled only at the filter's slow mode. The filter run
now selects ph0 at 4 ns. At ngspice's default RELTOL the phase buffer's duty moved by 0.5 %
against a run at 1e-4, and the filter followed it, so every run with the phases toggling takes
RELTOL 1e-4; that costs about 1.2 CPU s for each ns simulated. The ladder's tap moves about
60 uV with ph0's edges, so the check that the ladder and filter runs drew the same devices
compares their operating points, not a sampled tap.

5.12 Loop bench with the monitor in the top
-------------------------------------------

Once the top held the monitor, the loop bench's settling run, which has no top, lost its cmp
source with the first change and ngspice ran out of memory; the source is back in that run
only, and the whole deck reads cmp from the top's comparator. The loop and phases benches list
the monitor's cells, since a bench whose netlist lacks a subcircuit that its top holds fails.

5.13 Monitor's full reading past its time-out
---------------------------------------------

The CI run of commit 78ae6f3 failed its spec check after 6,610 s with all four faults caught;
the part of its output on record does not name the row. On this machine,
`signoff sim signoff/glostrobe.toml monitor` at ff (20 samples) and at tt and ss (2 samples),
run beside a release run, met monitor_error in every composed sample (ff 0.343 to 0.675 %), but
the full readings of sample 1 were still running after 65 minutes of wall time at ff (2,381 CPU
s so far), which had followed about 10 minutes of block figures. With the phase buffer driving
ph0, a full reading costs more than the 1,683 CPU s of section 5.7, and under a whole run's load a
run gets half a core or less, so sample 1 passes the bench's 90-minute time-out and its row
goes unmeasured. The monitor bench's time-out is 240 minutes now. On commit f4a752a sample 1
took 3,131 to 3,932 CPU s at the three corners and 68.7 minutes of wall time with eight runs on
the machine's eight cores; the readings' figures are in README, section 1.

5.14 Time reversal in the co-simulated reading at tt
----------------------------------------------------

In the same `signoff sim` runs, sample 1 at tt finished its full reading but its log held 33
time-reversal errors from the Icarus shim, three at each reference clock edge from 671 ns on,
so the bench failed the run. The clock edges fall in the middle of ph0's source edges, and
ngspice rejected the step that ended on a clock edge after the co-simulator had been run to it;
the shim cannot step back, so the sequencer could see an input twice. A source on its own node
now puts a breakpoint 1 ps before every change that reaches the co-simulator (clock, reset and
start edges, and the captured cmp 10 ps after each capture), so the step that carries a change
is 1 ps long. A 60 ns reading at tt landed on every guard and logged no error, and on commit
f4a752a the full readings of sample 1 at tt, ss and ff finished with no error in their logs.

5.15 Monitor bench past CI's two hours
--------------------------------------

The landing CI of commit c0253ff was stopped at CI's limit of two hours before its sign-off run
ended; the part of its output on record ends at the lock check. The monitor bench alone needed
about 34,000 CPU s under a whole run's load: 57 composed samples of 373 to 496 s each and the
three full readings of sample 1 at 3,131 to 3,932 s each, which start late, since the bench's
runs follow the rows before it, and then ran for over an hour. Every run named in this section
is on the schematic netlists of the monitor and phase-buffer blocks, and the loop's on the
extracted ring with the other blocks schematic. Four causes and their fixes:

- Every deck of a sample built all eight phase buffers, seven dummy dividers and eight
  retiming flops, though only ph0 moved. The decks now build the selected phase alone (buffer,
  divider, flop, tap) and hold the seven others low through their taps; the top's taps moved
  into a `phase_tap` subcircuit, in the same order, so the loop and phases benches draw the same
  mismatch as before (a seeded `.op` of the old and new parents gave 3,062 equal node voltages).
  On this machine, idle, a copy of sample 2's filter deck at tt took 148 s of analysis as it was
  and 77 s with the selected phase alone. ngspice's bypass option would have cut that to 48 s but
  moved the filter's output by up to 0.8 mV, so it is not used.
- The full reading ran the field's 32 settling cycles from an empty filter, 796 ns in all. The
  sequencer's settling count is now a parameter (32 by default, which the product and the flow
  keep); the bench's check reading starts, like the filter run, from every filter node precharged
  to the phase's mean and settles 5 cycles, 256 ns in all, so its first decision falls about as
  long after the select as the filter run's last sampling instant. `make bist` still reads as
  the field does, from an empty filter after 32 cycles.
- The offset, duty and filter runs still built the whole monitor, though their ladder (forced
  or held at one code) and, in the duty and filter runs, their comparator (held in reset) never
  moved, and the ladder's tap tree and string are most of the monitor's devices. Those runs now
  build a part of the monitor cut from the top's own monitor subcircuit: less the ladder for
  the offset run, less the comparator and ladder for the duty and filter runs. The monitor draws
  its blocks in the order mux, filter, comparator, ladder, so a part that drops blocks from the
  end draws the same mismatch for those it keeps. The filter run loses the comparator's gate on
  its output, which carries the filter's output capacitor, and its check that the tap equals
  the ladder run's, since it has no tap; the decks' device order is held by tests instead. The
  ladder run and the check reading build the whole monitor.
- The loop bench's whole transistor decks (its two open-loop runs, the twenty-cycle run and
  `make loop`) built the top with the whole monitor idle, and its ladder and comparator were
  2,400 of the deck's 8,549 equations; the loop runs at tt took about 50 minutes of wall time in
  the CI run of 6e348e8, which was stopped after 65 minutes. Those decks now take a top cut from
  the product's own, its monitor replaced by the mux and filter part (6,136 equations): the
  idle comparator and ladder touch no phase, and the taps still see the mux. Their supply joins
  the loop's power from an `.op` of the whole monitor held idle (nothing selected, ladder and
  comparator powered down, the taps' far ends at VDD/2), printed as `monitor_idle_uw`: 0.001 uW
  at tt in a hand run, far below the 1.2 uW given before for the idle blocks. In the `.ci/run` of
  d837380 it gave 0.0011 uW at ff and 18.69 uW at ss (125 C), where the power at N = 16 came to
  8.573 mW against 8.554 mW in the release run of 79abe82 with the monitor in the transient; the
  power row is judged at tt. The logic's cmp input is held low by a source, as the idle
  comparator holds it.

Before the parts of the third fix, a hand run of the bench at tt with seed 1 (`benches/monitor.py
--corner tt --seed 1`, idle machine) took 779 CPU s in all: ladder 11 s, offset 62 s, duty runs 19 s each, filter run 112 s
and the check reading 560 s (26,117 time points); its reading read code 15, equal to its
composition, 0.300 % below the measured duty. These samples draw other mismatch values than the
earlier decks, so their figures are new samples, not reruns.

`signoff sim signoff/glostrobe.toml monitor --corner tt_025C_1v80,ss_125C_1v71,ff_n40C_1v89
--samples 2` on those decks, beside the logic and flow benches, finished its six runs in 21
minutes of wall time with no error in their logs: samples without the reading took 170 to 214
CPU s, sample 1 took 766, 723 and 898 CPU s at tt, ss and ff, and every check reading read code
15, equal to its composition, 0.300, 0.219 and 0.243 % below the measured duty.

With the monitor's parts and the loop's top, `signoff sim signoff/glostrobe.toml monitor
--corner tt_025C_1v80,ss_125C_1v71,ff_n40C_1v89 --samples 2` gave the same ladder and offset
figures as the decks before for the same seeds, samples without the reading in 33 to 58 CPU s
and sample 1 in 505, 480 and 598 CPU s at tt, ss and ff; every check reading read code 15, equal
to its composition. `signoff sim signoff/glostrobe.toml loop --corner tt_025C_1v80` at N = 16
printed the same open-loop, settling, count, spur, duty, power (10.26 mW) and correction figures
as the CI run of 6e348e8, with the twenty-cycle run in 721 CPU s.

5.16 Model bench at its time-out
--------------------------------

The `.ci/run` of commit d837380 on a fresh clone with an empty HOME ended its spec check after
4,833 s with 25 of 29 items passed: the model bench at ff had not finished after its 30-minute
time-out, so bandwidth_min, bandwidth_max, peaking and random_jitter had no ff value; every
other item passed or stood on the pending list. Under that run's load the model bench took 29.6
and 27.2 minutes of wall time at tt and ss, and in the stopped run of 6e348e8 29.4 and 27.5, so
each run sat at the edge of the time-out; the first minutes of the d837380 run also shared the
machine with a `signoff sim` of the loop started before it. The model bench's time-out is 60
minutes now; its circuits and rows are unchanged.

6 Sign-off time
===============

6.1 Order in which the spec check starts its runs
-------------------------------------------------

signoff starts the spec check's runs in the order of the rows that need them, the locked limits
first and the project's own rows after, with each row's corners, conditions and samples in turn,
on as many workers as the machine has cores. This was read from signoff's configuration reader
and its spec check, not from a run's logs. The ring, model and loop rows come first, then the
phases samples, the monitor samples, the logic and the flow, so the flow always starts last and
the project's own rows cannot move a run earlier. The lever is the length of the loop and model
runs, not their order.

6.2 Cuts tried and their figures
--------------------------------

Each figure below is from one hand run at tt on the extracted ring with the other blocks from
their schematics, on a machine shared with the other runs named here.

The ring bench (`python3 benches/ring.py --corner tt`, commit e74333e) took 263 CPU s and 2 min
37 s of wall time on its two workers, with every figure of the tt column in README section 1.
The band-0 hard-start creep run (302 ns at 120 steps a period) took about 104 s of it, and the
tuning of all 16 bands about one minute. Its cost in CI's run, 776 to 1,268 CPU s, comes from the
run's load, not from the bench.

Fitting only the bands near each N's target (every band at mid-rail, five points for the nearest
band and its neighbours) cut the model bench at tt to 389 CPU s and 3.5 minutes of wall time, and
gave bandwidth 2.814 to 3.016 MHz and peaking 0.877 dB (2.802, 3.019 and 0.879 before), but a
lock time of 8.677 us at N = 14 against 7.397 us at worst before, so it was reverted. Its causes
and the form that landed are in 6.4. The ISF's shared clean run failed on a vector saved twice in
that run, and the form that landed is in 6.3.

The loop bench with the lock band's fit and five cycles after the step in place of ten took about
600 to 700 CPU s at tt and N = 16, against 1,872 to 2,304 in CI's run. The model's difference
from the transistor run peaked at cycle 3 (2.96 %), but it grew again to 1.74 % by cycle 10, so
five cycles were not shown to hold at the other corners and N = 10. The settling run spends about
27,000 of its 69,950 points on the 100 ps maximum step through quiet stretches. A 500 ps step
moved phase_err from 10.6 to 31.1 ps. Neither cut landed in that form. The transistor run keeps
ten cycles after the step, over which design review R3-3 judges the model's agreement, and the
settling run's cut that landed is in 6.6.

The phases bench's mismatch samples now run at the nominal tt lock point, band 2 at 0.87774 V, from
a table written by `make phases_lock`, and each fails where its own frequency lies more than 9 %
from 800 MHz. Seed 1 took 31.2 CPU s against 72.5 with its own search, and its spacing error read
16.32 ps against 16.49. Twelve seeds spread the frequency at that point by about 2.2 % (sigma).

In the landing CI of those commits two of the 30 samples gave no figure. They ran 3 % slow, and
a window of six nominal periods held too few whole cycles. A sample's window is now six periods
at the slowest frequency that its check accepts. `signoff run signoff/glostrobe.toml --only spec
--items phase_spacing` on a fresh clone of commit 491cf2d then gave 24.01 ps (mean + 3 sigma of 30
samples, at most 25) against 23.71 ps with each sample's own search, in 344 s of wall time.

6.3 Shared clean run of the ISF
-------------------------------

The random-jitter estimate now takes one clean run for its three kicked nodes. Every transient
deck carries the kick sources of p0, the tail and the mirror node tg, each on its own schedule
and at zero height except the kicked node's, so all runs share their time breakpoints. A kicked
run stops after its own last kick's tail and the clean run after the longest. The kicks at tg
sit two periods apart in place of five, and p0 and the tail keep three. The transient runs so
last 427 periods in place of 816, in four runs in place of six. In the runs below, every kicked
run's edges before its first kick equal those of its clean run to the last digit written.

Kicks two periods apart at p0 and the tail were tried first and moved the mean ISF of both by
18 %. The kicks step by 1/32 of the target period while the ring runs at 802.1 MHz, so the 32
kicks span 1.14 cycles at two periods apart against 1.22 at three, and the mean over the kicks
counts a different overlap twice. Interpolated over one whole cycle, the two spacings agreed
within 1.2 % at both nodes. The bench's figures are means over the kicks, so p0 and the tail
keep three periods.

The table below gives the estimates of `python3 benches/isf.py --corner tt` after `make
build/extracted/ring.spice`, at N = 16 on the ring from its flat extraction, with CPU seconds as
the bench prints them and user plus system time from `/usr/bin/time`. The before column ran at
commit 491cf2d, the tried column at ba06d83 and the after column at c68ee48, on a machine
shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Figure
     - Before, 3 / 3 / 5
     - Tried, 2 / 2 / 3
     - After, 3 / 3 / 2
   * - isf_p0_mean_rad_per_fc
     - -0.004671
     - -0.003813 (-18.4 %)
     - -0.004678 (+0.15 %)
   * - isf_p0_rms_rad_per_fc
     - 0.01091
     - 0.01051 (-3.7 %)
     - 0.01092 (+0.10 %)
   * - isf_tail_mean_rad_per_fc
     - -0.002013
     - -0.001633 (-18.9 %)
     - -0.002014 (+0.08 %)
   * - isf_tail_rms_rad_per_fc
     - 0.005161
     - 0.004965 (-3.8 %)
     - 0.005157 (-0.07 %)
   * - isf_tg_mean_rad_per_fc
     - 0.002462
     - 0.002459 (-0.12 %)
     - 0.002460 (-0.09 %)
   * - isf_tg_rms_rad_per_fc
     - 0.002462
     - 0.002459 (-0.11 %)
     - 0.002461 (-0.04 %)
   * - rj_ps
     - 9.546
     - 9.542 (-0.04 %)
     - 9.541 (-0.05 %)
   * - cpu_tuning_s
     - 98.0
     - 107.4
     - 82.5
   * - cpu_s
     - 583.6
     - 383.9
     - 309.5
   * - user plus system time (s)
     - 586.8
     - 386.9
     - 312.8
   * - wall time (min:s)
     - 5:05
     - 3:20
     - 2:46

The spacing heads each column for p0, the tail and tg in periods. The six transient runs of
the before column took 477.0 CPU s by their ngspice logs and the four of the after column 216.6.
A further run with `--linearity` at c68ee48 printed the same figures of the after column and
linearity_2x_pct = 4.77 in 397.5 CPU s. The model bench calls the same estimate, and its own
time was not measured here.

6.4 Model fit cut to the bands it uses
--------------------------------------

The model's fit now runs every band at mid-rail and only the lock band of each N and its two
neighbours over the whole window (bands 1 to 7 at tt). Every other band takes the shape of the
nearest tuned band's curve, scaled to its own mid-rail frequency. Band search holds vctrl at
mid-rail, so it reads those bands only there. The loop bench fits the same way for its own N
alone.

The first form of this cut, tried in 6.2, moved the lock time at N = 14 from 6.977 to 8.677 us.
Two causes were found. The model was handed only the tuned bands, so band search met bands with
no curve. With every band filled in, the lock time still moved to 8.697 us, because the tuned
points came from runs sized from the probes of other bands, and a 0.16 % change of the lock
band's gain moved the lock detector's count by one window. Each point now runs with the step and
length that it takes in the whole grid's run, from the same two probes, so it reads exactly as
before.

The table below compares `python3 benches/model.py --corner tt` on the extracted ring before the
cut (commit 491cf2d) and after both this cut and the ISF's shared clean run of 6.3 (commit
403e4bc), each on two workers on a machine shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Before
     - After
   * - bw_min_mhz, bw_max_mhz
     - 2.802, 3.019
     - 2.802, 3.019
   * - peaking_db
     - 0.879
     - 0.879
   * - lock_time_us at N = 10, 12, 14, 16
     - 7.397, 7.237, 6.977, 6.837
     - 7.397, 7.237, 6.977, 6.837
   * - rj_ps (estimate)
     - 10.16
     - 10.19
   * - user time (s)
     - 795
     - 408
   * - wall time (min:s)
     - 9:23
     - 3:47

Every other printed figure of the fit (filter, pump, divider, each N's band, vctrl and gain) is
the same to the digits printed. The fit cut alone (commit ffe57f7) gave every figure of the
before column, rj_ps included, in 580 s of user time.

6.5 Undershoot beyond the model (design review R4-6)
----------------------------------------------------

The loop bench's settling run at tt and N = 16 was run twice by hand on commit 403e4bc, once
with the bench's 0.5 ns reference step and once with a 0.1 ns step, everything else equal
(the bench's own fit, presets and logic, behavioural oscillator). Its detector, pump, filter and
hold source are schematics, and the oscillator is fitted to the extracted ring. The phase error after the loop
closed reached -82.5 ps after the 506.1 ps step and -45.7 ps after the 105.9 ps step, so the
undershoot reads 16.3 % and 43.1 % of the step. A linear loop would give the same share for both.

The difference of the two trajectories, divided by the difference of their steps, is the part
that scales with the step. It undershoots by 10.0 % at cycle 13, which is the linear loop of the
fitted figures. The rest, about -35 to -45 ps from cycle 8 to cycle 20 in both runs, does not
depend on the step. It decays over about 3 us, the slow mode of the filter's zero, towards the
static offset of -8 ps. So the extra undershoot is not a large-signal effect of the 0.5 ns step.
It is a disturbance of the filter's large capacitor when the loop closes, about 1.3 mV at the
bench's rate of 30 ps of tail a millivolt, which the model does not hold. Charge from the hold
source's release and the detector's first pulse after enable are the two candidates, and neither
has been isolated yet.

The whole transistor settling run with the logic (`make loop CORNER=tt NDIV=16` on commit
e9e353c, 3,663 CPU s) closes with a 147.3 ps error and reaches -112.3 ps at cycle 11, where the
model started from its state reaches -50.7 ps, 13.56 % of the 0.5 ns step over the whole run.
Its transistor loop falls from 147 ps to -4 ps in three cycles where the model needs five, the
same sign and size of disturbance at closing as in the settling runs, so the cause is listed
with these runs and stays open (``model_large_signal``).

6.6 Time points of the loop bench's settling run
------------------------------------------------

The figures in this section are schematic figures with the extracted ring, at tt and N = 16
unless N = 10 is named, from ``python3 benches/loop.py --corner tt --ndiv N`` and from copies of
that run's settling deck run alone by ``ngspice -b settle.sp``. The first bench run used the
fit's two workers and the others ``--jobs 1``, which changes no figure. CPU seconds are from
``/usr/bin/time`` or the bench's own report on a machine shared with other runs, so they move
with its load by up to a third. The time-point counts do not.

On commit e9e353c the settling run took 69,922 time points, of which its waves keep 57,370. In
each 20 ns reference cycle about 90 points fall in the 2 ns around the rising reference and
feedback edges and about 90 around the falling edges. The 16 ns between take about 160 points,
all on the 100 ps maximum step, so 27,063 steps of the run cover 2.71 of its 3.42 us.

With the maximum step at 500 ps the phase error of the last 20 cycles scattered over 54 ps from
cycle to cycle, against 8.9 ps at 100 ps. The waves showed why. Before a rising feedback edge
the solver took one step of 321 ps across the behavioural divider's edge, so the buffer behind
it switched within a single step. The divider is an ideal source, and the buffer's gate charge
of about 3 fC (1.73 fF in the kit's tt timing library) lies under ngspice's chgtol of 10 fC, so
no charge the step control weighs followed the edge. The same fault accounts for part of the
scatter at 100 ps, and so of phase_err, which is the peak of the 20 cycles.

The settling deck now differs in three points, all outside the circuit.

1. The phase node starts at zero, and its start (-6.08 cycles at N = 16) sits in the parameter
   ``phase_start`` of the feedback source. The relative tolerance of 1e-3 on a node six cycles
   out is 7.6 ps at 800 MHz, and from zero the node stays under half a cycle.
2. A 1 pF capacitor sits on the feedback source. It changes no node voltage, and its charge
   makes the step control take 50 to 75 ps steps through the edge.
3. The maximum step is 500 ps. A step of 1 ns saved only 724 more points and moved lock_cycle
   from 68 to 110.

The settling deck of the e9e353c run was rerun alone with each change, as the table below
gives. The spread is the largest less the smallest phase error of the last 20 cycles.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 8 10 10

   * - Settling deck
     - phase_err_ps
     - phase_mean_ps
     - vctrl_end
     - lock_cycle
     - spread (ps)
     - time points
     - CPU s
   * - as on e9e353c, 100 ps
     - 13.11
     - -8.338
     - 0.87559
     - 68
     - 8.88
     - 69,922
     - 195.3
   * - phase_start, 500 ps
     - 39.40
     - -7.249
     - 0.87571
     - 68
     - 53.74
     - 49,138
     - 180.0
   * - phase_start, 100 ps
     - 11.67
     - -8.808
     - 0.87558
     - 68
     - 7.51
     - 69,981
     - 215.6
   * - phase_start and capacitor, 100 ps
     - 10.06
     - -8.421
     - 0.87558
     - 68
     - 4.43
     - 71,811
     - 195.5
   * - phase_start and capacitor, 500 ps
     - 10.16
     - -7.881
     - 0.87565
     - 68
     - 4.46
     - 51,973
     - 177.6
   * - phase_start and capacitor, 1 ns
     - 10.34
     - -8.516
     - 0.87565
     - 110
     - 3.89
     - 51,249
     - 189.7
   * - phase_start and capacitor, 20 ps
     - 7.96
     - -7.858
     - 0.87553
     - 68
     - 0.18
     - 180,988
     - 477.8
   * - phase_start and capacitor, 500 ps, chgtol 1e-16
     - 9.30
     - -9.039
     - 0.87568
     - 68
     - 0.43
     - 193,458
     - 484.5

The run on a 20 ps maximum step settles to -7.8 to -8.0 ps over the last 20 cycles, so the
scatter is the solver's and not the loop's. With the capacitor and the 500 ps step the mean lies
within 0.03 ps of it, and phase_err 2.2 ps above it against 5.2 ps for the deck of e9e353c. The
remaining spread of about 4.5 ps was not traced. A chgtol of 1e-16 takes the spread out but costs
3.7 times the points and moves the mean by 1.2 ps. ``.options trtol=1`` changed not one time
point. Run alone one after the other on one core, the settling decks of the e9e353c and c26adcc
bench runs at N = 16 took 195.3 and 163.5 CPU s, 16 % less for 26 % fewer points.

The bench figures before and after are given in the table below. The first column is CI's run
of commit 4daabe1 on the same netlists, the second the e9e353c run, and the third the run of
commit c26adcc. The whole-bench CPU seconds include the model fit, the open-loop runs and the
offset runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 4daabe1 (CI)
     - e9e353c
     - c26adcc
   * - phase_err_ps, N = 16
     - 12.04
     - 13.11
     - 10.62
   * - phase_mean_ps, N = 16
     -
     - -8.338
     - -8.358
   * - step_ps, N = 16
     -
     - 502.9
     - 504.0
   * - vctrl_end, N = 16
     -
     - 0.8756
     - 0.8756
   * - lock_cycle, N = 16
     - 68
     - 68
     - 68
   * - settling run time points, N = 16
     - 64,546 to 70,419 over CI's runs
     - 69,922
     - 51,884
   * - settling run CPU s, N = 16
     - 442 to 569 over CI's runs
     - 258.8
     - 150.3
   * - model_err_pct, N = 16
     - 2.815
     - 2.956
     - 2.956
   * - spur_dbc, N = 16
     - -67.63
     - -67.62
     - -67.62
   * - duty_min_pct and duty_max_pct, N = 16
     - 50.34 and 50.46
     - 50.34 and 50.46
     - 50.34 and 50.46
   * - power_mw, N = 16
     - 10.26
     - 10.26
     - 10.26
   * - count_err and correction_ok, N = 16
     - 0 and 1
     - 0 and 1
     - 0 and 1
   * - bench CPU s, N = 16
     - 1,872 to 2,304 over CI's runs
     - 839.2
     - 680.7
   * - phase_err_ps, N = 10
     - 23.38
     - 24.62
     - 22.85
   * - phase_mean_ps, N = 10
     -
     - -20.33
     - -19.81
   * - vctrl_end, N = 10
     -
     - 0.8064
     - 0.8065
   * - lock_cycle, N = 10
     - 68
     - 68
     - 68
   * - settling run time points, N = 10
     -
     - 70,501
     - 52,444
   * - settling run CPU s, N = 10
     -
     - 188.3
     - 154.6
   * - model_err_pct, N = 10
     -
     - 2.989
     - 2.989
   * - spur_dbc, N = 10
     -
     - -73.98
     - -73.98
   * - duty_min_pct and duty_max_pct, N = 10
     - 50.2 and 50.27
     - 50.2 and 50.27
     - 50.2 and 50.27
   * - power_mw, N = 10
     -
     - 9.215
     - 9.215
   * - count_err and correction_ok, N = 10
     - 0 and 1
     - 0 and 1
     - 0 and 1
   * - bench CPU s, N = 10
     -
     - 683.7
     - 642.3

6.7 Sign-off time after the cuts
--------------------------------

`.ci/run` on a fresh clone of commit d8a73ad with an empty HOME and CI=true ended SIGNOFF PASS
on both configurations in 33 min 44 s of wall time on the 8-core machine, by `/usr/bin/time`
(exit 0). Its spec check passed 29 of 29 items in 1,552 s and its faults check 4 of 4 in 453 s,
against 4,848 s and 1,425 s in the run of commit 4daabe1 that the sign-off issue measured. Its
clone had no ../shared beside it, so its lock check was not applicable. Nothing else ran on the
machine during it.

The table below is taken from that run's folders. The wall time of a run is from its command's
start to the end of its log, and its CPU time is what the bench prints (`cpu_s`, the simulator's
child processes). The model, logic and flow benches print no CPU time, so only their wall time
is given. Every figure was taken under the whole run's load, which roughly doubles a bench's CPU
time against an idle machine (the loop bench at tt and N = 16 took 681 CPU s alone, 759 here).

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 16 16 16

   * - Bench
     - Run kind
     - Runs
     - Wall time a run (min)
     - CPU a run (s)
     - Started and ended (min)
   * - loop
     - whole bench, N = 10 and 16
     - 6
     - 11.4 to 15.8
     - 679 to 988
     - 0.0 to 22.5
   * - loop
     - its settling run
     - 6
     -
     - 154 to 212
     -
   * - loop
     - its twenty transistor cycles
     - 6
     -
     - 265 to 449
     -
   * - model
     - whole bench
     - 3
     - 6.4 to 7.3
     - 422 at tt for the ISF's four transients
     - 0.0 to 7.3
   * - ring
     - whole bench
     - 3
     - 5.0 to 7.2
     - 279 to 462
     - 0.0 to 7.2
   * - phases
     - mismatch sample at tt
     - 30
     - 0.4 to 0.8
     - 26 to 46
     - 7.2 to 16.0
   * - phases
     - nominal run
     - 3
     - 3.8 to 4.8
     - 228 to 288
     - 15.5 to 20.8
   * - monitor
     - sample without the reading
     - 57
     - 0.2 to 0.4
     - 12 to 24
     - 16.4 to 22.7
   * - monitor
     - sample 1 with the check reading
     - 3
     - 2.6 to 3.6
     - 156 to 214
     - 16.0 to 24.1
   * - logic
     - bench and reset test
     - 1
     - 0.4
     -
     - 22.5 to 22.8
   * - flow
     - OpenROAD flow and its reports
     - 1
     - 3.3
     -
     - 22.6 to 25.9

The faults check reran, at every corner, the bench of the row that each fault names:
fault_bank_weights three ring runs (2.8 to 4.0 minutes and 253 to 390 CPU s each),
fault_filter_unit three model runs (3.3 to 4.2 minutes each), fault_ring_via three ring runs that
stop within 0.3 minutes on the ring that does not start, and fault_band_decision one logic run
(0.8 minutes). They ran side by side from 25.9 to 33.4 minutes.

The loop runs no longer set the end of the spec check. The flow, last in the rows' order, started
at 22.6 minutes and ended the check at 25.9. In the run of 4daabe1 the last loop run ended 69
minutes into the check.

The following table compares the figures of this run with those of README section 1, which come
from the release run of commit 79abe82 and the `.ci/run` of commit d837380 on the same netlists.
Ring, phases and loop figures are from the extracted ring with the other blocks' schematics, the
monitor's from its schematics, and bandwidth, peaking, lock time and jitter from the model fitted
on them, the jitter an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before (tt, ss, ff)
     - After (tt, ss, ff)
   * - ring rows, creep, kick_offset, drift_margin
     - as README section 1
     - the same to every digit printed
   * - bandwidth_min, bandwidth_max (MHz)
     - 2.802 to 3.019, 2.06 to 2.35, 2.996 to 3.241
     - the same
   * - peaking (dB), lock_time (us)
     - 0.879, 0.87, 1.06; 7.397, 8.257, 7.237
     - the same
   * - random_jitter, estimate (ps)
     - 10.16, 11.97, 8.366
     - 10.19, 11.98, 8.391
   * - phase error, N = 16 (ps), settling run
     - 12.04, 22.3, 15.64
     - 9.791, 22.1, 15.76
   * - phase error, N = 10 (ps), settling run
     - 23.38, 19.86, 24.19
     - 21.88, 21.25, 22.52
   * - lock_cycle, N = 16 and N = 10
     - 68, 67, 69 and 68, 67, 68
     - the same
   * - model_agreement, N = 16 (%)
     - 2.815, 3.819, 3.825
     - 2.809, 3.841, 3.822
   * - spur, duty, power, count_err, correction_ok
     - as README section 1
     - the same to every digit printed
   * - phase_spacing_corners (ps)
     - 3.488, 4.012, 3.045
     - the same
   * - phase_spacing, mean + 3 sigma of 30 samples at tt (ps)
     - 23.71
     - 24.01
   * - monitor_error, mean + 3 sigma of 20 samples (%)
     - 0.867, 0.736, 0.863
     - the same
   * - logic and flow rows
     - 0 failures, 23 cases; 0, 0.3716, 0.2452 ns, 5 %
     - the same

The settling run's phase error moves by up to 2.3 ps, within the 4.5 ps spread that its last 20
cycles show run to run with the 500 ps step and the 8.9 ps with the old 100 ps step (6.6). The
spacing's 3 sigma moved by 0.3 ps, as the samples now run at the nominal lock point in place of
their own, with the same seeds. The jitter estimate moved by 0.3 % with the ISF's spacing (6.3).
Every other figure is unchanged.

6.8 Crossings bench
-------------------

The crossings bench runs the ring's tuning of all 16 bands over the window and the drift reruns
of the ring bench at crossings C and D, on the extraction, with the ring bench's own preparation
and drift code. It leaves out the creep runs, which no crossing row reads. Under signoff it runs
once, as a bench with no corners, and took 142 s of wall time in `signoff run
signoff/glostrobe.toml --only spec --items crossing_drift_c` on the working tree committed as 56b77c1,
and 261 CPU s alone by hand. Its figures equal those of the ring bench's hand runs at C and D in
section 3 (overlap 1.786 % at C, drift margin -1.447 % at C and -0.7372 % at D). The ring's
second cut, which the three failing rows wait for, is not drawn yet.

`.ci/run` on a fresh clone of commit 56b77c1, with the crossings bench, ended SIGNOFF PASS on the
ring and SIGNOFF OPEN on glostrobe (exit 0) in 35 min 50 s of wall time on the 8-core machine, by
`/usr/bin/time`. Its spec check passed 30 of 33 items in 1,682 s, the three others being the
crossing rows in `signoff/pending`, and its faults check 4 of 4 in 446 s. The crossings bench
started after the flow, under the project's own rows, and took 2.7 minutes and 302 CPU s. Every
other item printed the same figure as in the run of commit d8a73ad.


7 Ring and bias, second cut
===========================

7.1 Ring bank and channels
--------------------------

The bank on each node is now 18.0, 33.5, 64.9 and 128 fF drawn (units of 3.0, 4.095, 5.695 and
7.985 um), about 80 % of the first cut's 18.7, 38.2, 79.1 and 161 fF. The v2i's control share
(``xv``, ``xrv``) and every channel length are unchanged. All figures in this section come from
the extracted ring.

Range bounds the bank at 80 %, not half. The review's estimate took the ratio of the window's
ends at tt (4.9). The bound that counts is band 15 at mid-rail at ff, which stood at 416.7 MHz on
the first cut against 485 MHz with band 0 at 1399 MHz, a ratio of 3.36 where 2.9 is the least
allowed. The bank could therefore shrink only to about 80 % of its capacitance; band 15 at ff now
reads 479.6 MHz. Band 0 at mid-rail at ss does not depend on the bank and moved from 832.4 to
838.2 MHz, as the smaller bottom plates load the nodes less.

Uneven steps from the off switches. A least-squares fit of the period against the code on the
first cut's band tables gave unit weights of 1 : 2.10 : 4.43 : 9.05 at tt and 1 : 2.17 : 4.66 :
9.64 at crossing C, so the codes 3 to 4 and 7 to 8 made the coarsest steps (13.2 % between bands
3 and 4 at C, where the overlap was 1.79 %). An open unit keeps about 2.5 fF through its off
switch and keeper, which counts most on the smallest unit, and the MIM's edge term shrinks at low
capacitance. A first resize that stepped evenly at tt (2.94, 4.075, 5.72 and 8.075 um) read an
overlap of 4.87 % at C, still between bands 3 and 4. Sized to step evenly at low capacitance, as
at ff and C, the steps at C fall smoothly from 10.0 % to 4.7 % down the bands and the overlap
reads 5.20 %. At high capacitance the weights turn slightly sub-binary (1 : 1.94 : 3.83 : 7.57 at
crossing D), where the overlap is 27 %.

Swapped units overlapped in the fault's layout. The switch rows stand at fixed heights beside their
units, so the smaller units first kept the first cut's bottoms. With the bank-weight fault's units
swapped, the 5.695 um unit then overlapped the smallest one, LVS failed and the extraction stopped,
which would have left ``band_overlap`` unjudged. The units now stack upward from those floors with
a 1 um gap, so a larger unit lifts the ones above it. The product's extraction is unchanged by
this, and the fault's ring bench at tt reads an overlap of 1.082 %.

Longer channels do not fit the speed. With the input pair at 0.3 um, band 0 at mid-rail at ss fell
from 838 to 650.1 MHz, and with the diode and cross-coupled loads at 0.7 um to 475.2 MHz (one hand
run each of band 0 on a redrawn copy), both far under the 824 MHz of DR-02. The input pair and the
loads keep their minimum lengths of 0.15 and 0.35 um, and the tails keep 0.5 um.

Crossing C stays under the design targets. At C the tail node averages 0.20 to 0.24 V (0.12 to
0.15 V at -40 C) under a vtail of 0.72 to 0.78 V, against 0.34 to 0.39 V at tt (band 2 at mid-rail
and at the window's top, hand transients on the first resize), so the tails leave saturation and
band 2 rises only 5.4 % above mid-rail, against 13.7 % at tt. The overlap therefore reads 5.20 %
and the drift margin 1.561 %. The 800 MHz target there takes band 2 at 799.5 MHz, which at -40 C
runs 2.3 % slower and reaches 825.3 MHz at the window's top, so even a band centred on the target
leaves about 1.8 %. A cross-coupled pair of half the width ran faster but cut the overlap at C to
3.23 %. More gain in the control share would raise Kvco at every corner, with bw_max_mhz already
3.353 at ff against 4 (section 1.16), so ``xv`` and ``xrv`` are unchanged. Both C figures meet their rows (3 % and 0), and the miss of the targets is listed in
``signoff/pending`` as ``crossing_ring_margin``. Headroom for the tails at ss and 1.71 V, or less
drift of the tail current over temperature at C, would be needed to reach them.

The table below gives the figures of the second cut on the extraction of commit 958b292, whose
netlist equals that of ad8b665, with the commands that made them and their CPU time from the
benches' own ``cpu_s``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 14 14 38

   * - Corner or crossing
     - Overlap (%)
     - Drift margin (%)
     - Band 0 / 15 at mid-rail (MHz)
     - Range (MHz)
     - Command and CPU time
   * - tt_025C_1v80
     - 18.92
     - 7.223
     - 1065 / 329.7
     - 280.0 to 1200
     - ``make layout`` (``benches/ring.py --corner tt``), 258.8 s
   * - ss_125C_1v71
     - 8.534
     - 12.72
     - 838.2 / 238.8
     - 210.6 to 923.2
     - ``python3 benches/ring.py --corner ss --out build/r_ss``, 210.8 s
   * - ff_n40C_1v89
     - 27.98
     - 3.861
     - 1410 / 479.6
     - 398.5 to 1604
     - ``python3 benches/ring.py --corner ff --out build/r_ff``, 380.0 s
   * - A (ss, 1.71 V, -40 C, high)
     - 21.67
     - 5.179
     - 836.8 / 231.8
     - 186.1 to 947.0
     - ``python3 benches/ring.py --at ss,1.71,-40,high,high --out build/r_a``, 294.5 s
   * - B (ff, 1.71 V, 125 C, low)
     - 11.87
     - 11.30
     - 1242 / 437.4
     - 395.5 to 1352
     - ``python3 benches/ring.py --at ff,1.71,125,low,low --out build/r_b``, 345.5 s
   * - C (ss, 1.71 V, 125 C, low)
     - 5.20
     - 1.561
     - 967.7 / 349.5
     - 319.3 to 1021
     - ``python3 benches/crossings.py --out build/crossings``, 236.9 s for C and D
   * - D (ff, 1.89 V, -40 C, high)
     - 27.08
     - 3.086
     - 1228 / 329.9
     - 267.2 to 1411
     - the same run

``signoff run signoff/ring.toml`` ended SIGNOFF PASS in 24 s of wall time (ring_drawn_high 923.2 MHz
at ss, the via fault caught by LVS). ``make bands`` rewrote the logic bench's band tables in 269 CPU
s, and ``make phases_lock`` moved the nominal lock point at tt from band 2 at 0.87774 V to band 2 at
0.79685 V (800.52 MHz). At that point ``signoff sim signoff/glostrobe.toml phases --corner
tt_025C_1v80`` read phase_spacing 21.14 ps at mean + 3 sigma of 30 samples, against 24.01 ps on
the first cut, and phase_spacing_corners 3.50 ps, in 1,069 CPU s. ``signoff sim
signoff/glostrobe.toml ring --corner ss_125C_1v71`` met all six ring rows with the figures of the
hand run at ss in 219 CPU s, and ``make logic`` on the new band tables passed its 23 cases.

7.2 Start-up
------------

The v2i's offset reaches the offset share through a 250 kOhm low-pass into node naf, about 10 pF
with the offset devices' gates, so it settled to 1 % only 13 to 15 us after the supply ramped,
while band search starts about 0.5 us after reset release. The v2i now has a ``fast`` input. While
it is high, a low-threshold NMOS switch (0.42/0.15) shorts the resistor, and a PMOS copy of half
the 20 uA reference charges na and naf together. The start current enters on the core's side of
the switch, so its off leakage lands on the core's low-impedance node. It stops itself: a copy of
the core's PMOS current against a fifth of the reference lifts node ns and turns the start device
off once the core carries about 4 uA, against 7 to 16 uA over the corners and crossings. The switch
stays closed until ``fast`` falls, so naf leaves with the core's own level. With ``fast`` low the
start branch and the flag carry no current.

The sequencer raises ``fast`` in reset and drops it four cycles before band search, 22 cycles
after reset release (0.43 us). A restart or a re-calibration after loss of lock raises it again
for the start-up cycles, when the start current stays off because the core is already running.

The ``startup`` bench ramps VDD and the 20 uA reference together over 1 us, holds reset for the
datasheet's length, and runs the sequencer in Icarus through ``d_cosim``, its ``fast`` reaching the
v2i through a kit buffer on the ramped supply. The ring's outputs are tied in pairs, so its four
tails load the v2i at the ring's balanced point without oscillating. The bench judges the total
tail current against the ``.op`` of the same deck with ``fast`` low over the longest band search
that the RTL can take, 1,261 cycles (25.22 us) from the search's start. A second short run kicks
the ring in band 15 at the window's bottom with a thousandth of the ring bench's kick (50 aC) and
gives the time to 90 % of its final swing.

The following failures were met.

1. With a minimum-length start device (1/0.15) the three corners passed, but the row read 0.438 %
   at ff, 125 C, 1.89 V and 0.345 % at 1.71 V, both with low resistors and capacitors. Once the
   flag trips, ns sits about 66 mV below VDD, because the flag's 4 uA sink flows through its PMOS,
   and the start device leaked 90 nA into na at that temperature. na stood 2 mV high and the tail
   current 0.45 % high until ``fast`` fell, and naf then carried the residue into band search
   with its 2.5 us time constant. By ``.op`` at that crossing a 1/1 device leaks 1.4 pA against
   92 nA for the 1/0.15 device at the same bias. The start device is now 4/1, and both crossings
   read 0.0107 %.
2. A reset of 1.5 us after the ramp gives 0.336 % at crossing A (ss, -40 C, 1.71 V, high
   resistors and capacitors), where the core settles slowest, and 2.0 us gives 0.0758 %. The
   error at the fall of ``fast`` falls about 25 times each microsecond there, so the datasheet
   states 2.5 us, which gives 0.0237 %.
3. The planted fault ``fast_dropped`` (``fast`` falls at reset release) is not caught by the
   ``bias_error`` row. With it the row reads 0.0126, 0.0524 and 0.0114 % at tt, ss and ff and
   0.0471 % at crossing A, because the 2.5 us reset alone settles the core and the fault takes
   only 0.37 us off the fast start. The design and the reset length were not changed to suit the
   fault. The logic bench's ``fast_through_startup`` case fails under the same patch. The fault
   is listed in ``signoff/pending``.
4. A first scratch deck drove ``fast`` with a behavioural ``pwl(time, ...)``, which ngspice
   extrapolates past its last point, so ``fast`` fell to large negative voltages and dragged naf
   40 mV low. The bench drives ``fast`` from the logic through a kit buffer instead.

Switch leakage was checked by ``.op`` of the v2i with the ring's tails as load, with and without
the fast devices, at ff, 125 C, 1.89 V with low resistors and capacitors. The offset share moved
by 0.0006 % and the tail current by 0.0003 %, against the 0.05 % allowed. At tt, ss and ff the tail
current at the operating point moved by at most 5 parts in a million.

The start-up figures are given in the table below, from `signoff sim signoff/glostrobe.toml
startup --corner CORNER` at the three corners and `python3 benches/startup.py --at
PROCESS,VDD,TEMP,RES,CAP` at the crossings, each on the extracted ring and with the 2.5 us reset,
with CPU seconds by `/usr/bin/time` (user and system), two runs at a time. The fault column was
run the same way on a copy with ``tests/faults/fast_dropped.patch`` applied.

=============================  ==============  ===========  ==============  =====
Case                           bias_error (%)  Ring start   With fault (%)  CPU s
=============================  ==============  ===========  ==============  =====
tt_025C_1v80                   0.0124          8.64 ns      0.0126          77
ss_125C_1v71                   0.0249          13.87 ns     0.0524          71
ff_n40C_1v89                   0.0137          6.35 ns      0.0114          84
A, ss, -40 C, 1.71 V, high     0.0237          13.09 ns     0.0471          80
ff, 125 C, 1.89 V, low         0.0107          8.44 ns      not run         70
ff, 125 C, 1.71 V, low         0.0107          8.95 ns      not run         69
=============================  ==============  ===========  ==============  =====

In every case the tail current lies below its final value at the start of band search and
approaches it from there. The ring's start time comes from an exponential growth out of a tiny
kick, so it moves by a few percent with any change that touches the operating point (8.81 ns at
tt before the start device was lengthened).

With ``fast`` tied low the v2i bench (`python3 -m glostrobe.bench v2i --corner CORNER`) printed the
same tail current, supply current, gain and bias corner at tt and ff as before the change, to its
six printed digits. At ss they moved by at most two units in the sixth digit (317.509 against
317.511 uA of tail current). The logic bench with the new case passed 24
of 24 cases in 24 CPU s. The logic's flow (`python3 benches/flow.py`) with the new port routed
with no violation, 0.4467 ns of setup slack at the slow corner and 0.2448 ns of hold slack at the
fast corner, in 205 s of wall time and 307 CPU s.

7.3 Jitter sources and pump table
---------------------------------

**Dividers and detector as sources.** The jitter estimate now adds the dividers' and the
detector's device noise (``glostrobe/edge_noise.py``). One deck carries a ring-shaped ph0 at the
carrier frequency through div2, div58 at N = 16, the detector and the pump's switches, and the
reference as an ideal clock through a kit buffer and 50 Ohm. A first run finds the feedback
edges, and a second puts the reference edges on them, so the detector sees both edges together as
in lock. Along each edge path the deck takes a bias point at every node's crossing, 16 nodes from
ph0 through div2's qb, div58's output flop, the detector's receiver and flop to dn, and 9 nodes
from ref_clk through the receiver and flop to upb. At each point every net that drives a gate is
held at its value from the transient, and ``.noise`` gives the current into the node. Stack nodes
stay free, so the noise of a stack's lower device reaches the node above it. A noise current i
moves the crossing by i (V/2) / (slope I), where I is the node's charging current at the point
(the held source's current in an ``op``) and V/2 over the slope is the time the node has spent
leaving its rail. The flicker part stays at its offset, and the white floor, which passes the
edge's bandwidth of slope / V, folds into 0 to 25 MHz, as an edge is taken once a reference cycle.
Both paths' edge-time noise is referred to the reference edge and reaches the output through the
closed loop G/(1+G). The reference itself stays noiseless. The model bench prints each source's
jitter and share of the variance.

The first deck saved every held net over the whole run, 72 MB of waves and 200 CPU s at tt. The
probe run now saves fb alone at a 10 ps step, and the edge run keeps its nets from 2 ns before
the last reference edge, which halved the CPU time to about 100 s.

**Shares.** The model bench (``signoff sim signoff/glostrobe.toml model --corner CORNER``) gives
the shares below at N = 16 on the final tree of this section. The v2i's terms at ss come from
``python3 benches/isf.py --corner ss`` (the model's typical stand-in loop at setting 00): xo 3.31
ps, xrf 3.04, xpd 2.69, xcd 1.89, xvo 1.85, xrn 1.62, xro 1.49 and xpo 1.27. At tt the same bench
gives xo 3.19, xrf 2.78, xpd 2.34, xcd 1.79, xvo 1.54, xrn 1.38, xro 1.26 and xpo 1.11. The v2i,
the ring's cells and their tails set about 95 % of the variance at every corner, so the ring's
sizing and the v2i's resistors and offset core are where the rest of the jitter lies.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - ring
     - tail
     - v2i
     - pump
     - filter
     - dividers
     - detector
   * - tt
     - 4.94 ps, 26.0 %
     - 4.93 ps, 25.9 %
     - 6.38 ps, 43.4 %
     - 1.91 ps, 3.9 %
     - 0.75 ps, 0.6 %
     - 0.09 ps, 0.01 %
     - 0.37 ps, 0.14 %
   * - ss
     - 5.55 ps, 28.9 %
     - 4.91 ps, 22.7 %
     - 6.72 ps, 42.5 %
     - 2.36 ps, 5.2 %
     - 0.77 ps, 0.6 %
     - 0.14 ps, 0.02 %
     - 0.43 ps, 0.18 %
   * - ff
     - 3.75 ps, 22.6 %
     - 4.19 ps, 28.3 %
     - 5.24 ps, 44.1 %
     - 1.59 ps, 4.0 %
     - 0.61 ps, 0.6 %
     - 0.08 ps, 0.01 %
     - 0.51 ps, 0.42 %

**v2i mirror.** At the loop's bandwidth the v2i's largest term was xo's flicker. A ``.noise`` of
the four tails' current on the v2i bench put xo's flicker at 2 MHz at twice its thermal noise,
and xpd's below its thermal noise. Doubling the length and width of xpd and xpo left their noise
at 2 MHz unchanged and took the bias corner from 136 to 57 MHz at tt, as the pd node's gate area
grew fourfold, so they keep their size. xo at 1 um and 672 um cut the tail current from 351 to
201 uA at tt, because the diode no longer tracks the tails' 0.5 um channels, and at 1 um and 432
um it restored the current but raised the v2i's gain by 14 %, which would take ff's bandwidth at
N = 14 near 3.9 MHz. xo is now 384 um by 0.75 um. xv keeps its size, as the resistor degenerates
its noise (0.3 ps) and its gate sits on vctrl beside the filter's 1.7 pF. The v2i bench gives the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Tail current a cell, uA
     - Gain, uA/V
     - Bias corner, MHz
   * - tt
     - 351.3 to 348.1
     - 244.4 to 263.3
     - 136.1 to 134.3
   * - ss
     - 317.5 to 317.2
     - 178.3 to 190.3
     - 110.3 to 109.0
   * - ff
     - 419.8 to 409.9
     - 323.0 to 347.8
     - 163.5 to 161.4

The ISF bench at tt moved xo's term from 3.88 to 3.19 ps and its whole estimate from 9.54 to
9.13 ps. The ring draws 13 uA less at tt at mid-rail and the v2i the same, about 0.02 mW less
than the 10.26 mW measured, by the v2i bench's operating point. The loop bench, which prints the
power, was not rerun.

**Pump table by band.** At one N a slower process or a hotter ring needs a faster band, a lower
code, so the register block holds for each N a boundary band, a setting for the bands up to it
and one for the rest. ``python3 -m glostrobe.model PARAMS_TT PARAMS_SS PARAMS_FF`` fills them
from the model benches' ``params.json``. Each corner wants the lowest setting that brings its
loop to the 2.5 MHz bottom of the architecture's target window inside the limits, since a higher
one adds pump noise and peaking. The corners are split by lock band where that serves the most
corners, and the boundary lies halfway between the two sides' nearest bands, so that a ring
redrawn with shifted bands gets new boundaries from its own fits. From the fits at tt, ss and ff
of this tree (``/tmp`` hand fits by ``glostrobe.fit.fit``, 117, 93 and 166 CPU s) the table
reads as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 36

   * - N
     - band at tt, ss, ff
     - bands to boundary
     - above
     - bandwidth at tt, ss, ff in MHz
   * - 10
     - 6, 4, 11
     - 0 to 5, 01
     - 00
     - 3.26, 2.88, 3.56
   * - 12
     - 4, 2, 8
     - none, 00
     - 00
     - 3.30, 2.53, 3.55
   * - 14
     - 3, 1, 6
     - 0 to 2, 01
     - 00
     - 3.21, 3.17, 3.69
   * - 16
     - 2, 0, 5
     - 0 to 1, 01
     - 00
     - 3.06, 2.95, 3.44

At N = 12 ss reaches 2.53 MHz at setting 00, so no band there takes 01. The v2i's higher gain
raised every bandwidth by about 7 %, and ff stays under 3.7 MHz with at most 0.97 dB of
peaking. The logic bench's cases pump_at_boundary and pump_above_boundary lock at N = 16 on a
ladder of bands with band 1 and band 2 at 800 MHz and read PUMP after the search. With the
comparison planted as "below" in place of "up to" the first case failed, reading 00 at band 1.

**rj_margin.** The row holds ``model.rj_ps`` at most 9 ps, the project's target under the
specification's 12 ps. It is not met, and its key stands in ``signoff/pending`` with the best
figures. The attempts are recorded below.

1. xo at 0.75 um and the pump table by band. rj_ps went from 10.19, 11.98 and 8.39 ps (without
   the dividers and the detector) to 9.68 at tt, 10.32 at ss and 7.889 at ff, with them.
2. Setting 10 at ss for N = 16, a hand run of ``isf.rj_ps`` on the ss fit: 3.65 MHz, above the
   3.6 MHz top of the target window, and 9.49 ps. Not taken into the table, and still over 9 ps.

The model bench took 342, 304 and 363 s of wall time at tt, ss and ff on its two workers and
513, 450 and 560 CPU s by ``/usr/bin/time``, of which the divider and detector runs take about
100. The ISF bench took 310 CPU s at tt and 463 at ss, and the hand run of the second attempt 342.

**Attempt 3 (design review R4-2).** It tried two sources that reach the ring's tails within the
loop's band, the bias low-pass resistor and the tails' own flicker. Every figure below is from
this machine, on the tree of commit d7a151c and on that tree with the change named, with CPU
seconds by ``/usr/bin/time`` (user and system).

a. The bias low-pass resistor ``xrf`` is halved to 165 Ohm (8 um wide at the same 2.75 um). Its
   noise reaches the tails unfiltered. The bias pole that it sets with the tails' gates rises by
   about a quarter, not twice, as the mirror's own node takes part. The change is kept. The
   table below gives the model bench's figures (``signoff sim -j 2 signoff/glostrobe.toml model
   --corner CORNER --out FOLDER``), each pair before and after the change.

   .. list-table::
      :header-rows: 1
      :widths: 10 18 18 18 18 18

      * - Corner
        - rj_ps
        - v2i term (ps)
        - Bias pole (MHz)
        - Lock time (us)
        - CPU s
      * - tt
        - 9.894, 9.753
        - 6.524, 6.181
        - 134.6, 167.4
        - 7.497, 7.497
        - 504, 528
      * - ss
        - 10.41, 10.20
        - 6.785, 6.427
        - 109.3, 134.5
        - 8.977, 8.977
        - 458, 441
      * - ff
        - 7.857, 7.680
        - 5.226, 4.954
        - 161.7, 204.7
        - 7.157, 7.157
        - 558, 566

   The tails' term rose slightly with the change, from 5.024 to 5.134 ps at tt, 4.966 to 5.007
   at ss and stayed at 4.18 at ff, and the ring cells' term from 5.063 to 5.112 ps at tt. The
   bandwidths moved by at most 0.011 MHz and the peaking by at most 0.002 dB. The v2i's gain
   is unchanged, and ``python3 -m glostrobe.model`` on the three fits, written to a copy of
   ``rtl/regs.sv``, gave the pump table that the register block holds. The ISF bench
   (``python3 benches/isf.py --corner CORNER``) put the resistor's own term at 1.999 ps at tt
   and 2.167 ps at ss, against the 2.78 and 3.04 ps of the shares above, in 431 and 423 CPU s.

b. The ring's tails at 1 um and 224 um (16 fingers of 14 um), the W/L of the 0.5 um tails, with
   ``xo`` at 1 um and 672 um, three tails as its comment states, so that the mirror matches.
   The taller tail row lifted the loads, banks and rails of every column by 7 um. The first
   drawing failed Magic's latch-up rule LU.2 (N-diffusion within 15 um of a substrate tap) 68
   times at the top of the tail rows, and a substrate tap at each end of every tail row cleared
   it. ``signoff run -j 1 signoff/ring.toml`` then ended SIGNOFF PASS (ring.area_um2 8,497
   against 7,744, ring.wiring_fF 677.6 against 625.7) in 29 s of wall time and 46 CPU s. By the
   v2i bench the tail current rose about 5 % (366.3, 334.1 and 431.3 uA a cell at tt, ss and ff
   against 348.1, 317.2 and 409.9), the gain stayed within 2.5 %, and the bias corner with the
   165 Ohm resistor fell to 87.8, 66.0 and 107.1 MHz.

   The ring bench at ss (``python3 benches/ring.py --corner ss --out build/r_ss`` on one worker,
   235 CPU s) read band 0 at mid-rail at 782.6 MHz, under the 824 MHz of DR-02, and a drift
   margin of -15.42 %, as band 0 at -40 C ran at 628.8 MHz at mid-rail. A 40 ns run of that
   band's deck read the same 782.6 MHz from 8 ns on, so the bench's settling is not the cause.
   In that run the tail node averaged 0.35 V under a vtail of 0.65 V, in saturation, and the
   swing was 0.63 V against 0.57 V in the same deck with the present ring and v2i swapped in
   (862.9 MHz there). Each ring node gained 0.7 fF of wiring (about 2 %), and 25 fF added to
   each tail node of the present ring in that deck slowed band 0 by 1.7 %, so neither accounts
   for the 9 % lost. The cause was not isolated further. Part b is dropped, so the ring's
   netlist, its layout and ``xo`` are unchanged. The ring bench at tt and ff, the crossings
   bench and the model bench were not run on it.

With part a, rj_ps stays over 9 ps at tt and ss. The v2i, the ring's cells and their tails
still hold 94 to 95 % of the variance at tt and ss.

**Lock time at ff.** On the same tree the stretch row lock_time read 8.477 us at ff for N = 10
and 8.157 for N = 12, against 7.24 us before, and 7.997 at ss against 8.26. The bands moved with
the tail current at ff (2.4 % less at mid-rail) and the bandwidths with the gain. Its cause at
ff is not isolated here, and the row's note in ``signoff/pending`` gives the new figures.

The flow (``python3 benches/flow.py``) on this tree ended with 0 route violations, 0.3828 ns of
setup slack at the slow corner and 0.2449 ns of hold slack at the fast one with the 5 % derate,
in 218 s of wall time and 348 CPU s.

7.4 Hold source and monitor at crossing A
-----------------------------------------

Design review R4-5 found two misses at crossing A (ss, -40 C, high resistors and capacitors) at
1.71 V, both from transmission gates that sit near threshold at mid-rail there. Every figure
below is from the schematics by hand runs on this machine, one ngspice run at a time, with CPU
seconds by ``/usr/bin/time``.

**Hold source back to mid-rail in 111 ns.** The source's output stage was not the limit. Probed
in the bench at crossing A at 1.71 V, vctrl slewed from 0.30 VDD to the mid tap's 0.855 V in
about 50 ns, but the amplifier's input node had been pushed about 60 mV above its tap through
the input pair's gate as the tail rose 0.33 V, and vctrl followed it to 0.904 V. The mid tap's
minimum gate (0.5 um NMOS, 1 um PMOS, standard threshold) has both devices at 0.86 V of gate
drive there, the NMOS also raised by its body, so the input node relaxed back through it with a
time constant of about 20 ns. The low and high taps are not affected, since one device of each
of their gates has 0.7 VDD of gate drive. The mid tap's gate is now low-threshold, 2 um
NMOS at 0.15 um and 4 um PMOS at 0.35 um, the least length the kit allows for that PMOS; the
input node overshoots by 10 mV and vctrl returns in 62 ns.

A longer wait in the band search was not chosen. Every count of the search follows a wait, and a
search counts at least six times (four trials and two refinements), so each cycle added to
``WAIT_CYCLES`` adds at least 120 ns to lock time, which at ss already stands at 8.26 us against
the 8 us stretch goal. A stronger output stage would raise the 486 uA drawn while holding and
the off-state leakage of the wider output switches on vctrl. The tap gate carries no current
while holding and does not touch vctrl, and the RTL, the logic bench and the model's lock time
are untouched.

The table below gives the settling of vctrl to 5 mV of its final level after each select edge,
before and after the change, from ``python3 -m glostrobe.bench vhold --corner CORNER`` or ``--at
PROCESS,VDD,TEMP,RES,CAP``, 4.8 to 6.1 CPU s a run. The held levels moved by under 0.001 % of
VDD and the off current by under 0.04 nA, and ``leak_vctrl_na`` (0.0341 nA at ss) did not move.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner or crossing
     - back to mid (ns)
     - mid to 0.7 VDD (ns)
     - mid to 0.3 VDD (ns)
   * - tt_025C_1v80
     - 38.1, now 39.3
     - 46.0, now 46.0
     - 31.4, now 31.8
   * - ss_125C_1v71
     - 60.2, now 60.5
     - 69.7, now 69.5
     - 50.2, now 50.3
   * - ff_n40C_1v89
     - 24.3, now 24.9
     - 30.1, now 30.3
     - 32.4, now 32.8
   * - A at 1.71 V
     - 110.6, now 62.1
     - 67.7, now 68.1
     - 48.2, now 47.9
   * - A at 1.80 V
     - 75.4, now 52.0
     - 57.4, now 57.8
     - 43.0, now 43.2
   * - A at 1.89 V
     - 57.5, now 44.4
     - 50.0, now 50.5
     - 39.4, now 39.0
   * - B (ff, 125 C, 1.71 V, low)
     - 38.4, now 38.9
     - 49.3, now 48.9
     - 30.8, now 31.2
   * - C (ss, 125 C, 1.71 V, low)
     - 40.7, now 41.5
     - 49.0, now 49.3
     - 32.8, now 32.8
   * - D (ff, -40 C, 1.89 V, high)
     - 37.3, now 37.9
     - 44.8, now 44.4
     - 33.5, now 33.8

The longest step is now mid-rail to 0.7 VDD at ss_125C_1v71 and at A, 69.5 and 68.1 ns, which
the search meets when an edge trial moves the select, 10 ns inside the wait.

**Monitor mux at 17.5 kOhm.** The mux's standard gates (16 um NMOS and 32 um PMOS at 0.15 um)
are both near threshold at mid-rail at crossing A; at 1.71 V the selected gate peaked at 17.5 kOhm
near 0.55 VDD, and the mux and filter bench put the filter 1.07 % of VDD below the phase's mean
at 500 MHz and 50 % (1.41 % at 800 MHz and 50 %), where its level lies near that peak. The gates
are now low-threshold with the same widths and finger counts, 16 um NMOS at 0.25 um and 32 um
PMOS at 0.5 um, so every tap end carries the same junction as before, equal on all eight. The
lengths above the minimum cut the off gates' leakage at 125 C.

The table below gives the gates that were tried, from ``mon_filter.resistance`` and
``mon_filter.leakage`` of the mux bench's decks at each corner (about 2 CPU s a corner). The
largest on-resistance is over 0 to VDD; the leakage is the current of the seven off gates with
their phases held at VDD (high) or at 0 (low) and the selected one at mid-rail, at ss_125C_1v71.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Gates (NMOS, PMOS; W/L in um)
     - largest at A (kOhm)
     - largest at tt (kOhm)
     - largest at B (kOhm)
     - leakage high (nA)
     - leakage low (nA)
   * - standard 16/0.15, standard 32/0.15 (before)
     - 17.49
     - 0.659
     - 0.264
     - 101
     - 1.48
   * - low-threshold 16/0.15, standard 32/0.15
     - 6.22
     - 0.368
     - 0.201
     - 101
     - 10.8
   * - low-threshold 16/0.25, standard 32/0.15
     - 4.88
     - 0.410
     - 0.227
     - 101
     - 4.72
   * - low-threshold 8/0.15, low-threshold 16/0.35
     - 1.05
     - 0.481
     - 0.446
     - 889
     - 4.59
   * - low-threshold 16/0.15, low-threshold 32/0.35
     - 0.502
     - 0.237
     - 0.223
     - 1,569
     - 11.7
   * - low-threshold 16/0.25, low-threshold 32/0.35
     - 0.475
     - 0.245
     - 0.239
     - 1,569
     - 5.57
   * - low-threshold 16/0.25, low-threshold 32/0.5 (chosen)
     - 0.847
     - 0.368
     - 0.360
     - 244
     - 5.57

A standard PMOS leaves the gate above 4.8 kOhm at A whatever the NMOS. The high case is
the worst a stopped ring could give: with the ring running, each unselected tap end sits near its
phase's mean, as the selected one does, and the off gates see only the difference of two means.
The monitor bench holds the unselected phases low, so it sees the low case, which moves the
filter by -0.014 % of VDD at ss_125C_1v71 against -0.004 % before. At B the high case reaches
4.5 uA against 2.6 uA before.

The mux and filter bench at crossing A at 1.71 V (``python3 benches/mon_filter.py --at
ss,1.71,-40,high,high``, which takes a hand crossing as the monitor bench does now) gave the
figures in the table below, before and after the change, in 868 and 929 CPU s. The shift is the
filter's level less the phase's time-averaged level; the rest of the error is the phase's edges.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at crossing A, 1.71 V
     - before
     - after
   * - largest on-resistance, at mid-rail (Ohm)
     - 17,490, 2,731
     - 847, 428
   * - shift at 500 MHz and 50 % (% of VDD)
     - -1.070
     - -0.012
   * - shift at 800 MHz and 45, 50, 55 % (% of VDD)
     - -0.094, -1.412, +0.033
     - -0.001, -0.009, -0.008
   * - error against the crossing duty at 800 MHz, worst of 45 to 55 % (%)
     - -2.384
     - -1.039
   * - ripple at 800 MHz (% of VDD)
     - 0.117
     - 0.009
   * - slow mode (ns), settling error after 32 cycles (%)
     - 72.3, 0.055
     - 83.9, 0.023

The monitor's composition was run once at crossing A with nominal devices by ``python3
benches/monitor.py --at ss,1.71,-40,high,high``. With the new gates it gave ``error_pct`` =
0.592 % (filter error -0.891 % of duty, filter drift -1.75 mV over the short run), in 145 CPU s.
The same run with the old gates gave 1.900 %, over the 1.5 % limit, with a filter error of
-2.199 % and a drift of -10.4 mV, in 167 CPU s. In both runs the check reading, aimed at the
middle of the composed code's window, landed within 0.04 % of duty of that code's lower
transition and read code 14, 0.625 and 0.602 % below the bench-measured duty. The composed code
was 15 with the new gates, one above the reading, and 12 with the old ones. The comparator saw
the filter 6.9 to 7.6 mV higher with the new gates at each of the five decisions.

``signoff sim signoff/glostrobe.toml monitor --corner tt_025C_1v80 -j 1`` (20 samples) met
monitor_error at 0.727 % (mean + 3 sigma; samples 0.347 to 0.649 %) against 0.867 % before, in
486 CPU s. The filter error ran from -0.817 to -0.759 % against -0.833 to -0.764 % before, and
sample 1's check reading read code 15, equal to its composition, 0.211 % below the measured
duty. At ss_125C_1v71, where the off gates leak most into the bench's low-held phases, the same
command met it at 0.770 % (samples 0.340 to 0.654 %) against 0.736 % before, in 450 CPU s, with
the filter error from -0.803 to -0.691 % against -0.756 to -0.624 %, and sample 1 read code 15,
equal to its composition, 0.091 % below the measured duty. The samples draw new values for the
mux, whose devices changed model.

Seen from a phase through its tap, a deselected gate loads the tap end with 15.8 fF at tt (16.6
fF at A, 17.2 fF at ss_125C_1v71, 14.5 fF at ff_n40C_1v89) against 18.1 fF before, equal on all
eight by construction (``.ac`` at 100 MHz of the mux alone, tap end and output at mid-rail, under
1 CPU s a corner). The select inverters now drive about 150 fF of PMOS gate against 45 fF.

``signoff sim signoff/glostrobe.toml phases --corner tt_025C_1v80 -j 1`` on the extracted ring
met phase_spacing at 24.029 ps (mean + 3 sigma of 30 samples) against 24.01 ps before, and
phase_spacing_corners at 3.603 ps against 3.488 ps, in 1,028 CPU s. Hand runs of the nominal
case (``python3 benches/phases.py --corner tt``) gave 3.603 ps with the new gates and 3.488 ps
with the old ones, in 151 and 163 CPU s, with the ring's own spacing error 1.215 ps in both, so
the 0.115 ps comes from the mux. In this bench ph0 is selected and carries the filter behind its
tap, so the seven others, whose tap ends lost 2.3 fF each, now differ from it a little more.

Not run with the new gates: the monitor bench at ff_n40C_1v89, the phases bench
at ss and ff, the mux and filter bench at the signed-off corners and at crossings B to D
(only the resistance and leakage decks ran there), and the loop and model benches, which carry
the hold source and the mux but read neither change's figures.

7.5 Phase buffer duty at crossing A
-----------------------------------

The crossings rerun read the phase buffer's duty at 800 MHz at 53.60 to 53.98 % at crossing A
at 1.71 V (ss, -40 C, high resistors and capacitors), over the duty rows' 53 %. Section 3 had run
crossing A at 1.80 V only. On this branch ``python3 -m glostrobe.bench phase_buffer --at
ss,1.71,-40,high,high`` reads 53.55 to 53.87 % in 141 CPU s. Every figure below is from the
schematics by hand runs on this machine, one ngspice run a core, with CPU seconds by
``/usr/bin/time``. The buffer is not mended, and the miss is listed as ``crossing_duty_cold``.

**Cause.** Each output edge is timed by one inverter output alone. The output rises when za falls,
pulled down by the inverter NMOS as o1p rises, and falls when za rises, pulled up by the inverter
PMOS as o1p falls. From the pair's output crossing to za at mid-rail the two edges take 132 and 155
ps at tt but 120 and 215 ps at crossing A at 1.71 V. The pull-up loses its drive at ss, -40 C and
1.71 V, where za reaches mid-rail only once o1p has fallen 0.51 V below the crossing, against 0.23
V above it for the other edge (0.41 and 0.33 V at tt). The pair's outputs cross at 0.95 V there,
0.56 VDD, against 0.87 V, 0.49 VDD, at tt, so the PMOS starts from 0.76 V between source and gate.
The weak latch does not pull za up with zb, which falls in 121 ps on the same edge. The driver's
pull-up slows there too (119 ps against 74 ps for its pull-down, 76 and 62 ps at tt) and takes back
45 of the 95 ps, so the falling output is 50 ps late, 4 % of the 1,257 ps period.

The netlist's comment held that the pair's output common mode and the inverters' threshold
track over corners. They do at the signed-off corners but not at crossing A. From ``.op`` of one
buffer with both inputs at 1.2 V and ``.dc`` of one inverter alone (under 1 CPU s a corner), the
common mode stands 27, 22 and 3 mV above the threshold at tt, ss and ff, -35, 45 and -11 mV at
crossings B, C and D, 97 mV at A at 1.80 V and 127 mV at A at 1.71 V. There the threshold
falls to 0.749 V, 93 mV below tt, while the common mode, one tail NMOS Vgs, rises to 0.876 V.
The comment now says so.

**Attempts.** The changes were first tried in a copy of the bench deck reduced to its 800 MHz
run at the band the bench had found (band 2 at tt, band 0 at A), with the edges inside
``xbuf0`` measured. The copy was a scratch file and is not kept. It reads the bench's figures
for the unchanged buffer, 29 to 36 CPU s a run, 44 runs and 1,394 CPU s in all. The table
below gives the duty range, rise and fall delay and the power of all eight buffers at tt and at
A at 1.71 V, against the unchanged buffer in the first row. The tt column was not run for the
first four changes.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - tt: duty (%), delay (ps), power (mW)
     - A at 1.71 V: duty (%), delay (ps), power (mW)
   * - none
     - 50.36 to 50.52, 339 / 346, 4.760
     - 53.55 to 53.87, 401 / 451, 3.703
   * - latch 3.36 um, all four devices
     - not run
     - 51.44 to 51.78, 482 / 506, 4.752
   * - latch PMOS 3.36 um
     - not run
     - 50.77 to 51.13, 458 / 473, 4.367
   * - latch PMOS 2.5 um
     - not run
     - 51.83 to 52.16, 431 / 460, 4.024
   * - inverter PMOS 6 um
     - not run
     - 52.54 to 52.91, 417 / 455, 3.713
   * - inverter PMOS 8 / 0.3 um
     - 52.87 to 53.09, 430 / 469, 4.957
     - 57.07 to 57.55, 469 / 565, 4.005
   * - inverter PMOS 6 / 0.25 um
     - 52.46 to 52.66, 396 / 429, 4.838
     - 56.25 to 56.65, 442 / 527, 3.908
   * - inverter PMOS low-threshold 2 / 0.35 um
     - 51.93 to 52.10, 360 / 386, 4.955
     - 53.35 to 53.64, 397 / 445, 3.675
   * - inverter PMOS low-threshold 3 / 0.35 um
     - 50.62 to 50.80, 374 / 385, 5.170
     - 52.03 to 52.37, 411 / 443, 3.691
   * - latch PMOS low-threshold 1.68 / 0.35 um
     - 50.31 to 50.47, 348 / 355, 4.914
     - 53.22 to 53.54, 410 / 456, 3.816
   * - latch PMOS low-threshold 2.5 / 0.35 um
     - 49.81 to 49.98, 371 / 373, 5.334
     - 51.33 to 51.66, 445 / 468, 4.214
   * - inverter NMOS 2.5 um
     - 49.52 to 49.69, 350 / 348, 4.795
     - 51.77 to 52.08, 421 / 449, 3.618
   * - inverter NMOS 2.5 um, PMOS 3 um
     - 50.37 to 50.53, 349 / 357, 4.739
     - 52.44 to 52.74, 413 / 449, 3.616
   * - inverter NMOS 2.5 um, driver PMOS 3.6 um
     - 50.33 to 50.47, 345 / 352, 4.842
     - 52.79 to 53.11, 414 / 454, 3.654
   * - driver NMOS low-threshold, same size
     - 49.57 to 49.74, 339 / 337, 4.760
     - 52.77 to 53.09, 401 / 441, 3.701
   * - driver NMOS 2.5 / 0.25 um
     - 49.97 to 50.14, 352 / 356, 4.951
     - 52.88 to 53.21, 415 / 457, 3.838
   * - driver NMOS 1.12 um, PMOS 2.25 um
     - 50.03 to 50.24, 348 / 353, 4.661
     - 52.89 to 53.23, 415 / 458, 3.622
   * - tail 22 um
     - 49.34 to 49.49, 343 / 339, 5.084
     - 51.35 to 51.63, 411 / 433, 3.745
   * - tail 22 um, inverter PMOS 3 um
     - 50.27 to 50.37, 345 / 347, 5.002
     - 52.12 to 52.38, 403 / 435, 3.740
   * - tail 22 um, inverter PMOS 3 um, loads 51.2 um long
     - 50.20 to 50.35, 356 / 361, 4.894
     - 51.91 to 52.18, 421 / 450, 3.629
   * - tail 22 um, inverter PMOS low-threshold 2 / 0.35 um, driver NMOS low-threshold
     - 50.46 to 50.61, 372 / 381, 5.253
     - 51.24 to 51.49, 412 / 433, 3.791

With the tail at 22 um and the inverter PMOS at 3 um the probe also read 49.69 to 49.78 % at
crossing B and 50.00 to 50.07 % at ff, with 6.0 and 5.9 % more power than the unchanged buffer.
Longer inverter PMOS lose drive at every corner. A wider inverter PMOS loads the pair and leaves
za's rise at 213 ps. Every change that moves the duty at A more than at tt costs delay or power
at tt. A wider tail lowers the common mode by 60 to 90 mV and moves A about twice as far as tt,
but the pair's current, 2(VDD - vcm)/R, rises with it, and the power at tt by 6.8 %. A longer
load holds that current but slows the pair. A low-threshold inverter or latch PMOS keeps its
drive cold but is slower at tt. A stronger latch fights the inverters on every edge. Changes
that move tt and A alike, such as the driver's NMOS, leave A's margin to tt unchanged.

The tail at 22 um, the one single sizing change that puts A inside the rows with margin, was run
through the whole bench at every corner in a copy of the tree, as was the unchanged buffer
(``python3 -m glostrobe.bench phase_buffer --corner CORNER`` or ``--at PROCESS,VDD,TEMP,RES,CAP``,
131 to 191 CPU s a run, 16 runs and 2,437 CPU s in all). The table below gives the figures of
the bench's 800 MHz run, whose nearest band ran at 749 to 840 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner or crossing
     - duty (%), unchanged / tail 22 um
     - delay rise / fall (ps), unchanged / tail 22 um
     - power (mW), unchanged / tail 22 um
   * - tt_025C_1v80
     - 50.36 to 50.52 / 49.34 to 49.49
     - 339 / 346, 343 / 339
     - 4.761 / 5.084
   * - ss_125C_1v71
     - 50.68 to 50.90 / 49.32 to 49.49
     - 414 / 426, 417 / 412
     - 4.033 / 4.307
   * - ff_n40C_1v89
     - 49.85 to 49.93 / 49.19 to 49.26
     - 278 / 276, 285 / 274
     - 5.806 / 6.293
   * - A at 1.71 V
     - 53.55 to 53.87 / 51.35 to 51.63
     - 401 / 451, 411 / 433
     - 3.703 / 3.745
   * - A at 1.80 V
     - 51.88 to 52.08 / 50.36 to 50.53
     - 389 / 418, 398 / 407
     - 4.091 / 4.211
   * - B (ff, 125 C, 1.71 V, low)
     - 49.50 to 49.59 / 48.43 to 48.53
     - 320 / 313, 324 / 303
     - 4.854 / 5.340
   * - C (ss, 125 C, 1.71 V, low)
     - 51.79 to 51.99 / 49.98 to 50.12
     - 348 / 374, 354 / 352
     - 4.237 / 4.472
   * - D (ff, -40 C, 1.89 V, high)
     - 49.63 to 49.76 / 49.07 to 49.19
     - 332 / 330, 338 / 328
     - 5.289 / 5.757

It meets the duty at A at 1.71 V with 1.4 % to spare, but it moves tt, ss, ff and crossings B
and D down by 0.6 to 1.4 %, to 48.43 % at B, lengthens every rise delay by 3 to 10 ps and
raises power by 5.5 to 10.0 % at every corner but A (1.1 and 2.9 % there), so it was not taken.
The phases bench was not run, since the buffer's circuit is unchanged.

7.6 Crossings on the second cut
-------------------------------

Each block's shortest bench was rerun once outside CI at the crossings of section 3 on the second
cut: A is ss at -40 C with high resistors and capacitors, at 1.80 V and at 1.71 V, B is ff at
125 C and 1.71 V with low ones, C is ss at 125 C and 1.71 V with low ones, and D is ff at -40 C and
1.89 V with high ones. One run went at a time on each of up to five workers, beside the helpers'
runs. The runs, their commits and their CPU seconds (``/usr/bin/time``, user and system) are
given below.

- pfd, cp, div2, div58, ladder and comparator: ``python3 -m glostrobe.bench BENCH --at ...`` on
  commit 91b63ad, whose netlists and decks of these blocks are those of the second cut. About
  43 to 54 s a run for the detector, 325 to 455 s for the pump, 27 to 36 and 94 to 126 s for the
  dividers, 37 to 56 s for the ladder and 397 to 550 s for the comparator.
- v2i: the same command on commit 1da8fc5, under 1 s a run. vhold: on commit d7a151c, 5 to 6 s.
- phase_buffer: the same command on commit aa01dde (design notes, 7.5), about 140 s a run.
- ring: ``python3 benches/ring.py --at ...`` on commit 1da8fc5 at A (1.71 V) and B, 256 and
  329 s; at C and D the crossings bench of the fresh-clone CI run (section 6.8 gives the bench).
- phases: ``python3 benches/phases.py --at ...`` (nominal devices, the lock point searched at the
  crossing) on commit 21c3b06, which carries the second cut's ring but not the later v2i, mux
  and hold changes, 153 to 201 s.
- mon_filter: ``python3 benches/mon_filter.py --at ...`` on commit d7a151c, 849 to 956 s; the run
  at D was stopped unfinished to leave the machine to the CI run, so D is not run.
- startup: ``python3 benches/startup.py --at ...`` on commit d7a151c, before the bias low-pass
  resistor was halved, 62 to 78 s. The monitor's composition at A at 1.71 V is that of 7.4.

The table below gives the main figures and the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 12 10 58 20

   * - Block
     - Crossing
     - Main figures
     - Outcome
   * - ring (drawn)
     - A
     - at 1.71 V overlap 29.51 %, drift margin 5.981 %, band 0 / 15 at mid-rail 793.8 / 218.0 MHz;
       800 MHz on band 0, 739.3 to 928.3 MHz over the window at 125 C
     - pass
   * - ring (drawn)
     - B
     - overlap 13.23 %, drift margin 7.624 %, band 0 / 15 at mid-rail 1267 / 446.6 MHz
     - pass
   * - ring (drawn)
     - C, D
     - the crossings bench's rows, section 6 of the README; on commit 958b292 overlap 5.20 and
       27.08 %, drift margin 1.561 and 3.086 %
     - pass; C under the 6 % and 2 % design targets, listed (``crossing_ring_margin``)
   * - phases
     - A
     - spacing 4.278 ps and duty 52.02 to 52.22 % at 1.80 V; 4.367 ps and 53.68 to 54.00 % at
       1.71 V
     - duty miss at 1.71 V, listed (``crossing_duty_cold``, 7.5)
   * - phases
     - B, C, D
     - spacing 3.516, 4.610 and 2.650 ps; duty 49.54 to 49.60, 51.79 to 51.97 and 49.62 to 49.71 %
     - pass
   * - phase_buffer
     - A to D
     - duty at 800 MHz 51.88 to 52.08 % (A, 1.80 V), 53.55 to 53.87 % (A, 1.71 V), 49.50 to 49.59,
       51.79 to 51.99 and 49.63 to 49.76 % (B, C, D)
     - miss at A at 1.71 V, listed (``crossing_duty_cold``)
   * - pfd
     - A to D
     - reset delay 315.9 ps at A (362.3 ps at 1.71 V), 243.7, 376.9 and 187.9 ps at B, C and D;
       net charge at zero -0.565 and -0.560 fC at A, +0.889, -1.527 and +1.303 fC at B, C, D;
       gain ratio 1.029 to 1.046
     - miss at C and D, listed (``crossing_pump_charge``)
   * - cp
     - A to D
     - setting 00 up / down 59.7 / 60.5 uA at A (55.9 / 56.7 at 1.71 V), 74.9 / 74.8, 71.7 / 72.2
       and 64.1 / 64.4 uA at B, C, D; largest mismatch over the settings 1.54 to 2.02 %
     - pass
   * - div2, div58
     - A to D
     - ratio 2 at 800 and 1000 MHz; M = 5 to 8 at 400 and 500 MHz
     - pass
   * - v2i
     - A to D
     - tail current 207.8 uA at A (180.6 at 1.71 V), 539.5, 423.1 and 297.4 uA at B, C, D; bias
       corner 178.1 MHz at A (165.8 at 1.71 V), 157.2, 155.9 and 174.5 MHz
     - pass
   * - vhold
     - A to D
     - back to mid-rail in 52.0 ns at A (62.1 ns at 1.71 V), 38.9, 41.5 and 37.9 ns at B, C, D;
       mid to 0.7 VDD at most 68.1 ns
     - pass, inside the 80 ns wait (7.4)
   * - mon_mux, mon_filter
     - A, B, C
     - worst shift of the filter from the phase's mean -0.0110 % at A (-0.0116 % at 1.71 V),
       -0.0044 and -0.0079 % at B and C; worst error against the crossing's duty at 800 MHz
       -0.921 % at A (-1.039 % at 1.71 V), -0.658 and -0.683 %; slow mode 83.5 to 83.9, 62.7 and
       59.3 ns
     - pass; D not run
   * - monitor
     - A
     - composition at 1.71 V, ``error_pct`` 0.592 % (7.4)
     - pass
   * - ladder
     - A to D
     - INL at most 0.060 LSB, string current 62.1 to 77.3 uA, off current at most 59.5 nA (B),
       settled within 20.8 ns
     - pass
   * - comparator
     - A to D
     - offset 0 to 1.80 mV over the bench's levels, memory 2.0, 0.8 and 1.6 mV at B, C and D
       against one 0.4 mV step or less at A; decision at most 1.93 ns (A, 1.71 V)
     - memory listed (``crossing_comparator_memory``)
   * - startup
     - A to D
     - ``bias_error_pct`` 0.0153 % at A (0.0271 % at 1.71 V), 0.0114, 0.0287 and 0.0157 % at B, C,
       D; the ring starts in band 15 in 11.75 ns at A (12.67 ns at 1.71 V), 7.82, 8.29 and 8.57 ns
     - pass

Two misses are new against the first table. The phase buffer's duty at A at 1.71 V was not seen
before, because the first table ran the buffer and the phases bench at A at 1.80 V only. The
detector's net charge at D reads +1.303 fC against +0.96 fC in the first table, whose run was
on the pump before its units were cut to 17 uA (commit b7a746c); both misses stand in
``signoff/pending``.

7.7 Sign-off time with the second cut
-------------------------------------

``.ci/run`` on a fresh clone of commit 13b8263 with an empty HOME took 31 min 48 s of wall time
and 11,996 CPU s (``/usr/bin/time``), with the start-up bench and its two faults added. Its spec
check met 34 of 35 items in 1,373 s, the failure being ``rj_margin`` on the pending list, but it
ended SIGNOFF FAIL on the faults check. Under ``fault_filter_unit`` the model bench stopped at
every corner with "no pump setting keeps N = 10 inside the limits": it asked, for each N, which
setting the table's generator would want, and that question has no answer for a loop that the
fault puts outside the limits, so peaking had no value to fail. The bench now judges the held
table's setting and prints the generator's wish as a note when there is one. On commit 035c7f8
the model benches under the fault read peaking 6.38, 5.94 and 6.91 dB at tt, ss and ff (that
faults run was stopped after them, to leave the machine to CI).

``.ci/run`` on a fresh clone of commit 035c7f8 with an empty HOME then ended with exit 0 in 40 min 3 s
of wall time and 13,345 CPU s on the 8-core machine, nothing else running beside it: the ring's
configuration SIGNOFF PASS, and the glostrobe configuration SIGNOFF OPEN with spec 34 of 35 items
in 1,403 s and faults 5 of 6 in 980 s, every failure on the pending list. That is inside the
60 minutes that the plan allows with the new benches.

Two more failures were met on the way. The first fresh-clone run stopped in pytest, because a new
test of the monitor's hand-crossing folder read ``build/extracted/ring.spice``, which a fresh
clone does not have; the test now writes a stub extraction of its own. After the CI run of
035c7f8, the five benches that take a hand crossing each prepared a typical folder and then
rewrote its header; ``spice.prepare`` now takes the crossing itself (commit 1bd5080). On that
commit ``python3 -m glostrobe.bench vhold --at ss,1.71,-40,high,high`` read the same 62.104 ns,
``signoff sim signoff/glostrobe.toml startup --corner tt_025C_1v80`` the same 0.013517 %,
``python3 benches/startup.py --at ss,1.71,-40,high,high`` 0.027070 % (0.027074 % in 7.6, before the
bias resistor was halved), and ``python3 benches/phases.py --at ff,1.89,-40,high,high`` 2.692 ps
and 49.63 to 49.71 % (2.650 ps on the older tree of 7.6). The whole ``.ci/run`` was not repeated on it.


The landing CI of commit 8af5f92 ended SIGNOFF FAIL after 2,540 s on its spec check. Commit
1bd5080 had made ``spice.prepare`` refuse a hand crossing under signoff, on the reading that
signoff names the corner; but the crossings bench runs under signoff and sets its own crossings C
and D by design, so all four crossing rows had no value. Cause: a refusal added without running
the one bench that takes a crossing under signoff. Fix: under signoff a crossing replaces only the
header, and the cells stay signoff's, as before 1bd5080; a test writes signoff's files and checks
both. ``signoff run signoff/glostrobe.toml --only spec --items 'crossing_*'`` on the mended tree
then met all four rows in 136 s.


7.8 Deskew logic
----------------

``rtl/deskew.sv`` runs the sequence of the architecture's skew mode. On a DESKEW start it centres
the eight codes on 16, raises skew_en and mon_en, selects window 0 and settles 64 reference
cycles. Each window then takes a decision with chop low and, 16 cycles after the swap, one with
chop high, and moves ph_(k+1) one code when both agree. Each later window settles 20 cycles from
its selection. After window 7 the codes are centred again, halves rounded up, and a sweep with
no move or the 16th sweep ends with deskew_done. deskew_fail ends the sequence when a step or a
centring would put a code at 0 or 31, and the codes are then left as the last step set them. The
three settling counts are parameters (``SETTLE_CYCLES``, ``ENTRY_SETTLE_CYCLES`` and
``CHOP_SETTLE_CYCLES``).

The swap leaves both filters and the selection in place, so only the comparator's input nodes
and the chopper's charge settle after it, through the dividers' output resistance. The first cut
took 4 cycles (80 ns) for that. On the resized comparator the pair bench showed the second
decision of a 0.5 ps pair then on the wrong side, so 16 cycles (320 ns) are now taken (7.14). Codes are centred at the start as well as after each
sweep, because codes written to 0 or 31 through TRIM0 to TRIM7 would otherwise end the sequence
at its first step. A common shift moves no spacing, so the start's centring changes no decision.

A duty reading requested during deskew waits until deskew ends and then starts at the next
cycle. A DESKEW start during a duty reading waits for the reading's end, and when both come at
once the reading goes first. STATUS.busy is high while deskew runs or a request waits. TRIM
writes are ignored while deskew runs. The routed logic has 2,883 standard cells on 22,625 um2,
taps included, against 12,991 um2 before (``benches/flow.py``).

Deskew time. A sweep that moves nothing from the start takes 349 reference cycles (6.98 us),
which is 64 + 7 x 20 settling cycles, 8 x 18 cycles of pairs and one to centre. Each later sweep
takes 305 cycles (6.10 us), so the 16-sweep end comes 4,924 cycles (98.48 us) after the start.
Both counts are known answers of ``tests/test_deskew.py`` through the composer. With 4 cycles
after the swap the same figures were 253, 209 and 3,388 cycles (5.06, 4.18 and 67.76 us).

The figures of this part are given in the table below, each from the command named, with CPU
seconds (user and system) by ``/usr/bin/time``, one run at a time. The logic bench and its fault
ran on commit f862cf7, with 16 cycles after the swap. The flow ran on the RTL and SDC of commit
6de3c55 and the test suite on commit 34ec202, both with 4 cycles, and neither was rerun.

=============================================  ======================================  =====
Command                                        Result                                  CPU s
=============================================  ======================================  =====
``python3 benches/logic.py``                   34 cases, 0 failures, 0 unknown         71
``python3 benches/logic.py``, fault applied    7 failures, every deskew case but one   102
``python3 benches/flow.py``                    0 violations, 0.3988 and 0.2461 ns      749
``python3 -m pytest -q tests``                 681 passed                              12
=============================================  ======================================  =====

The flow's worst setup slack is at the slow corner and its worst hold slack at the fast corner,
both with the 5 % derate, against 0.3372 and 0.2449 ns before. Under
``tests/faults/deskew_chop_dropped.patch``, applied to a copy of the tree, every deskew case but
the one without offset failed, because pairs that disagreed still moved a code. Through the
composer on the part of the 4 mV case, the faulted RTL left 10.60 ps after 16 sweeps, against
5.36 ps after 7 sweeps without the fault. The case without offset passed under the fault, since
without offset the two decisions of a pair agree except at zero error.

Failures met:

1. The first cut ended skew mode from a second ``always_ff`` that drove the same flops as the
   sequence. Cause: two processes on one register, which synthesis refuses. Fix: the ends of the
   sequence are decoded once and applied at the end of the one process.
2. The composer's testbench read the trim table into a two-dimensional real array, and Icarus
   stopped at run time with "$fscanf argument 3 is not assignable". Fix: a flat array of 24.
3. Under ngspice's d_cosim, the wrapper with one 54-bit output vector stopped with no output and
   no error until the time-out. A module with a 33-bit output hung the same way, one with 32 bits
   ran, and one with two 27-bit outputs ran. Fix: ``benches/cosim/deskew_cosim.sv`` gives its
   controls on a 14-bit vector and the codes on two of 20 bits. ``tests/test_deskew.py`` runs it
   under d_cosim for one pair at 5 settling cycles.
4. The case from codes 31 first ran without offset on a random part and failed with 4.61 ps left
   on s_0 after 16 sweeps, three steps. Cause: a travelling wave of the rule itself. Window 0 is
   long and every other spacing lies less than a step below T/8, so each move of ph_(k+1) makes
   window k+1 long in turn, all eight phases step earlier in every sweep, and the centring
   removes that common shift. The sweep then repeats unchanged. The RTL follows the rule of the
   interface, so the logic was not changed. The case now runs at 4 mV, whose 5.6 ps dead zone
   stops the wave.
5. The toggling case first ran on a random part at 0.5 mV and was judged against a step plus the
   dead zone. It read 1.90 ps, over the one step that the case must hold. Cause: the same wave.
   The case now runs on a constructed part, ph3 8 ps late with 0.25 mV of offset, against one
   step alone (1.56 ps for its trims), and ends at 1.43 ps with codes still moving in the 16th
   sweep.

The rule's residual was measured on random parts with the composer (edge errors of 4.9 ps sigma,
a step of 1.5 ps, no detector mismatch), and on drawn offsets with a Python copy of the rule that
gave the same codes and sweep counts as the RTL on 60 parts. The results are given in the table
below, where the worst spacing is the largest of a part's eight errors after deskew. The runs
took 35 CPU s for the composer's 1,000 runs and 4 CPU s for the Python rows.

====================  =====  ====================  ==============  =======  ================
Comparator offset     Parts  Worst spacing, mean   Mean + 3 sigma  Largest  Beyond one step
====================  =====  ====================  ==============  =======  ================
0 mV                  200    1.82 ps               3.78 ps         4.67 ps  107
0.5 mV                200    1.12 ps               2.54 ps         2.20 ps  41
1 mV                  200    1.21 ps               1.65 ps         1.39 ps  0
2 mV                  200    2.55 ps               3.14 ps         2.78 ps  200
drawn, sigma 1 mV     300    1.39 ps               3.07 ps         3.28 ps  115
drawn, sigma 1.9 mV   300    2.06 ps               5.67 ps         6.28 ps  176
====================  =====  ====================  ==============  =======  ================

The architecture's statement that a code still toggling after 16 sweeps lies within one step of
its target therefore does not hold on every part when the dead zone is much narrower than a
step, and the bench's toggling case shows it on one constructed part only. A dead zone near one
step (1 mV) gave the smallest residual. Moving the window's start edge on every other sweep was
tried in the Python copy and left more, 9.75 ps at mean + 3 sigma without offset, so it is not
proposed.

7.9 Phase trim
--------------

``spice/phase_trim.sp`` delays one phase by a 5-bit code on t0 (LSB) to t4, code 0 the shortest
delay. The phase passes two inverters. The first drives node x and the second, sized at four
times the phase buffer's driver, drives the phase output. Each node carries a bank of 31 PMOS
capacitor units in binary groups, a group being one device of n fingers with its gate on the node
and its source and drain on the group's line. A line is high when its bit is set, which inverts
the group's channel and adds its gate capacitance to the node. Each output edge passes one bank
on a rising node and one on a falling node, so both edges move alike and the duty stays. Both
banks share the lines. The two nodes move in opposite directions, so most of the charge that one
bank pushes into a line is taken back by the other. The cell has 34 devices and a wire estimate.

The gates of the units are long (0.582 um on x, 0.314 um on out, 0.84 um fingers), which puts
most of a unit's capacitance in the channel and keeps the overlap of the depleted bank, which
only adds base delay, small. The two lengths set the step and make the fall edge's steps equal
to the rise edge's.

The bench ``benches/phase_trim.sp`` drives the trim from a phase buffer on the ring's swing at
800 MHz and loads it with a retiming flop, a monitor tap and two skew-detector inputs. A second
buffer into the same loads without a trim is the reference for the added power. The deck prints
the delay of both edges and the duty for each code, and ``benches/phase_trim.py`` derives the
figures. A step is the delay at a code less that at the code below, the range is taken about
code 16, and each worst figure is the worse of the two edges. ``tests/test_phase_trim.py`` checks
the figures on a known curve.

7.9.1 Results
~~~~~~~~~~~~~

The figures of the adopted cell are given in the table below, from the schematic with the
estimated wire load. Each curve ran as ``python3 benches/phase_trim.py --corner C`` on the cell of
commit 466c62d. The sigma ran at tt as ``--samples 30 -j 2`` (seeds 1 to 30).

=========================  ========  ========  ========
Figure                     tt        ss        ff
=========================  ========  ========  ========
Step, largest              1.492 ps  1.987 ps  1.199 ps
Step, smallest             1.407 ps  1.870 ps  1.098 ps
Range up from code 16      22.13 ps  29.19 ps  17.02 ps
Range down from code 16    23.24 ps  31.01 ps  18.05 ps
Duty moved over 32 codes   0.009 %   0.080 %   0.088 %
Delay at code 16, rise     140.3 ps  178.5 ps  111.6 ps
Delay sigma at code 16     0.853 ps
Trim power at code 16      454 uW    419 uW    497 uW
Added power at code 16     464 uW    432 uW    505 uW
=========================  ========  ========  ========

The range at ff is short of its limit and is pending. The sigma is that of the fall edge, the
rise edge's being 0.534 ps. Eight cells in a 10 ns transient (``--cost``) took 16.6 CPU s against
70.1 s for the first cut (commit 479759c) and 23.1 s for the compact four-stage cut (commit
76e4231), each timed by ngspice's rusage with other runs on the machine.

The cell's input is 3.9 um2 of gate against 0.62 um2 in the first cut, so the phase buffer's
edge into the trim is slower than before. The phases bench is the run that shows what that does
to the untrimmed spacing, and it was not run here. Eight cells add 3.71 mW at tt against 1.15 mW
for the compact cut (144 uW a cell), which the loop bench's power row carries and which was not
run here either.

7.9.2 Range at ff
~~~~~~~~~~~~~~~~~

Fifteen steps of at most 1.5 ps put the range above code 16 at 22.5 ps or less at tt, so the
cell meets 22 ps at ff only if its range there is at least 97.8 % of that at tt. The first cut
and the three attempts are given in the table below, each from the block bench at the three
corners, or from a four-code run (codes 0, 15, 16 and 31) where marked. Every range is that of
the shorter edge.

====  ==============================================  ========  ========  ========  ========
No.   Change                                          tt up     ss up     ff up     ff / tt
====  ==============================================  ========  ========  ========  ========
0     First cut, four stages, 31 separate units       22.23 ps                      0.83
      (commit 479759c)
1     Units merged into one device a group, shared    22.27 ps  29.27 ps  18.19 ps  0.82
      lines (commit 76e4231)
2     Two stages, long-gate units (commit 466c62d)    22.13 ps  29.19 ps  17.02 ps  0.77
3     xhigh_po between the first stage and x, PMOS    31.76 ps  32.59 ps  27.69 ps  0.87
      and NMOS units on x, none on out (four codes)
====  ==============================================  ========  ========  ========  ========

Attempt 3 used a resistor whose negative temperature coefficient offsets its low sheet at ff,
which keeps it at about 0.99 of its tt value there, against 0.88 at ss. The range at ff rose to
0.87 of tt for the rise edge and 0.89 for the fall edge, with 1.03 and 1.08 at ss. Its 32-code run
at tt read steps of 1.94 to 3.01 ps and 0.66 % of duty moved, and the 16-unit group was heavier
than the fifteen small units (40.7 ps down against 31.8 ps up). The cell was not resized to the
tt step. A version with one
resistor of twice the value and half the units read 0.85, so the units' own capacitance, whose
inverted window narrows at ff and -40 C and whose narrow fingers lose width there, takes most of
what the resistor gains. The best cell that meets every tt limit is attempt 2, at 17.02 ps.

7.9.3 Failures met
~~~~~~~~~~~~~~~~~~

1. The compact four-stage cut read a 1.564 ps fall step at tt. Cause: both banks were equal, and
   the rising nodes, driven by the PMOS, carry most of each edge's step in unequal shares for the
   two edges. Fix: two stages with a gate length for each bank, set so that the edges' steps match.
2. The same cut read 2.45 ps of delay sigma at code 16. Cause: 200 ps of delay through four
   stages of minimum-length devices, with the PMOS threshold mismatch (5.86 mV um) the larger.
   Fix: two stages, 2xLmin NMOS, a 12 um PMOS on the slow rising edge of x and long-gate units
   with little overlap, for 140 ps and 0.853 ps.
3. A 12 um PMOS in the first stage alone moved the duty to 46.8 %. Cause: it shortened the fall
   path only. Fix: the first stage's NMOS to 7 um and the banks set again.
4. The cost run first failed to read its time. Cause: ngspice prints "Transient analysis time",
   not the text searched for. Fix: the pattern, with a test of one, none and two matches.


7.10 Skew detector
------------------

``spice/skew_detect.sp`` holds eight rising-edge window detectors. Window k is high from ph_k's
rising edge to ph_(k+1)'s, so its mean level is VDD·s_k/T and no falling edge moves it. An
inverter on ph_(k+1) gives armed_k, a NAND of ph_k and armed_k starts the window, and an inverter
drives the two 40 kOhm taps. Every phase drives one start input and one end input. With skew_en
low, armed_k is held low, every window gate and output is held, and the supply carries leakage
only. The 3 um NMOS on the phases hold down the width mismatch, and the 3.5 um driver PMOS
keeps the output's drop under the taps' current near 0.1 V in every window.

The detector's figures at the three corners are given in the table below. Each comes from the
schematic with estimated wire loads, by ``python3 benches/skew_detect.py --corner CORNER`` on the
netlist of commit b1d045b, one ngspice run at a time. The mismatch rows are from 30 seeded samples
at tt (``--samples 30``, seeds 1 to 30), and the CPU seconds are the driver's own ``cpu_s``.

=====================================================  =======  =======  =======  ==============
Figure                                                 tt       ss       ff       Target
=====================================================  =======  =======  =======  ==============
Extra width, mean of the eight windows (ps)            -0.16    1.98     -1.17
Extra width, spread of the eight windows (ps)          0.047    0.043    0.047
Gain against a spacing error on ph1 (mV/ps)            1.388    1.340    1.450
Gain, % of VDD/T                                       96.4     97.9     95.9
Largest residual of the line over ±20 ps (ps)          0.026    0.075    0.013
Window move at 47 and 53 % duty (ps)                   0.151    0.322    0.060
Output as ph1 starts to rise (V)                       1.682    1.484    1.800
Output low (mV)                                        4.6      5.8      3.9
Power in skew mode at 800 MHz (uW)                     988.7    903.0    1083.8   under 500
Idle power, mean over the transient (nW)               3.2      198.9    -10.0
Idle leakage by ``.op``, phases low (nW)               8.1      178.0    1.9
Largest swing of a detector node when idle (mV)        258      248      276
Load on ph0 in skew mode (fF)                          11.0     10.9     11.3
Load on ph0 when idle (fF)                             8.9      8.8      9.2
Width sigma over 240 windows (ps)                      0.843                      under 1
Width sigma about each part's mean (ps)                0.857
Largest width from its part's mean (ps)                2.00
CPU s                                                  173      37       36
=====================================================  =======  =======  =======  ==============

The duty runs move every falling edge by 3 % of a period, 37.5 ps, and move the windows by 0.06
to 0.32 ps, so a buffer's crossing offset that moves its rising and falling edges in opposite
directions is read through its rising edge alone. At ss the output reaches 1.48 V only as the
window ends, because the driver and the high-resistance taps slow its rising edge. That shape is
common to the eight windows (spread 0.043 ps), and the gain stays at 97.9 % of VDD/T. The idle
transient at ff reads -10.0 nW, so over those two periods the toggling phases return more charge
to the supply than the 1.9 nW of leakage draws. The floating nodes move by up to 276 mV there
(gatemid_k down to -0.24 V), and the path of that charge was not isolated.

Power in skew mode misses its 0.5 mW target at every corner and is reported as pending. At tt the
bench's loads, the taps and 10 fF of wire on each output, take about 350 uW, measured with and
without them. Each window's own nodes take about 80 uW, of which armed_k draws 33 uW and
windowb_k 36 uW, from a copy of the netlist with those pull-ups on separate sources. The three
attempts recorded are given in the table below. Their power comes from the bench deck's nominal
transient alone, run by a scratch driver at tt, and their sigma from ``python3
benches/skew_detect.py --corner tt --samples 30`` on the changed netlist over commit b1d045b.

=======  ==========================================================  =========  ================
Attempt  Change                                                      Power, tt  Width sigma, tt
=======  ==========================================================  =========  ================
1        ph_k device on top of the start stack, armed_k at the rail  1075 uW    not run
2        armed_k's start NMOS and PMOS 1.5 um, driver NMOS 1 um      829 uW     1.597 ps
3        armed_k's start NMOS 1.5 um, driver NMOS 1.5 um             907 uW     0.986 ps
=======  ==========================================================  =========  ================

Attempt 1 widened the window by 15 ps (note 2). Attempt 2 slowed the window's end through the
smaller PMOS, and window 0's extra width read 33.9 ps. Attempt 3 read 1.007 ps about each part's
mean, so it leaves no margin on the sigma. The best figure that meets the sigma is therefore 988.7
uW, the netlist of commit b1d045b. With the loads alone at 70 % of the budget, the target needs a
lighter output load or an output stage other than a driven inverter.

Failures met:

1. At ss on the netlist of commit 8b9b4b7, whose arming PMOS pair was 0.84 um, armed_k reached
   only 1.60 V of 1.71 V before ph_k rose. windowb_k and gatemid_k, falling at the start, then
   pulled it through the start devices' gate capacitance down to 1.45 V, so the start edge ran
   on a weakened gate that depends on the pair's drive. Cause: the series pair charges 6 um of
   start gate within 3/8 of a period, and at ss it was too weak for that. Fix: the pair at 1.68 um.
   armed_k now reaches 1.71 V and dips to 1.54 V, for 32 uW more at tt (956.6 to 988.7 uW). The
   other dip, windowb_k at re-arming, where it shares charge with gatemid_k through the armed_k
   NMOS, falls from 1.70 to 1.61 V at ss and leaves the output at 5.8 mV. The levels are from
   the bench deck's nominal transient at ss by a scratch driver.
2. Putting the ph_k device on top of the start stack, to keep the start's charge off armed_k,
   widened the window from -0.16 to 15.1 ps at tt and from 1.98 to 21.1 ps at ss, and raised the
   power to 1075 uW at tt. Cause: ph_k is still high when the window ends, so windowb_k's rising
   edge also charges gatemid_k to about 0.9 V through the ph_k device. Fix: the ph_k device
   stays at the rail, and note 1's wider pair handles the dip.
3. The power over 0.5 mW at every corner is open, with the three attempts above.


7.11 Comparator for skew mode
-----------------------------

The comparator keeps its resistor-loaded preamplifier, StrongARM latch and SR output latch. For
skew mode the preamplifier's pair moved from low-threshold devices of 16 um2 to regular-threshold
devices of 48 um2 (W=48, L=1), whose threshold mismatch alone is estimated at 0.69 mV between the
two from the kit's coefficient. The loads are 1.41 um wide for a gain of 7 to 11, and the tail,
its reference and the latch's input pair were doubled in width. These sizes are those of commit
d8fc208, and every figure below is from the schematic.

In the offset bench (``benches/comparator.py``) the skew-mode comparator no longer sees ideal
sources. Its inputs come through the product's ``mon_chop`` block with skew_en high and chop low,
so both pins pass the 1:1 dividers and the chopper's straight gates. The two filter outputs are
ideal sources at 0.12 VDD, which puts the pins at 0.56 VDD, and the ramp is doubled at the filter
side so that the pins see the same 20 mV ramp as the duty-mode instances. The ladder's gate that
puts the divided mean on inn is replaced by a short. The trip is read as the difference at the
comparator's pins 50 ps before the deciding clock edge, ahead of that decision's kick. The skew
figure is printed as ``offset_sigma_mv_skew``, and it was made by
``python3 benches/comparator.py --corner tt --samples 30 --first-seed 1 --jobs 2``.

The offsets over 30 seeded mismatch samples (seeds 1 to 30) are given in the table below, from
commit 896e1a4 at tt and ss (``--corner ss``, same seeds). Every instance of a sample draws its own mismatch, so the four common modes
are independent parts. The duty-mode instances trip on a 0.4 mV grid, and the skew instance reads
continuous values because its pins lag the ramp through the dividers.

=====================================  ============  =============  ============  =============
Common mode                            Mean tt, mV   Sigma tt, mV   Mean ss, mV   Sigma ss, mV
=====================================  ============  =============  ============  =============
0.40 VDD, duty mode                    0.060         1.036          -0.087        1.031
0.50 VDD, duty mode                    0.060         0.854          0.060         0.916
0.60 VDD, duty mode                    0.167         0.745          0.153         0.805
0.56 VDD, skew mode, through dividers  0.227         0.620          0.264         0.668
=====================================  ============  =============  ============  =============

The skew-mode sigma, ``offset_sigma_mv_skew = 0.6202``, meets the 1 mV target of skew mode with
38 % margin, and 0.6684 mV at ss. The largest mean + 3 sigma is 3.17 mV at tt and 3.18 mV at ss,
both at 0.40 VDD. The runs took 1,108 and 1,154 CPU s. At ff the skew instance was run with
nominal devices alone, by the bench's own deck and parser with the kit's mismatch off, and read
0.028 mV (-0.010 mV at ss and 0.018 mV at tt). No mismatch samples were run at ff.

The block bench (``benches/comparator.sp``) was run once at each corner with nominal devices, by
``python3 -m glostrobe.bench comparator --corner CORNER``, on commit 896e1a4 for the new sizes and
on commit 4515cf6 for the comparator before the resize. Its figures are given in the table below.
The offsets of this bench are nominal and lie on the ramp's 0.2 mV grid. The memory row is the
up-ramp trip less the down-ramp trip, the largest in magnitude over the bench's nine trips.

===============================================  =========  ========  =========  ========  =========  ========
Figure                                           tt before  tt after  ss before  ss after  ff before  ff after
===============================================  =========  ========  =========  ========  =========  ========
Offset at 0.50 VDD, DC inputs (mV)                     0.4       0.2        0.2       0.2        0.8       0.4
Offset in place, largest of taps 3, 15, 28 (mV)       1.20      0.36       0.35      0.24       1.74      1.22
Memory, largest of nine trips (mV)                   -1.08      0.40      -0.40      0.40      -1.60     -0.40
Delay, clk to out rising (ps)                         1123       812       1411      1154       1044       679
Delay, clk to out falling (ps)                         708       665       1039       968        545       500
Kick into inp while deciding (fC)                     1.04      3.54       1.25      2.82       1.59      3.09
Kick into inp over a cycle (fC)                       1.82     -0.57      -0.29      1.74       3.06      0.11
Current, idle (nA)                                    0.05      0.05       1.16      1.84       0.06      0.06
Current, enabled (uA)                                 43.6      45.0       35.8      37.2       53.4      54.8
Current, clocked at 50 MHz (uA)                       52.7      55.3       45.0      47.4       62.9      65.4
===============================================  =========  ========  =========  ========  =========  ========

The rising delay fell by 28 % at tt and the memory fell to one step of the ramp or less at every
corner. The kick charge into each input while the latch
decides rose from 1.04 to 3.54 fC at tt with the larger pair's gate-drain capacitance, but the
offset in place, read through the ladder's tap and the filter, stayed at or below the design
before, at most 1.22 mV at ff. The clocked current rose by 2.6 uA at tt. The monitor bench, which
holds the specification's reading row, was not rerun with the new sizes.

The input capacitance was measured by ``python3 benches/comparator.py --capacitance --corner
CORNER`` at 1 MHz with nominal devices, against a 100 fF reference capacitor in the same deck,
which read its own value. The range of each state over the four common modes and both inputs is
given in the table below, with the design before (commit 4515cf6) measured by the same deck. Enabled means en high and clk low, deciding means both high
with inp 20 mV above inn, and idle means both low.

========  ==============  ==============  ==============  =============
State     tt, fF          ss, fF          ff, fF          tt before, fF
========  ==============  ==============  ==============  =============
Enabled   220.7 to 230.5  202.5 to 212.7  237.3 to 244.9  61.7 to 64.5
Deciding  207.0 to 236.3  191.8 to 217.6  220.9 to 252.4  58.4 to 66.8
Idle      89.7 to 97.1    95.5 to 102.3   90.1 to 97.7    26.2 to 28.0
========  ==============  ==============  ==============  =============

In skew mode each divided node has a source resistance near 265 kOhm (one 500 kOhm leg against
the other leg in series with the filter's 62 kOhm). With about 240 fF on the node, the
comparator's 221 fF and the chopper's wires, the time constant is near 64 ns, so the 80 ns of
``CHOP_SETTLE_CYCLES`` leave about 29 % of the input difference from before the swap. This is a
calculation from the measured capacitance and was not simulated here.

Failures met:

1. The first hand run of the offset bench stopped before ngspice started, because the run
   folder's cells are assembled from every leaf and the drawn ring's extraction was missing in
   the clone. Fix: the extraction was copied into ``build/extracted`` before the runs. It holds
   no comparator device.



7.12 Monitor skew path
----------------------

In skew mode the window mux, a second ``mon_mux``, takes window k's 40 kOhm tap into filter A.
``mon_window`` puts the mean of the eight windows into filter B, a copy of ``mon_filter``,
through eight strings of eight tap units and a copy of the mux's selected gate, so both filters
see one tap and one gate of source resistance at every corner. ``mon_chop`` hangs a 1:1 divider
of two 500 kOhm legs from VDD on each filter output, headed by a PMOS that skew_en turns on. The
divided filter A reaches the comparator's inp through a transmission gate, and the divided filter
B reaches the ladder's tap, and so inn, through the copy of that gate inside the ladder. The
chopper is four transmission gates of equal standard devices, and chop high swaps inp and inn.
In skew mode the ladder's foot is open, both c4 lines are high so every tap switch is open, and
a standard PMOS pulls the tap line to VDD, so the ladder draws leakage only.

The dividers' current passes the 62 kOhm of tap, gate and second section, which raises each
filter output by about 92 mV at tt, alike on both paths. The comparator therefore sees the
12.5 % window level at 58.8 % of VDD rather than the 56.25 % of an unloaded divider, and the
signal is 6 % under the unloaded 0.72 mV a picosecond. Both stay inside the preamplifier's
range, and the shift is common to the two inputs.

The main sizes of the path are listed below with their reasons, which the netlists repeat beside
each device.

=====================  ==========================  ================================================
Device                 Size                        Reason
=====================  ==========================  ================================================
Window tap             res_high_po 0.35 x 36.4 um  40 kOhm, the phase tap's, so filter A keeps the
                                                   duty path's time constants
Mean resistor          eight tap units a window    the eight in parallel equal one tap
Divider leg            res_high_po 0.69 x 1003 um  500 kOhm, so the 62 kOhm source takes 6 % of the
                                                   signal, and 0.08 % mismatch a leg
Divider header         PMOS 4/0.15                 no divider current in duty mode
Chopper gates          NMOS 2/0.15, PMOS 4/0.35    equal standard gates cancel a chop edge's
                                                   charge and leak nothing when idle
Ladder line pull-up    PMOS 1/0.15                 smallest standard device, leakage only
Ladder series PMOS     PMOS 4/0.35, standard       1 pA onto the divided mean at tt
=====================  ==========================  ================================================

The path's figures are given in the table below. Every one is from the schematics, at the corner
named, by ``python3 benches/skew_pair.py --corner CORNER`` on the commit named, with two ngspice
runs at a time beside other sessions' runs. The run folder holds the ring's extraction, but no
ring is in these decks. A pair is one chopped pair of decisions on window 0, from filters
precharged to the operating point, with 20 reference cycles to the first decision and 20 more to
the second unless the table says otherwise. At ss and ff the operating points ran
(``--runs none``, commit 971a3e6) and one pair at 0.5 ps (``--runs pairs --offsets 0.5``,
commit bfc0c95, 874 and 757 CPU s). Where a row names two commits, the first is that of tt.

===============================================  =============  =========  =========  ================
Figure                                           tt             ss         ff         Commit
===============================================  =============  =========  =========  ================
Divided filter A at T/8, % of VDD                58.80          58.75      58.85      971a3e6
Signal, divided A less B, mV a ps of window 0    0.678          0.645      0.711      971a3e6
Divided A less B at equal windows, mV            0.0004         -0.0545    0.0003     971a3e6
Dead zone of a pair, ps                          under 0.25     under 0.5  under 0.5  c453dc3, bfc0c95
inp less inn at 0.25 ps, mV                      0.193, -0.179  not run    not run    c453dc3
Second input at 0.5 ps, 4 cycles after swap, mV  -0.184         not run    not run    fc4e56b
Filter B against the true mean, mV               0.0114         not run    not run    c453dc3
Filter B against the true mean, ps               0.017          not run    not run    c453dc3
Residue 20 cycles after a selection, % of VDD    0.0149         not run    not run    c453dc3
Skew-mode power over a pair, uW                  86.3           67.4       110.9      c453dc3, bfc0c95
Ladder supply in skew mode, nA                   0.48           6.64       0.51       971a3e6
Ladder current onto the divided mean, pA         0.95           10.3       1.0        971a3e6
Idle power, larger latch state, nW               15.5           152.9      5.3        fc4e56b
===============================================  =============  =========  =========  ================

Pairs at 0.25, 0.5, 1 and 2 ps all agreed, so the dead zone of the nominal comparator, whose
offset here is its systematic part alone, lies under the smallest offset tried. With a mismatch
offset the dead zone is that offset over the signal, 1.5 ps a millivolt at tt, so the
comparator's offset in skew mode remains the term that sets it. At every offset the second
decision's input was 14 to 18 uV smaller than the first's, the charge of the chop edge, under
0.03 ps of window. The swap moves the charge on the comparator's inputs onto the other divided node, where it
settles with the filter's slow mode. A pair at 0.5 ps with its second decision 4 cycles after the
swap, as the deskew logic takes it (``--runs pairs --offsets 0.5 --chop-settle 4``, 420 CPU s),
still agreed, but the second decision saw -0.184 mV against -0.319 mV after 20 cycles, 58 % of
the signal. A mismatch offset would then need a signal 1.7 times as large before the pair agrees,
so the logic's 4 cycles after the swap widen the dead zone. With 10 cycles after the swap
(``--chop-settle 10``, commit 4b8bef8, 524 CPU s) the second decision saw -0.300 mV, 94 %. The filter B figure has window 0 at T/8 and the others 20, -20, 10, -10, 5,
-5 and 0 ps off it, averaged over the last phase period after 20 cycles. The selection figure
steps from window 0 at +25 ps to window 1, a step of 1.08 % of VDD on the divided filter A, and
compares it with a run that has window 1 selected throughout. Twenty cycles after the change the
residue is 0.0112 % of VDD on filter A, 0.0149 % (0.27 mV) on the divided filter A and 0.0055 %
on the divided filter B, under the 0.05 % that the plan gives for 20 cycles. The whole tt run
took 3,745 CPU s of ngspice.

The power is the supply's mean over the whole pair run at 0.25 ps, comparator clocked twice.
The operating point reads 106.6 uW at tt, because it leaves the comparator's SR latch at its
balanced point (note 9), so the pair's figure is the one given. The ladder figures are from the
ladder alone on its own supply at codes 0, 16 and 31, its mean input held at the divided mean;
10.3 pA behind 250 kOhm is 2.6 uV at ss. The idle figures at ss and ff come from the bench's
idle runs (``skew.Bench.idle``) in the ss and ff run folders on commit fc4e56b. The ss difference at equal windows, 0.085 ps, comes from
leakage at 125 C elsewhere than the ladder and was not traced. In duty mode the mended ladder
(``python3 -m glostrobe.bench ladder --corner CORNER``, commit 971a3e6) settles in 16.35, 21.78
and 12.38 ns at tt, ss and ff and is 2.21, 7.12 and 0.48 mV from its level 10 ns after a step,
against 16.75 ns and 2.54 mV at tt before the change. A pair took 620 to 880 s of ngspice
analysis, an operating point under 2 s, and each ladder bench 52 to 78 CPU s.

Failures met. Notes 1 to 5 come from the first cut's runs of this bench (commits 1f02df7 to
2f66bef), as recorded in its netlists, and notes 6 to 9 from this revision's runs at tt.

1. With the monitor idle the ladder's tap rests at VDD, and the first chopper's low-threshold
   crossed gates leaked it onto filter A's floating output, which sat at 1.73 V and drew 11.8 uA
   through the idle comparator at tt. Fix: standard devices in every chopper gate.
2. With low-threshold straight gates against standard crossed ones, the charge of a chop edge
   moved the divided difference by 1.9 mV behind its 265 kOhm. Fix: four equal gates, so the
   charge on each comparator input cancels.
3. In skew mode the duty gate holds filter A near 0.15 VDD against 0.56 VDD on its other side, and
   a low-threshold NMOS there leaked onto the divided node. The ladder's mean gate had the same
   fault in duty mode. Fix: standard NMOS in both.
4. A period with every window low ahead of the first window drained the precharged filter B by
   5 mV. Fix: window 0 rises half an edge after the start, so the first period is whole.
5. The window taps' far ends and the mean's strings, left at 0 V by the precharge, moved filter B
   by 1.6 mV in its first 10 ns. Fix: they start at the operating point as the filters do.
6. The ladder held its tap line near mid-rail in skew mode through two 100 kOhm legs and drew
   9.86 uA (17.8 uW) there (``benches/ladder.sp`` at tt on the ladder of commit 58da85a). Cause:
   the line was held where the off tap switches, which see VDD on the string's side, leak
   through it. Fix: a standard PMOS pulls the line to VDD in skew mode, so the tap switches carry
   nothing, and the ladder draws 0.48 nA.
7. With the line at VDD, the series gate's low-threshold PMOS leaked 3.47 nA at tt and 48.8 nA
   at ss onto the divided mean, 0.87 mV at tt behind 250 kOhm, about 1.3 ps. Fix: a standard
   PMOS there, 0.95 pA at tt and 10 pA at ss.
8. The first pair run of this revision stopped at its start, since the run folder's cells take
   every leaf, the ring is drawn, and the clone held no extraction. Fix: the ring was drawn and
   extracted in the clone (``python3 layout/ring.py``, ``signoff extract signoff/ring.toml
   ring``), which gave the lead's netlist byte for byte.
9. The idle operating point read 21.2 uW at tt. Cause: with the comparator's clock low both SR
   latch inputs are inactive, and the solver left the latch at its balanced point, 0.79 V on
   both outputs, with crowbar current in its gates. Fix: the idle deck holds the latch at 0 and
   then at 1 by a nodeset and gives the larger power, 15.5 nW at tt.


7.14 Settling after the swap
----------------------------

After the chopper's swap the divided nodes settle through their 265 kOhm onto the comparator's
inputs, so the second decision of a pair sees less than the full signal when it comes early. The
count ``CHOP_SETTLE_CYCLES`` of ``rtl/deskew.sv`` sets that time, and it is taken as the smallest
count whose second decision sees at least 90 % of the input difference that it sees after 20
cycles.

Every run was made on the schematic at tt with nominal devices, on commit cda2aa3, by
``python3 benches/skew_pair.py --corner tt --runs pairs --offsets 0.5 --chop-settle N --settle 20
-j 1 --out build/chop/N``, four runs at a time beside other sessions' runs. Each is one pair on
window 0 at 0.5 ps, 20 cycles from the precharged start to the first decision, whose input
difference read 0.3681 mV in every run. The second decision's difference ``inp - inn`` at each
count is given in the table below.

====  ===================  ===================  ======  =====
N     Second input, mV     % of 20 cycles       Pair    CPU s
====  ===================  ===================  ======  =====
4     +0.0368              -13.0                differ  --
8     -0.1212              42.7                 agree   745
12    -0.2079              73.2                 agree   828
16    -0.2564              90.3                 agree   850
18    -0.2721              95.8                 agree   968
20    -0.2839              100                  agree   934
====  ===================  ===================  ======  =====

The count is 16 (320 ns), set in ``rtl/deskew.sv``, ``benches/cosim/deskew_cosim.sv``,
``benches/cosim/deskew_compose.sv`` and the logic bench. At 4 cycles the second decision was on
the wrong side, so the pair disagreed at 0.5 ps and moved no code. The steps between counts fall
by 0.55 to 0.57 each 4 cycles, a time constant near 140 ns, about twice the 64 ns that 7.11
estimates from the measured capacitance. By the same ratio the difference would settle near
-0.320 mV, so the 20-cycle reference is itself about 89 % settled. This is an extrapolation and
was not simulated. The margin at 16 cycles over 90 % is 0.3 %, and no other corner was run. A count of 18, run as
the next candidate, gives 95.8 % for 16 more cycles a sweep (5,180 cycles over 16 sweeps).

The deskew times at 16 cycles after the swap are given in the table below, at the 20 ns reference
period, as known answers of ``tests/test_deskew.py``.

==================  ======  =======
Span                Cycles  us
==================  ======  =======
First sweep         349     6.98
Each later sweep    305     6.10
16 sweeps           4,924   98.48
==================  ======  =======

The logic bench's limit for a deskew run went from 3,600 to 5,200 cycles, above the 16-sweep
end. ``python3 benches/logic.py`` on commit f862cf7 gave 34 cases with 0 failures, and under
``tests/faults/deskew_chop_dropped.patch``, applied to a copy of the tree, 7 failures, every
deskew case but the one without offset, as before. ``python3 -m pytest -q tests/test_deskew.py``
passed 37 tests. The d_cosim wrapper test now sets 4 cycles after the swap itself, so its
one pair still ends inside its 400 ns run.

Failures met:

1. The pair at 0.5 ps with 4 cycles after the swap disagreed, and the bench stopped with "the
   pair disagrees at the largest offset, 0.5". Cause: the resized comparator's 221 fF inputs
   behind the dividers settle with a time constant near 140 ns, so 80 ns left the second input
   at +0.0368 mV against -0.2839 mV after 20 cycles. Fix: 16 cycles after the swap.


7.15 Phases bench with deskew
-----------------------------

The phases bench carries the untrimmed and the deskewed spacing in one set of samples, 30 at tt
and one nominal run at each corner. Each run at code 16 holds the detectors enabled, so that its
eight window means come from the same cycles as its spacings. The trims' nominal delays at codes
0, 16 and 31 come from the generated lock table (``make phases_lock``), and each corner's nominal
run measures them again and fails when they differ from the table by more than 0.1 ps, so that a
stale table cannot pass. ``rtl/deskew.sv`` then runs in Icarus against the sample's window errors,
with a comparator offset drawn at the skew-mode sigma of 0.620 mV (7.11) from the sample's own
seed, and a second transistor run at the codes it reached gives ``deskewed_err_ps``. Before the
lock table held the curve, every sample ran its own calibration of 37 CPU s.

In sample 1 one decision pair runs on transistors with ``rtl/deskew.sv`` co-simulated through
d_cosim, with the whole monitor in skew mode. Filters A and B, the divided nodes, the window taps
and the mean's strings start at the operating point of the windows' means, and the first
decision follows 5 cycles of settling, the second 16 after the swap as in the product. The eight
windows come from pulse sources that repeat the sample's windows of its run at code 16, with
their edges, their low level and a high level that keeps each window's mean. ph1's code is first
moved until window 0 reads at least 6 ps off T/8, which moves window 0's fall and window 1's
rise. The composed pair then cannot hang on the comparator's offset, which the composition draws
and the transistors hold as their own. The start's centring may shift every code by one, which
moves no spacing, so the composed code is the rule applied to ph1's code at the first decision. The monitor's controls are held in skew mode from
time 0, and the logic's own must agree at both decisions.

The first figures of the trimmed part were taken by ``signoff sim signoff/glostrobe.toml phases
-j 6`` in a clone of commit de7dfa5, whose phases circuit and deskew logic are those of the
commit that carries these notes. Sample 1 of that run stopped at its check on a fault since
mended (note 6 below), so 29 samples carry a deskewed figure. They are given in the table below,
in ps, from the schematic with the extracted ring.

===============================  ======  ======  ==============  =======
Figure                           Mean    Sigma   Mean + 3 sigma  Largest
===============================  ======  ======  ==============  =======
Untrimmed spacing, 30 samples    11.73   4.40    24.92           22.43
Deskewed spacing, 29 samples     2.14    0.53    3.73            3.16
===============================  ======  ======  ==============  =======

The ``.ci/run`` of commit a1576f5 then gave the same figures for samples 2 to 30, and sample 1
with its check: 8.688 ps untrimmed, 1.567 ps deskewed, so the untrimmed row read 24.923 ps and
the deskewed row 3.719 ps at mean + 3 sigma over 30 samples. Its CPU time by run kind is given in
the table below, as the bench prints it (``cpu_s``) under the whole run's load.

=====================================================  ====  ============
Run kind                                               Runs  CPU s a run
=====================================================  ====  ============
Mismatch sample, both runs and the composition         29    96 to 108
Sample 1, with the transistor check                    1     636
Nominal run: search, trim calibration, both runs       3     481 to 529
=====================================================  ====  ============

The untrimmed row is 24.92 ps against 25, where it was 23.71 ps before the trims. The trim's input
stage, 3.9 um2 of gate against 0.62 um2 in the first cut, slows each buffer's edge, and the slower
edge turns the buffers' mismatch into more delay spread. That margin of 0.3 % is the weakest point
of the trimmed phases, and a lighter input stage in the trim is the next step for it. The nominal
runs read 2.573 and 3.464 ps at tt and ss.

Comparator for skew mode. The comparator before the resize was measured in the same offset bench
(the tree of commit 49e253a with the comparator of commit 4515cf6 and the design taps of commit
e1164c6): its skew-mode sigma is 1.91 mV over seeds 1 to 18, after which the run was stopped to
free the machine. The deskew logic was composed again on the 30 samples' windows of the table's
run, with offsets drawn at each sigma, and the composed spacings at the reached codes, before any
trim mismatch, are 2.67 ps at mean + 3 sigma with 0.620 mV and 5.98 ps with 1.9 mV. The deskewed
transistor runs read about 0.8 ps above the composed spacings on average, so with the old
comparator the 6 ps row would fail. The resized comparator is kept. Its inputs of 221 to 231 fF,
against 62 to 64 fF, cost two things. The divided nodes settle after the swap with a time constant
near 140 ns, so the second decision waits 16 cycles (7.14). And in duty mode the ladder's tap line
keeps about 10 % of each SAR step at the next decision, against about 2 % before. The nominal
monitor bench at tt (``python3 benches/monitor.py --corner tt``, commit 21b1acf) read code 16 in
its check reading, where the composition of the same run gives 15, and the comparator before the
resize read 15 and 15 on the tree just named. The composition behind ``monitor_error`` does not
model that residue, so the row is met on the composition alone, and the check reading stands in
``signoff/pending`` as ``monitor_check_reading``. A SAR that waits two cycles for each bit, or a
lighter preamplifier pair at a slightly higher offset, would remove it.

Failures met:

1. The monitor bench at tt read ``error_pct`` 1.08 % at nominal with the trims in place, against
   0.35 to 0.65 % over the samples of the last CI run. Cause: the ladder's string sat one unit
   below 0.40 to 0.60 VDD to centre the phase buffer's slow rise, 0.7 to 1.0 % of duty, in the
   reading's half-code window, and the trim's output stage now drives the phase with edges near
   symmetric (filter error +0.126 %). Fix: the string is back at 0.40 to 0.60 VDD, 62 units
   below tap 0, and the bench read 0.436 %.
2. The first transistor check held the whole chip, the ring at the sample's held vctrl, for
   276 ns at a 50 ps step, an estimated 1,300 CPU s. With the ring and buffers replaced by pulse
   sources and the first-cut trims, the flops, the detectors and the monitor on transistors, it
   had run 29 CPU minutes without finishing when it was stopped. With the phases from sources and
   the detectors and monitor alone it took 1,115 CPU s at 4 cycles after the swap, an estimated
   36 CPU minutes at 16. Fix: the windows come from sources into the whole monitor.
3. The kit's mismatch is drawn in the order in which the deck's instances are expanded. Two kit
   NMOS under seed 7 showed it: a device's current followed its position, not its name, and a
   subcircuit's first device drew the same at the top as first inside another subcircuit. A check
   deck that held the detectors without the ring would have drawn other detectors than the
   sample's. The check therefore takes the sample's windows, which carry its detectors' mismatch.
4. In the first check the logic drove mon_en and the selects, which stayed low until its start.
   The divided nodes then fell by about 100 mV at the start and were still settling at the first
   decision, which said "longer" on a window 9 ps short. Fix: the controls are held in skew mode
   from time 0, as the precharge assumes.
5. The first pulse sources started every train low, so trains that are high at time 0 were low
   for up to a period, and with ramps of 150 ps on the trimmed phases no instant is free of edges.
   Fix: every delay lies in the period before time 0, where ngspice continues the periodic wave (a
   150 ps ramp at -100 ps read 1.2 V at time 0). The first window sources took their levels from
   percentiles of the solver's samples, which crowd at the edges, and put a window's mean off the
   precharge. Fix: the low level is the median over time, and the high level keeps the mean.
6. The check's pair agreed with the composed one, but ph1's code ended at 18 against 19. Cause:
   with only ph1 moved to code 20 the codes' mean was 16.5, and the start's centring moved every
   code down by one before the pair, which the composed code did not count. Moving ph5 back as
   far was tried, but the co-simulation wrapper writes one TRIM register only, so the logic still
   centred. Fix: the composed code is the rule applied to ph1's code at the first decision, as the
   co-simulated logic holds it after its centring.
7. Under signoff the check stopped on an unknown subcircuit, because the phases bench listed only
   the mux and filter of the monitor among its cells. Fix: the bench lists every cell of the
   monitor, and the bench refuses a netlist that lacks one.
8. The first ``.ci/run`` with the trims (commit a1576f5) stopped every loop run with "div2 delay
   1.97e-09 s is not under 0.8 of its input period". Cause: the loop bench timed the dividers from
   ph0, but they are clocked by ph0's buffer output ahead of its trim, so the last ph0 edge before
   the divider's output was the previous cycle's. Fix: the open-loop runs time the dividers from
   the buffer output (``v(xtop.pb0)``), as the model's divider fit does. The loop bench at tt and
   N = 16 then read a divider delay of 437.8 ps and met every row (commit a73448a, 1,018 CPU s).
9. The same run's monitor bench stopped at every sample on an unknown subcircuit ``phase_trim``,
   since its deck now carries ph0's trim and the detectors but its cell list did not. Fix: the
   monitor bench lists both cells.

7.16 Sign-off time with deskew
------------------------------

A ``.ci/run`` of commit 46f44b3 on a fresh clone with an empty HOME, with nothing else on the
machine during its spec check, took 3,377 s for that check, which met 36 of 37 items. The spec
check is bound by the processor: its benches printed about 21,200 CPU s with the model bench
(not printed) at about 550 s a corner, near 24,000 CPU s on 8 cores, and the cores were loaded
from start to end. The table below gives its runs by kind, as the benches print ``cpu_s``.
Its faults check ran under the load of the hand runs below, so its time was not recorded.

=====================================================  ====  ============
Run kind                                               Runs  CPU s a run
=====================================================  ====  ============
Loop, N = 10 and 16                                    6     965 to 1,589
Phases, mismatch sample                                29    119 to 155
Phases, sample 1 with the transistor check             1     758
Phases, nominal run                                    3     739 to 797
Monitor, sample without the reading                    57    52 to 116
Monitor, sample 1 with the check reading               3     350 to 679
Ring                                                   3     276 to 455
Crossings                                              1     314
Start-up                                               3     82 to 93
=====================================================  ====  ============

The end of the check was set by three late runs: the monitor's sample 1 at ff, which started
at 41.8 minutes and ran 11.5, the phases bench's nominal runs, which started after its 30
samples, and the logic's flow, which started at 47.1 minutes and ran 9.1, 6.3 of them in detail
routing on 2 threads. The faults check runs every fault at once, and its length is set by the
model bench under ``fault_filter_unit``, whose three corners ran one after another there.

The runs were cut as follows, each by hand runs at one corner on the schematic netlists with
the extracted ring, comparing the printed figures before and after. CPU seconds on the shared
machine moved by up to 20 % between identical runs, so time points are quoted where they count.

- Loop bench (ff, N = 16, 1,392.8 CPU s): the transistor run took 653 s, the two open-loop runs
  176 and 187 s, the settling run 169 s, the model fit about 100 s and the offset runs 65 s. The
  transistor run went a reference cycle past the last edge that a figure reads, and now stops a
  quarter period after the twentieth (22,440 points against 23,584). With two or more jobs the
  settling, offset and idle-monitor runs go beside the transistor run, in its own process, so
  the bench's wall time fell from 22 min 45 s to 16 min 12 s. Every printed figure was the same.
- Phases bench: a sample's deck keeps only the vectors that it writes (32.2 against 38.2 CPU s
  for one run, the same output). A sample judges its window four of its own periods earlier, in
  a run 16.21 ns long against 20.8 ns, whose waves up to that time are the same; a window can
  only move by an even number of periods, because the divider alternates the spacings, and the
  sample reruns at full length when a counted edge lies within 0.2 ps of a moved bound. Over
  seeds 1 to 5 ``spacing_err_ps`` moved by -0.0008 to +0.0012 ps and ``deskewed_err_ps`` by at
  most -0.0028 ps, inside the +-0.01 ps by which windows 2 to 6 cycles apart already differed in
  the full-length run. The nominal runs start at the generated table's lock point, which now
  holds tt, ss and ff, and search only when the final run is off by more than the 0.5 % that the
  search accepts; at tt and ff every figure but ``search_runs`` was the same. A nominal run took
  408 to 486 CPU s against 605 to 623, and a sample 77 to 99 against 95 to 151.
- Monitor bench: ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device ("Reducing
  trtol to 1 for xspice 'A' devices"), so the check reading, which holds d_cosim and its bridges,
  took about twice the steps of the filter run behind the composition (52,612 points and 440 s at
  ff). The reading now sets ``xtrtol=7``, the filter run's own tolerance: 24,095 points, and the
  same code, composition difference and measured duty at tt, ss and ff. The filter level at each
  decision moved by -0.29 to +0.61 mV. A hand run of the tt filter deck at trtol 1 gave a filter
  error of 0.1061 % against 0.1258 % at 7, so the composition carries about 0.02 % of duty of step
  error; it was left as it is. Every operating point of the ladder and offset decks failed the plain
  Newton run and converged by gmin stepping; those decks now set ``noopiter``, with every tap and
  offset the same to 10 digits. Sample 1 took 202 to 227 CPU s against 346 to 507.
- Model bench: the fit's window tuning reuses the probe periods of its mid-rail call, from the same
  decks, and the ISF estimate starts the divider-edge runs as soon as the clean run gives the carrier.
  The ring, fit and ISF runs use 3 workers in place of 2. ``python3 benches/model.py --corner ff``
  went from 6:04 to 4:20 of wall time with every printed figure and ``params.json`` the same.
- Flow: 4 threads in place of 2. Three runs gave the same figures and the same database hash at
  every step, and detail routing took 253 to 310 s.

Tried and not kept: ``.options bypass=1`` nearly halved the loop deck's analysis time but moved
the ring's start from its kick (first feedback edge 6.42 ns against 7.81 ns); shorter open-loop
runs move the divider and driver delays that the preset reads; ``noopiter`` on the monitor's
transient decks moved the filter error by 0.0003 %; a sample window moved by 6 periods would
start before the spacings settle to within 0.02 ps.

The ``.ci/run`` of commit db830a0, with these cuts, took 73 min 10 s of wall time on a fresh clone,
with its spec check in 3,580 s and its faults check in 775 s (6 of 7, every failure pending). The machine was slower a CPU
second than in the run of 46f44b3: the ring bench's decks, which no cut touched, took 497.6,
605.0 and 769.0 CPU s at ss, tt and ff against 275.5, 342.2 and 454.5, and the loop at ff and
N = 16 took 1,987 CPU s against 1,589. The cut runs took less than before in spite of it: the
monitor's sample 1 took 282 to 305 CPU s against 350 to 679, and its 60 samples 4,745 CPU s in
all; the phases bench's nominal runs took 662 to 700 CPU s against 739 to 797. Sample 1 of the
phases bench, whose check deck no cut touched, took 987 against 758. The figures of the rows, on
the extracted ring with the other blocks from their schematics, were those of the run before: ``phase_spacing`` 24.924 ps and ``deskewed_err`` 3.720 ps at mean
+ 3 sigma, ``deskewed_err_corners`` 1.985 to 3.474 ps. Whether the cuts bring the whole run
under 60 minutes on a machine at the speed of the earlier run was not shown here.

Failure met: the first test of the phases bench's edge guard placed ph0's edge exactly on a moved
bound but kept the test clock's +-2 ps alternation from cycle to cycle, so the edge lay 2 ps off
the bound and the guard was never exercised. Fix: the test sets the alternation to zero and
checks both sides of the bound.


8 Phase path, second cut
========================

The phase path's second cut lowers the trims' power and device count, holds the buffers' duty
within 50 +-2 % over the whole operating range, halves the skew detectors' power, lets each SAR
step settle for two reference cycles, and widens the trim codes to six bits. Each subsection
below gives one block's design, its runs and the failures met. The figures of the merged design
in the sign-off benches are in 8.7.

8.1 Phase trim, second cut
--------------------------

``spice/phase_trim.sp`` delays one phase by a 6-bit code on t0 (LSB) to t5, code 0 the
shortest delay and code 32 at reset. The phase passes two inverters. The first, with
1.2 um2 of input gate, drives node x, and the second, sized for the phase loads, drives the
output. Node x alone carries the bank. Each bit is a pair of MOS capacitors with the gate on
x: a PMOS whose source and drain sit on the code line, and an NMOS whose channel is grounded
through an NMOS switch gated by the code line. A set bit inverts the PMOS while x is in the
lower part of the swing and the NMOS while x is in the upper part, so each edge of x sees
about the same added charge before it crosses the second inverter's threshold. The code lines
drive the capacitors directly, without code inverters or line drivers. The cell has 22
devices, against 34 in the first cut, and x is its one internal node with a full swing
beside the six switch nodes. Its ports are
given in the table below.

=========  =========  ==================================================
Port       Direction  Function
=========  =========  ==================================================
in         in         phase from its buffer
out        out        trimmed phase to the flop, tap and detectors
t0 to t5   in         code, t0 the LSB, CMOS levels
vdd, vss   supply
=========  =========  ==================================================

The weights are set by gate length. A pair's delay grows a little faster than its length,
so the lengths lie slightly under binary: 0.204, 0.392 and 0.747 um for bits 0 to 2, two
0.731 um fingers for bit 3 and four and eight 0.712 um fingers for bits 4 and 5, all 0.42 um
wide. The PMOS capacitor's channel charge flows through its code line on each edge and
returns on the next, so the line draws no net current but must be driven from a low
impedance.

8.1.1 Results
~~~~~~~~~~~~~

The figures of the adopted cell are given in the table below, from the schematic with the
estimated wire load. Each curve ran as ``python3 benches/phase_trim.py --corner C`` on
commit 25dccf4, the sigma as ``--no-curve --samples 30 -j 1`` at tt (seeds 1 to 30) and the cost as
``--cost``. The range runs from code 32 to the usable ends, codes 1 and 62, and every worst
figure is the worse of the two edges.

==============================  ==========  ==========  ==========  ===============
Figure                          tt          ss          ff          Target
==============================  ==========  ==========  ==========  ===============
Step, largest                   1.061 ps    1.573 ps    0.930 ps    1.5 ps at tt
Step, smallest                  0.775 ps    1.063 ps    0.548 ps    above 0
Range up, code 32 to 62         29.05 ps    34.43 ps    22.47 ps    22 ps
Range down, code 32 to 1        30.72 ps    36.54 ps    23.67 ps    22 ps
Duty moved over 64 codes        0.089 %     0.847 %     0.528 %     under 0.3 %
Duty at code 32                 50.09 %     49.75 %     50.06 %
Trim power at code 32           210.5 uW    190.1 uW    234.3 uW    125 uW at tt
Added power at code 32          165.0 uW    152.4 uW    180.3 uW
Delay sigma at code 32          2.172 ps                            under 1 ps
==============================  ==========  ==========  ==========  ===============

The sigma is that of the fall edge, the rise edge's being 1.586 ps, with means of 162.86 and
154.74 ps over the 30 samples. The delays from the trim's input to its output, rising and
falling edge, at codes 0, 32 and 63 are given in the table below, from the same curves.

=====  ==================  ==================  ==================
Code   tt                  ss                  ff
=====  ==================  ==================  ==================
0      129.22, 121.58 ps   166.43, 158.49 ps   103.81, 96.76 ps
32     161.77, 153.34 ps   210.56, 196.24 ps   128.26, 124.65 ps
63     191.90, 183.36 ps   250.26, 231.82 ps   151.46, 151.11 ps
=====  ==================  ==================  ==================

Eight cells in a 10 ns transient took 15.57 CPU s against 17.57 s for the first cut at
commit 4e598b3 (``--no-curve --cost``), both timed by ngspice's rusage with other runs on the
machine.

The step at tt, monotonicity and the range of 22 ps at every corner meet their targets. The
power, the delay sigma and the duty moved at ss and ff do not, and are set out below. The
range at ff falls short of the aim of about 26 ps, so it covers 4 sigma of a per-phase
correction only up to about 5.6 ps of sigma. The phases samples that measure that correction
were not run.

8.1.2 Power
~~~~~~~~~~~

The loads alone take most of the budget. A cell of two bare inverters, the second one 1.5/3 um
at minimum length, read 98.9 uW at tt, of which the 40 kOhm tap takes about 20 uW (an estimate from its
current) and the phase node's load most of the rest. An input stage strong enough for the
sigma below raised that to 116 to 127 uW with no bank, and the adopted bank, which moves
code 32 by 32 ps at tt, brings the cell to 210.5 uW. A capacitive trim spends 2 VDD I per ps of shift on
both edges in each cycle, I being the current that charges x, so the shift of code 32 alone
costs f 2 VDD I 29 ps, near 85 uW for each mA. 125 uW was not reached with any cell that also
kept the sigma near 1 ps.

8.1.3 Delay sigma
~~~~~~~~~~~~~~~~~

The sigma follows the time that x takes to cross, not the bank. A linear 24 or 50 fF in place
of the bank gave 0.84/0.93 and 1.16/1.31 ps (rise/fall, 20 samples), the bank's pairs at a
similar delay 1.19/1.70 ps (candidate 10), and the same 50 fF cell driven from a 60 ps pulse in
place of the buffer gave 1.14/1.26 ps, so the buffer's edge is not the cause. An output stage
four times larger changed nothing (1.16/1.78 ps), and an input stage four times larger, at
549 uW, gave 0.95/1.21 ps. Longer input gates at the same strength were worse (4.26 ps fall
with 0.6 and 0.4 um), probably because their slower edge keeps the pull-up near its
threshold for longer. The figures point to the input stage's current mismatch over the time
that x takes to cross, 150 to 160 ps from input to output at code 32, with the PMOS side the
worse. The first cut reached 0.853 ps with 7 and 12 um input devices
and half its bank behind the 12 um output stage, at 454 uW.

8.1.4 Duty at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~

The duty moved stays at 0.089 % at tt but reaches 0.847 % at ss and 0.528 % at ff. The
rising edge of the output follows the falling edge of x, pulled down by the input stage's NMOS, and the
falling edge follows its PMOS. The bank's charge is matched for both edges, but the two
currents that move it change ratio over the corners. Over codes 0 to 63 the rising edge
moves 14 % further than the falling one at ss and 12 % less far at ff, against 1.5 % at tt,
so no balance at tt serves both. The first cut kept the figure at 0.08 and 0.09 % there, with
each output edge passing one bank on a rising node and one on a falling node. The fix is a second banked node of the opposite edge, which costs either a
bank on the phase output, slowing the edge into the loads, or a four-inverter chain.

8.1.5 Failures met
~~~~~~~~~~~~~~~~~~

1. A PMOS capacitor alone, with the code on source and drain, loads x only while it is
   below VDD less the PMOS threshold. In candidate 2 the PMOS-only bit 0 moved the falling
   output edge 2.27 ps and the rising one 0.94 ps. Fix: each bit pairs it with a switched
   NMOS capacitor that loads the upper part of the swing.
2. Minimum-length pairs were the first units, and their overlap made the off bank take 45 uW
   at code 0 (144 uW against 179 uW at code 63). Fix: weights set by gate length in 0.42 um
   fingers, so the off units carry little overlap.
3. The two lowest bits on the output node, with the upper four on x, let x's drive be weak,
   but the rising edge stepped back 0.09 ps at code 4 and the sigma read 5.9 ps. Fix: every
   bit on x, behind an input stage of 2/0.2 and 5/0.15 um.
4. A res_high_po resistor between the input stage and x, to set the delay by a matched
   resistor, gave 205 to 313 ps of delay and 2.2/4.0 ps of sigma, since x's exponential edge
   is slow at the second inverter's threshold. Fix: none kept, the resistor was dropped.
5. Candidate 12, with bits 0 to 3 at binary lengths, over-weighted bits 2 and 3 by 10 and
   13 %, with rising-edge steps of 1.20 to 1.26 ps at codes 8, 24, 40 and 56 and falling-edge
   steps of 0.64 to 0.70 ps at 16, 32 and 48. Fix: lengths under binary, which left every
   step between 0.78 and 1.06 ps at tt.
6. A trial cell with a gate length under 0.15 um stopped ngspice with an empty netlist, since
   the kit has no model bin there. Fix: no unit shorter than 0.15 um.

8.1.6 Candidates
~~~~~~~~~~~~~~~~

The candidates tried are given in the table below. Each power figure is ``trim_power_uw`` at
code 32, tt, from a run of the bench deck cut to a few codes, and each sigma is from
``--samples N --cell FILE`` at tt on the widened bench of commit f8d1ee7 with the candidate
netlist. Candidates 1 to 12 were not committed. The shift is the delay of code 32 less that of
code 0, rising and falling edge.

====  ===========================================================  ========  ===========  ==========  =======
No.   Cell                                                         Power     Sigma r/f    Shift at    Samples
                                                                   (uW)      (ps)         32 (ps)
====  ===========================================================  ========  ===========  ==========  =======
1     Bare inverters, 0.5/1 um into 1.5/3 um, no bank              98.9      2.75/1.87    --          10
2     Weak input 0.84/0.3, 2.2/0.3 um, minimum-length pairs on x   163.2                  36/54
3     Weak input, bits 0 and 1 on the output, 2 to 5 on x          134.5     5.90/4.32    35/36       10
4     Input 2/0.2, 8/0.15 um, no bank                              126.9     0.72/0.61    --          10
5     Input 2/0.2, 8/0.15 um, 17 ps of bank                        148.8     1.03/1.08    17/8.5      10
6     Input 2.4/0.6, 6/0.4 um (3.84 um2), long gates               226.7     1.40/4.26    39/60       20
7     Input four times larger (9.6/0.2, 24/0.15 um)                549.0     0.95/1.21    32/27       20
8     Output stage four times larger (10/0.3, 20/0.15 um)          364.4     1.16/1.78    22/22       20
9     res_high_po between input stage and x                        195.4     2.17/4.00    52/68       20
10    Input 2.4/0.2, 6/0.15 um, pairs of 0.75 um                   234.6     1.19/1.70    27/27       30
11    Input 2/0.2, 5/0.15 um, pairs of 0.6 um, output 1.5/0.3      196.8     1.48/1.99    28/27       30
12    As 11, upper bits 0.624 um                                   200.1     1.51/2.05    29/28       30
13    As 12, lengths under binary (commit 4871363)                 205.8                  31/30
14    As 13, lengths 6 % longer, adopted (commit 25dccf4)          210.5     1.59/2.17    33/32       30
====  ===========================================================  ========  ===========  ==========  =======

The best cell against all targets is the adopted one. It meets the step, the range of
22 ps at tt, ss and ff, monotonicity, the input capacitance and the device count. It misses
the power (210.5 uW against 125 uW), the sigma (2.17 ps against 1 ps) and the duty moved at
ss and ff (0.85 and 0.53 % against 0.3 %), each after more than three recorded attempts. The
phases bench, whose untrimmed spacing row carries the trims' sigma, was not run with this
cell, and neither were the loop and monitor benches nor crossings A to D.


8.2 Six-bit trim codes
----------------------

Every trim code is now six bits, 0 to 63, with 32 at reset. ``rtl/deskew.sv`` resets the codes
to 32, centres them on a mean of 32 at the start and after each sweep (the sum of the eight codes
is nine bits), and ends with deskew_fail when a step or a centring would put a code at 0 or 63.
TRIM0 to TRIM7 hold bits 5:0 and read back the code in use, and glostrobe_ctrl's outputs t0 to
t7 are six bits wide. In ``spice/glostrobe.sp`` the phase_outputs subcircuit, the top and the
eight trim instances carry t<k>5, and ``benches/phase_buffer.sp`` holds its trims at code 32.
``benches/cosim/deskew_cosim.sv`` gives the 48 code bits on two vectors of 24, below the 32-bit
limit of the d_cosim shim (7.8). The composer, ``glostrobe/deskew.py`` and the phases bench take
the trim's delays at codes 0, 32 and 63, and the lock table's columns are ``trim0_ps``,
``trim32_ps`` and ``trim63_ps``. The logic bench's deskew cases start from codes 0 and 63, read
32 from TRIM0 to TRIM7 after reset, and judge a part against a table of 32 steps below code 32
and 31 above.

The runs on the branch's commit 9a29575 are given in the table below, with CPU seconds (user and
system) by ``/usr/bin/time``. The flow ran on two cores under ``taskset``, with its own four
threads, and took about 16 minutes of wall time.

=============================================================  =========================================  =====
Command                                                        Result                                     CPU s
=============================================================  =========================================  =====
``python3 benches/logic.py``                                   34 cases, 0 failures, 0 unknown            58.6
``python3 benches/logic.py``, ``deskew_chop_dropped.patch``    7 failures, every deskew case but one      81.7
``python3 benches/logic.py``, ``band_decision.patch``          20 failures                                78.9
``python3 benches/flow.py``                                    0 violations, 0.3858 and 0.2447 ns
``python3 -m pytest -q tests``                                 827 passed, 1 expected failure             15.1
=============================================================  =========================================  =====

Each patch was applied by ``patch -p1`` to a copy of the tree. Under the chop fault only
``deskew_without_offset`` passed, as with five bits. The flow's worst setup slack is at the slow
corner and its worst hold slack at the fast corner, with the 5 % derate, on 2,963 standard cells
and 23,758 um2, taps included. The reset test saw 88 output bits unknown before the first reset
against 79 on commit 4e598b3, the eight new code bits and the TRIM read's bit 5, and none after it.

The committed ``benches/phases_lock.txt`` holds the five-bit trim's delays, so the phases bench
and ``make phases_lock`` were not run here. Its reader now fails on it and names
``make phases_lock``, and ``test_the_committed_lock_table_reads_and_holds_tt`` is marked as a
strict expected failure that turns into a failure once the table is regenerated. To check that
the decks still build, the phases bench's calibration deck (``phases.calibration_deck``) was run
by a scratch script at tt, in 12 CPU s, with a stand-in of the five-bit cell whose t5 port drives
nothing. It read 125.715, 125.642 and 172.111 ps at codes 0,
32 and 63, which are the five-bit cell's figures at codes 0, 0 and 31 in the lock table, so every
phase's bits 0 to 4 reach the cell in order. The monitor and loop benches were not run.

Failures met:

1. The first flow (commit 9d1f42f) routed with no violation but read -0.0715 ns of setup slack at
   the slow corner, with 3,010 cells. Cause: cmp arrives 5 ns after the falling edge of ref_clk,
   and its path ran through the six-bit step adder into the range-end test that clears mon_sel,
   timer and window. Fix: the range end is decoded from the code before the step (at most 1 on
   an earlier step, at least 62 on a later one), which is the same function.
2. ``tests/faults/deskew_chop_dropped.patch`` no longer applied, since its context held the adder
   of the five-bit code and the centring comment. Fix: the patch was made again from the new
   source with the same two changed lines and its opening lines.
3. The five-bit beyond-range case (ph4 40 ps late) lies inside the six-bit range, and a phase
   beyond it does not reach deskew_fail from reset. Cause: a code moves at most one code a sweep
   by its own step, and the centring takes part of that back, so 16 sweeps from code 32 reach
   neither end. A scratch script through ``glostrobe.deskew.compose`` on the RTL of commit 9a29575,
   with 1.5 ps a code and no offset, put ph3 late by 50 ps at code 4 after 16 sweeps with 3.5 ps
   left, and late by 60 ps at the same codes with 13.5 ps left, both with deskew_done. With the
   sweep limit at 32 in a scratch copy of the RTL, 55 and 60 ps ended with deskew_fail after 18
   sweeps, and 50 ps converged. Fix in the bench only: the case writes ph4 to
   12 and the others to 35 before the start, and then ends with deskew_fail. The sweep limit was
   left at 16, so from reset a phase far beyond the range ends with deskew_done.
4. The five-bit lock table has as many fields a row as the six-bit one, so the reader took its
   codes 16 and 31 for 32 and 63. Fix: the reader checks the column line against its own columns.

The sweep limit of 16 no longer serves six-bit codes. A code moves at most one step a sweep by its
own decision, and the centring after the sweep takes part of that back, so 16 sweeps from code 32
reach neither end. Runs through ``glostrobe.deskew.compose`` on the RTL of commit 9a29575, at
1.5 ps a code with no comparator offset and ph3 late, ended a phase 50 ps late at code 4 with
3.5 ps left, and one 60 ps late at the same codes with 13.5 ps left, both with deskew_done after
16 sweeps. The first had not converged, and the second lies beyond the range and should have
failed. In ``rtl/deskew.sv`` the limit is now the number of steps from the reset code to code 0,
``SWEEPS = 1 << (CODE_BITS - 1)`` with ``CODE_BITS`` taken from the width of the TRIM code, which
gives 32 sweeps. ``SWEEPS`` is a local parameter, and the sweep counter and its port are six bits
wide, as are the sweep wires in glostrobe_ctrl and the two cosim wrappers. ``glostrobe.deskew``
derives the same limit from the trim width for the benches and tests. The logic bench's
beyond-range case starts from the reset codes again, with ph4 60 ps late, and must end with
deskew_fail before the limit. Its cycle bound is the first sweep and 32 later sweeps (10,109
cycles), and the toggling case, now ``deskew_toggles_to_the_sweep_limit``, runs 32 sweeps. In
the deskew tests the 60 ps phase also starts from the reset codes, a new test takes a 50 ps phase
with 0.5 mV of offset to deskew_done before the limit, and the toggling test expects 32 sweeps
in 9,804 cycles. The hunk of ``deskew_chop_dropped.patch`` now starts five lines lower, with
the same lines and opening lines.

With the limit at 32 the same compose runs ended 55 and 60 ps with deskew_fail at code 0 after 18
sweeps (5,648 cycles). The 50 ps phase came within a step of T/8 and, with no offset and so no
dead zone, toggled between two codes to the 32-sweep end with 1.5 ps left. With 0.5 mV of offset
it ended with deskew_done after 18 sweeps and 0.5 ps left. The runs on the tree of commit 9ba5613
are given in the table below, with CPU seconds (user and system) by ``/usr/bin/time``.

=============================================================  =========================================  =====
Command                                                        Result                                     CPU s
=============================================================  =========================================  =====
``python3 benches/logic.py``                                   34 cases, 0 failures, 0 unknown            74.4
``python3 benches/logic.py``, ``deskew_chop_dropped.patch``    7 failures, every deskew case but one      131.1
``python3 benches/logic.py``, ``band_decision.patch``          20 failures                                100.7
``python3 benches/flow.py``                                    0 violations, 0.4056 and 0.2462 ns         680.9
``python3 -m pytest -q tests``                                 828 passed, 1 expected failure             11.9
=============================================================  =========================================  =====

Each patch was applied by ``patch -p1`` to a copy of the tree, and under the chop fault only
``deskew_without_offset`` passed, as before. The flow ran on two cores under ``taskset``, with its
own four threads, in about 7 minutes of wall time. Its worst setup slack is at the slow corner and
its worst hold slack at the fast corner, with the 5 % derate, on 3,098 standard cells and 24,336
um2, taps included, against 2,963 cells and 23,758 um2 on commit 9a29575. The phases bench was not
run, since the committed lock table still holds the five-bit trim's delays.


8.3 Phase buffer, second cut
----------------------------

The input pair's output common mode is held at the threshold of the inverters that follow, at
every corner, by a bias shared by the eight buffers (``spice/phase_bias.sp``, instance ``xbias``
in ``spice/pll.sp``). Each buffer's tail still senses its own output common mode through two
sense resistors (``xrc1``, ``xrc2``, about 200 kOhm each). A degenerated NMOS sink (``xls``,
``xrl``) on the sense node draws a current set by the shared gate ``vbn``, which lowers the tail's
gate below the common mode by the current times half a sense resistor, so the common mode settles
that much above one tail Vgs. The tail is a low-threshold device of 27.5/0.5 um, whose Vgs lies
below the threshold at every corner with no sink current, so the sink only ever raises the
common mode.

The bias holds four parts. A replica of one pair side at 1/16 of the pair's current (eight loads
in series, the pair device and the tail at 1/8 of one side's width, one sense resistor and half a
buffer's sink) gives the buffers' common mode at node ``cmr``. A low-threshold diode on a
200 kOhm resistor stands for the ring's crossing level on the replica pair device's gate, so the
replica tail sees the buffers' tail voltage. A quarter-size copy of the buffer's inverter with
its input tied to its output gives the threshold at node ``trip``. A five-transistor amplifier
with low-threshold PMOS inputs sets ``vbn`` so that ``cmr`` equals ``trip``, and 0.45 pF of MIM
on ``vbn`` sets the loop's dominant pole. The loop closes through the replica only, never through
the ring-driven pairs.

The ports that changed are given in the table below.

=============  ======  =========  ==================================================
Block          Port    Direction  Function
=============  ======  =========  ==================================================
phase_buffer   vbn     input      sink gate from the shared bias, after ``out``
phase_bias     vbn     output     sink gate for the eight buffers
phase_bias     vdd     supply     the buffers' supply
phase_bias     vss     ground
=============  ======  =========  ==================================================

The sensing stays local to each buffer because of mismatch. A tail gate driven from a shared
node moves the common mode by gm R / 2, about 8, times the tail's own threshold offset, an
estimated 16 mV at 1 sigma for the first cut's tail, while local sensing passes that offset about one to
one. The sink's current is 1 to 3 uA and its degeneration resistor holds its own mismatch under
1 mV of common mode. The input pair (``xm1``, ``xm2``) is unchanged, so the ring's load is the same.

8.3.1 Results
~~~~~~~~~~~~~

All figures come from the schematic of the buffers and the bias with the extracted ring
(capacitance only), on the netlists of commit 971ebc6, run by hand on this machine. The duty of
the bench's eight buffers with their real loads (trim at its reset code, retiming flop, monitor
tap, skew detector, divider or its dummy) ran as ``python3 -m glostrobe.bench phase_buffer
--corner CORNER`` or ``--at PROCESS,VDD,TEMP,RES,CAP``, about 4 minutes a run. The table below
gives the least and greatest phase duty at each target and the band that the bench's search
picked, with the figures of commit 4e598b3 at crossing A from a hand run of the same bench at
the design review for comparison.

=======================  ===============  ===============  ==================  =========
Corner or crossing       800 MHz (%)      500 MHz (%)      bands (800 / 500)   power 800
=======================  ===============  ===============  ==================  =========
tt_025C_1v80             49.75 to 49.89   49.70 to 49.79   2 / 8               5.126 mW
ss_125C_1v71             50.56 to 50.80   50.23 to 50.34   0 / 4               4.327 mW
ff_n40C_1v89             49.34 to 49.41   49.49 to 49.57   6 / 14              6.140 mW
A, ss, -40 C, 1.71 V     48.74 to 48.98   49.23 to 49.38   0 / 3               4.097 mW
A, commit 4e598b3        53.03 to 53.36   52.92 to 53.07
B, ff, 125 C, 1.71 V     49.88 to 49.99   49.78 to 49.85   5 / 13              5.023 mW
C, ss, 125 C, 1.71 V     50.45 to 50.62   50.25 to 50.34   2 / 8               4.572 mW
D, ff, -40 C, 1.89 V     49.46 to 49.55   49.55 to 49.63   3 / 8               5.530 mW
=======================  ===============  ===============  ==================  =========

Every duty lies within 50 +-2 %, the least margin being 0.74 % at crossing A at 800 MHz. The
power is that of the eight buffers and the bias. The buffer's delay from the input crossing to
its output at 800 MHz grew from 357 to 388 ps at tt, and to 481 ps (rise) at crossing A.

From short transients of the bias beside eight buffers on the running ring at band 0 (a hand
deck, not kept), the
buffer's mean output common mode stood within -11 to +17 mV of a full-size inverter's threshold
at tt, ss, ff and crossings A to D, against -35 to +127 mV before. The quarter-size inverter's
threshold lay -4 to +20 mV from the full one's. The replica's diode sat 8 mV above the ring's
crossing level at crossing A, where the tails have about 0.1 V across them, and 73 to 215 mV
above it elsewhere, where they have 0.19 to 0.39 V and the error matters less. The bias drew
55 uW at tt, 28 uW at crossing A and 75 uW at ff.

The chain's delay sigma ran as ``python3 benches/phase_chain.py --corner tt --samples 30 -j 1``
(seeds 1 to 30) with the bench of commit c51f62b: two buffers of opposite phase on one bias,
each into a trim at code 16 and a phase's loads, driven by the ring's swing at 800 MHz through
1 kOhm. The sigma is that of one
chain. The chain's own share is half the variance of the two chains' difference, since the
bias's mismatch moves every phase alike. The first cut ran in the same bench on a copy of commit
4e598b3 with the bias removed from the deck.

=====================  ==========  ===========  ==========  ======
Cell                   Delay       Sigma        Own share   CPU s
=====================  ==========  ===========  ==========  ======
First cut (4e598b3)    483.2 ps    4.049 ps     4.418 ps    120.7
Second cut (971ebc6)   514.2 ps    3.677 ps     3.094 ps    135.1
=====================  ==========  ===========  ==========  ======

The sigma misses its 2.2 ps target. The pair alone gives about 2.1 ps, and its size is held by
the ring's band 0 at ss. The fall edge, the worse one, is timed by the inverter's minimum-length
PMOS, and the delay into the trim grew by 31 ps. Neither was mended here.

The crossings bench gained two rows on this duty at crossing A, ``crossing_duty_a_500`` and
``crossing_duty_a_800`` (at least 47 and at most 53 %, the 2 % target printed beside them). It
runs the phase buffer bench's deck at A and takes the phase duty farthest from 50 % at each
target. ``signoff sim signoff/glostrobe.toml crossings --corner tt_025C_1v80`` on commit c51f62b
gave 49.23 % at 500 MHz and 48.74 % at 800 MHz, and 5.27 and 31.7 % of overlap and 1.379 and
8.132 % of drift margin at C and D, with every row met, in 605.6 CPU s against 314 s in the
``.ci/run`` of commit db830a0, with one ring worker. The duty run itself took 321 s of wall
time beside other runs, so the rows add about 300 CPU s to the spec check.

``signoff sim signoff/glostrobe.toml ring --corner tt_025C_1v80`` on the same commit, with one
ring worker (``GLOSTROBE_WORKERS=1``), met every ring row in 350.9 CPU s: range 274 to 1214 MHz, least overlap 21.57 %, band 0 at mid-rail
1070 MHz against 1059 MHz in the ``.ci/run`` of commit db830a0, and drift margin 5.228 % against
6.846 %. At ss_125C_1v71 the same bench met every row in 257.5 CPU s, band 0 at mid-rail at
843.7 MHz against 837.7 MHz, so band 0 did not slow. The pair's gate is unchanged, and its
operating point moved with the lower common mode.

The eight buffers and the bias draw 5.126 mW at tt in the bench's 800 MHz run (842.4 MHz) and
4.100 mW at 500 MHz, against 4.940 and 3.966 mW for the first cut in the same bench on commit
4e598b3 (833.8 and 495.0 MHz, 338 CPU s). The second cut adds 186 uW at 800 MHz, over the 150 uW
aimed at, of which the bias takes 55 uW, the sinks an estimated 26 uW and the rest the pair's and the
inverters' currents at the lower common mode. Its figures at 800 MHz there were 50.25 to 50.41 %
of duty and 357 ps of delay.

8.3.2 Failures met
~~~~~~~~~~~~~~~~~~

Each was met in hand decks on this branch (a buffer, the bias and the running ring at band 0,
``.op`` and short transients) before the cell was committed.

1. The first replica took the pair device's gate from a 2 um low-threshold diode on a fixed
   current, which sat 50 to 90 mV below the ring's crossing level at tt and crossing A. The
   replica's tail then had 18 mV across it at A, against about 0.1 V in the buffers, and the
   amplifier ran to its rail. Fix: a 1 um diode on 200 kOhm, 8 mV from the ring's level at A.
2. With a standard 33 um tail, and with a low-threshold 11 um one, the tail's Vgs at A stayed
   above the threshold with no sink current, because the tail there works in triode at 0.1 V,
   so the buffers' common mode stood 46 to 64 mV high. Fix: a low-threshold tail of 27.5 um.
3. With the 22 um low-threshold tail and an undegenerated sink, the operating point at ff and
   crossing D had every tail cut off and the buffers' outputs at the rail. Cause: once the tail is
   off, the sink's current through the replica's sense resistor pulls ``cmr`` down by itself, so
   the loop holds a second state. Fix: the source resistor caps the sink's current, whose largest
   shift leaves the tail on at every corner.
4. The sense resistors of the first cut (0.35 by 49 um) are about 50 kOhm, since res_high_po has
   about 320 Ohm a square, so a shift of 0.18 V took 7 uA a buffer and about 110 uW in all. Fix:
   0.35 by 196 um (about 200 kOhm), about 1.8 uA a buffer at tt.
5. A driver at a fan-out of 3 into the trim (NMOS 2.9 um, PMOS 5.8 um, and the same dummy) raised
   the eight buffers' power at tt from 5.046 to 5.390 mW in the reduced deck and moved the duty up
   by 0.6 % at tt and 1.5 % at A, to 51.61 to 51.87 % at ss. The driver was kept at its size.
6. The lower common mode raised the pair's current, 2 (VDD - vcm) / R. The loads were lengthened
   from 47.4 to 49 um to hold it, which saved about 55 uW of the eight buffers at tt.
7. The chain bench's first deck chose each chain's input edge by comparing the chain's name in an
   ``if``, which ngspice's control language took as false for both names, so chain a was timed
   from the wrong edge (1.14 ns). Fix: one difference vector a chain, no comparison.
=======


8.4 Skew detector, second cut
-----------------------------

Each window is now one static gate, w_k = not (startb_k or ph_(k+1)), where startb_k is ph_k
inverted while skew_en is high. The window rises when ph_k's inverter turns on the lower PMOS
of the pull-up stack and falls when the NMOS on ph_(k+1) turns on, so the end takes one stage
and the start two, and no falling edge moves either. ph_(k+1)'s PMOS is the upper device of the
stack, so the stack's middle is at VDD when a window starts. The eight start inverters share one
30 um footer, which skew_en opens. With skew_en low, a small PMOS holds each startb_k at VDD,
which holds every window low through its NMOS, a second one holds each stack's middle at VDD,
and a third holds the shared foot at VDD. Every node then has a conducting path to a rail. The
block has 66 devices against 82 in the first cut and needs no inverted enable. Each phase drives
one start inverter and the end NMOS and upper PMOS of the window before it.

The main sizes are listed below with their reasons, which the netlist repeats.

==============  =====================  ========================================================
Device          Size                   Reason
==============  =====================  ========================================================
Footer          NMOS 30/0.15, nf=6     its bounce weakens the windows whose inverter is low
Start NMOS      NMOS 1.5/0.15, nf=2    threshold match against ph_k's edge
End NMOS        NMOS 2/0.15, nf=2      threshold match against ph_(k+1)'s edge
Hold NMOS       NMOS 0.84/0.15         low level close to the end NMOS's, so duty hardly moves
Upper PMOS      PMOS 8/0.15            settling within the window, a load on the phase only
Lower PMOS      PMOS 3.5/0.15, nf=2    the largest load on startb_k
Enable holds    PMOS 0.42/0.15         idle only
Output wire     3 fF                   taps beside the output
==============  =====================  ========================================================

The window taps and the heads of the mean's strings are placed beside the detector outputs, as
the phase taps are beside their phases, so that the run to the monitor is on the taps' far ends,
which ``mon_window`` already loads with 10 fF. An output then carries 3 fF of wire in place of the
10 fF that the first cut's bench put on it (the top deck had none). The bench's loads now follow
``mon_window``: filter A's 40 kOhm tap and one of filter B's strings of eight tap units, both to
0.125 VDD. The first cut's bench took the string as a second 40 kOhm tap, so its loads drew about 1.8
times the current of the real ones. The taps' resistance is unchanged, because it sets filter A's time constants,
which the duty path shares, and the 62 kOhm source that the skew path's dividers see.

The skew-mode power at tt is shared as given in the table below, from the bench deck's nominal
transient in the run folder of ``python3 benches/skew_detect.py --corner tt`` on commit eb9c837,
rerun by a scratch driver with the taps, the output wire, or both removed, and with the pull-ups
on separate supplies. The shares do not add exactly, since the loads also change the edges.

==================================================  =========  =======
Part                                                uW         Share
==================================================  =========  =======
Whole block with its loads                          495.7      100 %
Taps (removed, wire kept)                           85.6       17.3 %
Output wire, 3 fF a window (removed, taps kept)     55.2       11.1 %
Taps and wire together                              151.8      30.6 %
Start inverters' supply                             111.7      22.5 %
Output stacks' supply, taps and wire included       384.0      77.5 %
==================================================  =========  =======

Each femtofarad of wire on the eight outputs costs about 18 uW, so the 10 fF of the first cut's
bench would add about 130 uW. The first cut's netlist (commit 4e598b3) with the new loads drew
834.8 uW at tt, by a copy of the new bench with that netlist's node names and 3 fF on each
output.

The detector's figures are given in the table below, from the schematic with estimated wire
loads, by ``python3 benches/skew_detect.py --corner CORNER`` on commit eb9c837, one ngspice run at
a time. The width rows are from ``--samples 30 -j 2`` (seeds 1 to 30) at tt. The first cut's
figures are those of 7.10 (commit b1d045b, the old loads) and, in the last column, its netlist
of commit 4e598b3 on the new loads at tt.

================================================  =======  =======  =======  ==========  ==========
Figure                                            tt       ss       ff       First, tt   First, new
================================================  =======  =======  =======  ==========  ==========
Extra width, mean of the eight windows (ps)       -27.99   -29.48   -24.64   -0.16       6.67
Extra width, spread of the eight windows (ps)     0.047    0.048    0.048    0.047       0.048
Gain against a spacing error on ph1 (mV/ps)       1.380    1.324    1.448    1.388       1.414
Gain, % of VDD/T                                  95.8     96.8     95.8     96.4        98.2
Largest residual of the line over ±20 ps (ps)     0.019    0.076    0.002    0.026       0.015
Window move at 47 and 53 % duty (ps)              0.063    0.080    0.059    0.151       0.149
Output as ph1 starts to rise (V)                  1.700    1.577    1.802    1.682       1.736
Output low (mV)                                   4.8      7.6      3.1      4.6         3.0
Power in skew mode at 800 MHz (uW)                495.7    462.3    536.8    988.7       834.8
Idle power, mean over the transient (nW)          115.6    641.6    85.8     3.2         3.2
Idle leakage by ``.op``, phases low (nW)          9.9      198.6    2.2      8.1         8.2
Largest swing of a detector node when idle (mV)   388      384      381      258         258
Idle, largest mean of a node from its rail (mV)   15.8     21.1     11.8     not run     not run
Idle, largest node from its rail by ``.op`` (mV)  6.7      8.7      5.5      not run     not run
Load on ph0 in skew mode (fF)                     14.2     14.2     14.4     11.0        11.0
Load on ph0 when idle (fF)                        12.6     12.7     12.6     8.9         8.9
Width sigma over 240 windows (ps)                 0.746                      0.843
Width sigma about each part's mean (ps)           0.736                      0.857
Largest width from its part's mean (ps)           2.03                       2.00
CPU s, nominal                                    30       30       30       173
================================================  =======  =======  =======  ==========  ==========

The power meets its 0.5 mW target at tt with 4.3 uW to spare, and the width sigma meets its
1 ps with 25 % margin. The gain misses the first cut's figure by 0.6 % at tt (1.380 against
1.388 mV/ps) and by 2.4 % on the same loads (1.414), because the stack's output is still settling
when the window ends. The residual of the line is better than the first cut's printed figure at
tt and level with it at ss, but 0.003 ps worse than the first cut on the same loads. The duty
move is less than half the first cut's. A lower PMOS of 4 um met the gain (1.3905 mV/ps, 0.031
ps residual) at 512.4 uW, and was not kept because the power is the row's target.

In idle no node toggles and each is held. At ``.op`` the largest distance from a rail is that of
a window output (6.7 mV at tt), held by its NMOS against the taps' current from the filters'
level. In the transient it is that of a stack's middle, whose mean sits 15.8 mV above VDD at tt.
ph_(k+1) couples onto that node through the 8 um upper PMOS, and the 0.42 um enable PMOS holds
it, so it rises to 2.03 V and falls to 1.64 V at tt and returns to VDD between edges. This is
the swing in the table. The transient's mean is 106 nW over ``.op``'s leakage at tt, 0.07 fC a
period, and its path was not traced.

The windows are about 28 ps short of T/8, since the end takes one stage and the start two, so
filter A and filter B sit at 10.3 % of VDD in place of 12.5 %. With ideal windows of T/8 less
27.985 ps in the monitor's skew-mode operating point (``skew.Bench.levels`` by a scratch driver,
tt, commit eb9c837), filter A's output moves from 0.318 to 0.280 V and the divided filter A from
58.80 to 57.75 % of VDD (1.0584 to 1.0395 V), alike on both divided nodes. The difference at
equal windows stays at 0.0004 mV and the signal at 0.593 mV for a 1 ps change of window 0 alone.
``python3 benches/skew_pair.py --corner tt --runs none -j 1`` on commit 4e598b3 and on commit
eb9c837 printed the same figures (divided A 58.80 %, signal 0.6782 mV a ps, equal windows
0.0004 mV, idle 15.55 nW), since its decks drive the monitor from ideal windows and hold no
detector. Its mean and selection runs were not run. One chopped pair at the short windows'
level ran by a scratch driver on the bench's own decks (``skew.pair_deck``, tt, commit eb9c837),
every window T/8 less 27.985 ps, window 0 offset by 0.5 ps as the bench's pairs take it, and the
filters precharged to that operating point. Both decisions said window 0 was longer, with 0.375
and -0.300 mV between the comparator's inputs, and the pair drew 89.03 uW. The same pair at T/8
(``python3 benches/skew_pair.py --corner tt --runs pairs --offsets 0.5 -j 1``, commit eb9c837,
719 CPU s) agreed with 0.368 and -0.284 mV, and drew 89.10 uW.

Failures met. Unless named otherwise, the runs are of ``python3 benches/skew_detect.py --corner tt``
with the new loads and scratch sizes over commit 4e598b3, the schematic.

1. The first sizes (stack PMOS 3.5 um each, start and end NMOS 2 um, footer 4 um, hold NMOS
   0.42 um) gave 445.0 uW but a gain of 94.6 %, an extra width of -40.1 ps, and 0.075 ps of
   residual. Cause: the series stack settled too slowly within the window. Fix: the upper PMOS
   on the phase grew, where its gate costs this supply nothing.
2. With a 4 um footer the residual reached 0.131 ps and the duty move 0.369 ps. Cause: the foot's
   bounce at each start lifted the inverters that were low and weakened their windows, so
   windows interacted. Fix: a 30 um footer, 0.036 ps and 0.254 ps.
3. The duty move stayed at 0.254 ps, alike in all eight windows. Cause: a window is held low by
   the end NMOS after ph_(k+1) rises and by the 0.42 um hold NMOS after it falls, whose low level
   against the taps was higher, and the duty sets how long each holds. Fix: the hold
   NMOS at 0.84 um, 0.063 ps.
4. An end NMOS of 1 um, tried to balance the start's extra stage, gave a width sigma of 1.264 ps.
   Fix: 2 um, and the windows stay short.
5. A high-threshold upper PMOS saved 3.4 uW of crowbar current at the window's end but raised the residual
   from 0.028 to 0.045 ps. It was not kept.
6. The idle swing in the bench named the first cut's nodes. Fix: the new node names, and the
   distance of each node's mean from its rail, in the transient and at ``.op``, as new figures.
=======


8.5 Monitor SAR settling
------------------------

In duty mode the ladder's tap line carries the comparator's preamplifier pair, 221 to 231 fF of
input since the resize for skew mode (7.11), through the tap switch and the string, about
9 kOhm at the middle tap. The sequencer set each trial code on a rising reference edge and
clocked the comparator half a period later, so the tap had 10 ns to settle. The first trial code
follows the 32 (in the check reading 5) settling cycles at code 0, so its step is 176 to 194 mV,
and at its decision the tap still stood 15.7 mV below tap 16 at tt, 26.6 mV at ss and 8.1 mV at
ff. In the middle of code 15's window the filter lay 5.7 to 17.5 mV below tap 16 there, so the
first decision said 1, the four after it said 0, and the check reading read code 16 where its
composition gives 15.

Three designs were open: two or more reference cycles a bit, a buffer on the tap whose offset
joins the composition, or a reset of the tap line between decisions. The reset is excluded,
since every decision would then start about 9 mV from its tap at 55 % duty. A tap buffer is
another amplifier on the monitor's supply, biased while mon_en is high, whose own step response
must settle within half a cycle at ss and whose offset each sample must measure. Two cycles a
bit change only the sequencer and the reading time, so they were built first and measured.

``rtl/sar.sv`` takes ``BIT_CYCLES`` reference cycles a bit, 2 by default (1 gives the earlier
sequencer). The trial code goes onto the ladder at a bit's first rising edge, and the comparator
is clocked only in the second half of the bit's last cycle, 30 ns after the code. A reading
takes 42 cycles (0.84 us) in place of 37, and the ports are unchanged. The bench's check reading
keeps its 5 settling cycles, and its deck runs 5 cycles longer (``glostrobe/monitor.py``,
``BIT_CYCLES``, which a test ties to the RTL's default). The logic bench's ``monitor_reading``
case now checks the reading's length and that each decision's trial code stood on the ladder
1.5 periods before it. With ``BIT_CYCLES`` set to 1 by hand, that case alone failed on both
counts.

The check reading of sample 1 was run by ``python3 benches/monitor.py --corner C --seed 1`` at
tt, ss and ff, with the one-cycle sequencer on a copy of commit 4e598b3 and with two cycles on
commit a955b6d, two runs at a time beside other sessions' runs. Every figure is from the
schematic netlists of the monitor, phase-buffer and trim blocks. The one-cycle runs printed the
measured duties and reading errors of sample 1 in the ``.ci/run`` of commit a73448a, so they
drew the same devices as the sign-off's sample. The figures are given in the table below. The
tap residue is the tap at the first decision less tap 16 from the ladder's ``.op``, both read
from the run's own files, and the largest later one is taken over the other four decisions.

======  ======  =====  ========  ==========  ============  ===========  ===========  ========  ========
Corner  Cycles  Code   Composed  Difference  Reading less  Tap residue  Largest      Reading   Sample 1
        a bit   read   code      (%)         duty (%)      (mV)         later (mV)   points    CPU s
======  ======  =====  ========  ==========  ============  ===========  ===========  ========  ========
tt      1       16     15        0.645       0.759         -15.69       -10.79       16,906    256.3
tt      2       15     15        0           0.114         -0.37        0.25         23,463    397.2
ss      1       16     15        0.645       0.849         -26.61       -18.67       15,344    235.9
ss      2       15     15        0           0.204         -1.59        0.74         21,295    387.8
ff      1       16     15        0.645       0.569         -8.11        -4.81        18,107    356.6
ff      2       15     15        0           -0.076        -0.07        0.13         25,115    450.7
======  ======  =====  ========  ==========  ============  ===========  ===========  ========  ========

With two cycles the check reading equals its composition at tt, ss and ff. The largest residue
left, 1.59 mV at ss on the first decision, is 0.09 % of duty and 14 % of a code, against 13.4 mV
between the filter and tap 16 at that decision, so no third cycle is needed. It can move only a
duty within 0.09 % of transition 16 at ss, which the composition does not model. The reading's
time points rose by 39 % at every corner. Its analysis time rose from 199, 181 and 278 s to 348,
326 and 368 s at tt, ss and ff, more than the points, because the machine's load differed
between the runs. In CI the check reading of each corner should therefore cost about 40 % more,
an estimated 80 to 120 CPU s.

``signoff sim signoff/glostrobe.toml monitor --corner tt_025C_1v80 -j 2`` on commit a955b6d ran
the 20 samples in about 13 minutes of wall time. It met ``monitor_error`` at 0.5925 % at mean +
3 sigma (limit 1.5 %, target 0.75 %), with ``error_pct`` from 0.363 to 0.532 %, the figures of
the ``.ci/run`` of commit a73448a, since the composition does not depend on the sequencer. Its
sample 1 read code 15, equal to its composition, in 279.0 CPU s, with the reading's 23,463 time
points in 224.4 s of analysis, and the other samples took 46.3 to 62.9 CPU s. The same reading
took 347.6 s in the hand run above. ss and ff were not run with 20 samples.

The waveforms of the two-cycle hand runs show the comparator moving the filter's output as well,
and the composition holds none of it. When mon_en rises and the comparator and ladder power up, the
output falls 44 mV at tt and recovers near the filter's slow mode (about 80 ns here), so in the
check reading, with 5 settling cycles, it stood 3.9, 6.5 and 1.7 mV below the composition's level
at the first decision at tt, ss and ff. Each tap step also couples through the input pair onto the
filter. The 94 mV step before the second decision at tt moved it by 6.6 mV (7 %), which decays at
the same slow mode. At the second decision the output stood 7.8, 9.0 and 6.6 mV below that level at
tt, ss and ff, and by the fifth within 0.5 mV of it. The check reading's margins at the second and
third decisions are 33 to 87 mV, so it cannot see this. At the first decision the recovery from
mon_en's rise, which the field's 32 cycles do not leave, offsets the first step's share.

``make bist CORNER=tt BIST_STEP=5 -j2`` on commit 920ce63 (logic and netlists of a955b6d,
schematic, nominal devices) made five full readings from an empty filter after 32 cycles, in
2,800.5 CPU s in all. They are given in the table below, with the filter output at the decision
that set the code less VDD times the duty plus the nominal filter error of 0.126 %.

=========  ====  =========  =========  ==========================  ============
Duty (%)   Code  Reading    Reading    Filter above its level at   Step before
                 (%)        less duty  the deciding decision (mV)  it (mV)
                            (%)
=========  ====  =========  =========  ==========================  ============
39.616     0     40.323     0.707      --                          --
44.800     7     44.839     0.039      --                          --
50.006     16    50.645     0.640      5.5 (first)                 185
55.191     24    55.806     0.615      5.0 (second)                92
60.316     31    60.323     0.007      --                          --
=========  ====  =========  =========  ==========================  ============

The taps at those decisions, 0.9056 and 0.9972 V, put codes 16 and 24 near 50.19 and 55.28 % with
the nominal filter error, so 50.006 and 55.191 % should read 15 and 23. They read one code high,
because the coupled step held the filter output above the tap. The earlier sweep on commit
f4a752a, before the resize, read 15 and 23 at 49.99 and 55.13 %. Two cycles a bit therefore meet
the check reading against its composition, but the field reading still reads one code high for a
duty up to about 0.3 % below a transition that follows a large step. This is not fixed here.

Failures met:

1. The check reading read code 16 against 15 composed at tt, ss and ff. Cause: one reference
   cycle a bit left 4 to 15 % of the first trial code's 176 to 194 mV step on the tap line at its
   decision, behind the comparator's 221 to 231 fF inputs. Fix: two reference cycles a bit.
2. ``make bist`` read codes 16 and 24 at 50.006 and 55.191 % (0.640 and 0.615 % high). Cause:
   each tap step couples through the comparator's input pair onto the filter output, which then
   recovers at the filter's slow mode (about 80 ns), so 30 ns after a step of 185 or 92 mV it
   stood 5.0 to 5.5 mV above its level. Not fixed. A tap buffer would not remove it, since the
   coupling is at the pair. Holding the ladder at code 16 through the settling cycles removes the
   first step. A copy of commit 920ce63 with that change alone, in full readings at tt on the
   sweep's settings, read code 15 at 50.005 % (reading less duty -0.005 %, filter output 0.7 mV
   below its level at the first decision, 786.5 CPU s) but still code 24 at 55.196 % (0.610 %
   high, filter output 3.9 mV above its level at the second decision, 684.7 CPU s), and its check
   reading at tt read code 15, equal to its composition. It is not built here, since it leaves the
   92 mV steps. Those steps would need about 6 to 7 cycles a bit to fall under 1 mV at tt and ss
   by the slow mode alone, an estimate that was not simulated.
=======


8.6 Start-up fault and repairs
------------------------------

**Start-up fault.** The fault ``fault_fast_dropped`` on ``bias_error`` is replaced by
``fault_fast_low_in_reset``. Its patch, ``tests/faults/fast_low_in_reset.patch``, gives the
sequencer's ``fast`` flop a reset value of 0, so ``fast`` stays low through reset and start-up. The
v2i's switch then never shorts the 250 kOhm low-pass and its start current never flows, so the
offset core starts on its own start path and the offset share follows it with the low-pass's
time constant of about 2.5 us. The old patch stays on the logic bench as
``fault_fast_dropped_logic``, and the design and the reset length are unchanged.

The figures are given in the table below, from ``python3 benches/startup.py --corner CORNER`` on a
fresh clone of commit 4040565, and on a copy of that clone with the patch applied by
``patch -p1``, with the drawn ring's extraction and the other blocks from their schematics. CPU
seconds are by ``/usr/bin/time`` (user and system), one run at a time.

============  ==============  ==============  ===========  =====  ====
Corner        bias_error (%)  With fault (%)  Ring start   CPU s  CPU s fault
============  ==============  ==============  ===========  =====  ====
tt_025C_1v80  0.013517        46.094          7.73 ns      67     62
ss_125C_1v71  0.02664         45.656          12.26 ns     76     60
ff_n40C_1v89  0.015121        41.793          5.78 ns      73     70
============  ==============  ==============  ===========  =====  ====

In every run the largest distance lay at the start of band search, with the current below its
final value. The fault leaves the ring's start run unchanged.

Under the fault the tail current at tt came within 1 % of its final value 13.2 us after the ramp
began and within 0.2 % after 16.9 us, against the search's start at 4.01 us, so the row fails by
two orders of magnitude at every corner. ``signoff sim signoff/glostrobe.toml startup --corner
ss_125C_1v71`` on the unpatched working tree of commit 4040565 read 0.02664 %, met, in 65 CPU s.
The faults check of ``signoff run`` was not run.

**Shared noise readers.** ``glostrobe/edge_noise.py`` and ``glostrobe/isf.py`` imported each
other. The rawfile reader ``read_raw``, the subcircuit lister ``subcircuits``, the device path
``instance`` and the log-axis interpolation ``loglog`` now stand in ``glostrobe/measure.py`` beside
the wrdata reader, and both modules import them from there. They raise ``ValueError`` with the
same messages. ``IsfError`` was a ``ValueError``, and no caller caught it by name. Their tests call
the moved functions and expect the same messages.

**Extraction for hand runs.** A hand run's folder holds every leaf, so on a fresh clone every block
bench stopped for want of the ring's extraction. A hand run now makes a missing extraction by its
make target (``make build/extracted/ring.spice``) under a lock, so that parallel runs make it once,
and fails with make's output when make fails or leaves no file. Including only what a deck
instantiates was not taken: ``spice.prepare`` receives a deck only to find its kit cells, and
several benches prepare a folder before the deck that runs in it is written (the fit's ring folder,
the start-up bench's bias folder). On a fresh clone of commit 4040565 with no build folder,
``python3 -m glostrobe.bench phase_buffer --at ss,1.71,-40,high,high`` made the extraction and ran
in 368 CPU s, with a duty of 53.03 to 53.36 % at 800 MHz on the extracted ring, and ``python3 -m
glostrobe.bench div58 --corner tt``, whose deck holds no ring, ran in 142 CPU s. The first command
on a fresh clone of commit 4e598b3 stopped with the missing extraction.

**Progress of the whole run.** ``make loop`` printed nothing during its whole transistor run.
``spice.run`` now takes a progress callback. The run's output is read as it arrives, ngspice's
reference values are taken out of the log, and every 60th simulated time is passed on. ngspice
prints a reference value at most every quarter second of its CPU clock, so the whole run prints
about every 15 CPU s. The bias deck of the start-up bench at tt, run through the same path by
hand on commit 4040565, printed 7.700, 14.520 and 22.900 us of its 29.720 us at 16, 31 and 48 s
of wall time, in 58 CPU s and 42,793 time points, and its log held no reference value. The whole
run itself was not run.

**Ring spacing.** The phases bench already prints the ring's own spacing error at its nodes,
``ring_spacing_err_ps``, in every nominal run and sample (``split`` in ``glostrobe/phases.py``). The
stretch row ``ring_spacing`` now judges it at mean + 3 sigma over the same 30 samples as
``phase_spacing``, against the 11 ps target of the ring's next cut. It adds no run, and neither
``benches/phases.py`` nor ``glostrobe/phases.py`` changed. It was not run here.

**History comments.** These comments recorded earlier runs and now stand here, with the
reasons left beside the devices. No device line changed.

- ``spice/ring.sp``: with the input pair at 0.3 um, band 0 at mid-rail at ss fell from 838 to
  650 MHz on the extraction, and with the loads at 0.7 um to 475 MHz (7.1).
- ``spice/v2i.sp``: xv's noise, degenerated by its resistor, was 0.3 ps at tt. Doubling the
  length and width of xpd and xpo left their noise unchanged and took the bias corner from 136 to
  57 MHz at tt (7.3). xo's flicker was the largest v2i term at the loop's bandwidth, 3.9 ps of
  6.3 ps at tt, and 0.75 um cut it about a fifth.
- ``spice/mon_mux.sp``: the standard gates reached 17.5 kOhm near 0.55 VDD at ss, -40 C and
  1.71 V (7.4). The low-threshold gates hold under 0.9 kOhm there, and their lengths cut the off
  gates' leakage at 125 C by a factor of 2 to 6.

The runs behind the figures without a section were not named in the comments.

The following failures were met.

1. The start-up bench stopped on "fast never fell" whenever ``fast`` never rose, and signoff
   counts a bench that stops as no catch. Found by reading before the first patched run. The
   bench now judges a ``fast`` that never rose by its row and prints ``# fast never rose``. A
   ``fast`` high at the end of the run, or falling outside reset release to band search, still
   stops it.
2. The ``phase_buffer`` bench deck instantiates the ring (``xring``), so including only what a
   deck instantiates would not have let it run without the extraction. The extraction is made
   by its make target instead.
3. ``unset norefvalue`` did not turn ngspice's reference values back on after ``set
   norefvalue``: a 2 us RC deck printed 26 of them with no init file and none with both lines in
   it. The whole run's folder init now drops ``set norefvalue``, which changes only that print.


8.7 The merged second cut in the sign-off benches
-------------------------------------------------

The five blocks of 8.1 to 8.5 were merged with the six-bit logic, ``make phases_lock`` was rerun,
and the loop and phases benches were run by ``signoff sim`` at tt on the merged tree (schematic
blocks, extracted ring). The loop met every row at N = 16 and 10: phase error 23.98 and 2.867 ps,
model agreement 3.299 %, spur -68.4 dBc, duty 48.79 to 49.19 %, count error 0, and 11.7 mW at
N = 16 against the 11.5 mW target (``power_target``). Its transistor runs took 527.6 and 498.9
CPU s and its settling runs 184.9 and 181.8 CPU s, and the bench took 13 min 28 s of wall time
for both N.

Failure met: the phases bench's 30 samples gave ``phase_spacing`` 24.795 ps and ``deskewed_err``
8.561 ps at mean + 3 sigma (mean 4.155 ps), over the 6 ps limit that the first cut met at 3.720 ps.
Cause: the windows no longer followed the spacings. Each window's error less its spacing's error
had a sigma of 2.0 ps over the 240 windows, against the detector's own width sigma of 0.746 ps
(8.4), and deskew trims the windows, so that difference is what it leaves. Hand runs of seeds 2 to
9 (``python3 benches/phases.py --corner tt --seed N``, which draw the same devices as the sign-off's
samples) gave a sigma of 1.411 ps with the first cut's detector and 1.311 ps with the new detector
behind a trim output stage of twice the size. Their deskewed figures were 1.87 to 3.89 ps and 1.05
to 3.22 ps, against 3.15 to 6.74 ps for the same seeds as merged. The trim's output edge, about
half as steep as the first cut's, turned each detector's threshold mismatch into window width.
Fix: the trim's output stage is 3/0.3 and 6/0.15 um. The trims' nominal delays at codes 0, 32 and
63 fell to 146.3, 176.1 and 203.4 ps at tt and 114.5, 137.3 and 158.6 ps at ff (``make
phases_lock``), so their range about code 32 at ff is 22.8 ps down and 21.3 ps up over the full
codes.

With the doubled output stage, ``signoff sim signoff/glostrobe.toml phases --corner tt_025C_1v80``
on commit cfacae8 met every row at tt: ``phase_spacing`` 24.545 ps at mean + 3 sigma (mean
13.468 ps, sigma 3.692 ps), ``deskewed_err`` 5.839 ps at mean + 3 sigma (mean 2.852 ps, sigma
1.012 ps, largest 5.603 ps in sample 13, whose comparator offset was drawn at 1.133 mV),
``phase_spacing_corners`` 3.385 ps and ``deskewed_err_corners`` 2.370 ps at nominal. The stretch
row ``ring_spacing`` read 15.167 ps against its 11 ps target. Each window's error less its
spacing's error had a sigma of 1.249 ps over the 240 windows. Sample 1's transistor check decided
0 and 0, as the composition did. The bench took 12 min 46 s of wall time and 3,517 CPU s for the
30 samples and the nominal run (user time), against about 5,400 CPU s for the same runs in the
``.ci/run`` of commit 4e598b3. Both spacing rows pass with little margin, so the next cuts of the
ring and the deskew's composition must widen it.

The same samples' phase duties spread from 46.13 to 50.98 % (sigma 0.83 to 1.15 % by phase), the
nominal run's from 48.88 to 49.00 %. No row judges the duty under mismatch. The buffer's local
common-mode sensing passes each pair's own offset and the tail's threshold mismatch into the
duty, and the next cut of the buffer should take it.

``signoff sim signoff/glostrobe.toml BENCH --corner tt_025C_1v80`` of the start-up, model, monitor
and crossings benches on commit 68ccc8d, the merged second cut, met every row at tt but the
project's ``rj_margin``. The start-up bench read ``bias_error`` 0.0135 %. The model bench read
bandwidth 2.998 to 3.299 MHz, peaking 0.84 dB, a random-jitter estimate of 9.856 ps (9.753 ps
before) and a lock time of 7.417 us. The monitor bench read ``monitor_error`` 0.536 % at mean + 3
sigma over its 20 samples, and sample 1's check reading read code 15, equal to its composition,
in 311.9 CPU s. The crossings bench read overlap 5.27 and 31.7 %, drift margin 1.379 and 8.132 %
at C and D, and the buffer's duty at crossing A 49.86 % at 500 MHz and 49.70 % at 800 MHz with
the doubled trim output stage. The first fresh-clone ``.ci/run`` of the merge stopped within a
minute at the drawn ring's own sign-off, whose bench loads the extraction with the undrawn
schematics and did not yet add the buffers' bias (``unknown subckt ... phase_bias``). The bench
now adds it.


8.8 Sign-off time of the second cut
-----------------------------------

The ``.ci/run`` of commit 68ccc8d on a fresh clone with an empty HOME, with nothing else on the
machine, took 59 min 18 s of wall time (``/usr/bin/time``), its spec check 2,685 s and its faults
check 848 s. The table below gives the spec check's runs by bench and kind, as the benches print
``cpu_s``, beside the figures of the ``.ci/run`` of commit 4e598b3 at the design review. The
model, logic and flow benches print none.

====================================  ====  ==============  =========  ======================
Run kind                              Runs  CPU s a run     CPU s      CPU s, commit 4e598b3
====================================  ====  ==============  =========  ======================
Loop, N = 10 and 16                   6     914 to 1,253    6,368      8,148
Phases, mismatch sample               29    66 to 102       2,556      6,120 (all 33 runs)
Phases, sample 1 with the check       1     657             657
Phases, nominal run                   3     379 to 418      1,206
Monitor, sample without the reading   57    48 to 95        3,748      4,790 (all 60 runs)
Monitor, sample 1 with the reading    3     279 to 327      895
Ring                                  3     327 to 546      1,268      1,478
Crossings                             1     495             495        309
Start-up                              3     71 to 79        222        226
Total                                                       17,414     21,071
====================================  ====  ==============  =========  ======================

The faults check's benches printed 1,320 CPU s: the ring bench at three corners under the swapped
bank weights (1,105 s) and the start-up bench at three corners under the fast-low fault (215 s).
The ring bench under the open via and the model bench under the filter-unit fault print none. The
spec check's total is under its budget of 18,000 CPU s and the faults' under 2,500. The loop's
transistor runs fell most, from the trims' 22 devices against 34 and the detectors' held idle
nodes, and the monitor's check reading rose with the second cycle a bit. The crossings bench
gained the buffer's duty run at crossing A. The faults check is still set by the model bench's
three corners under the filter-unit fault, which run one after another.

Failure met after the merge: in the ``.ci/run`` of commit 68ccc8d the monitor's check reading of
sample 1 read code 16 at ss where its composition gives 17, at a bench-measured duty of 50.833 %,
0.188 % above the reading, while tt and ff read their composed code 15. The hand runs of 8.5, on
the first cut of the buffer and trim, had read the composed code at every corner. The new buffer
and trim moved this sample's duty at ss near transition 17, and the composition, which holds
neither the tap steps' coupling onto the filter (8.5) nor the reading's own filter level, put the
transition on the other side. The cause was not isolated in this cut, and the check stays listed
as ``monitor_check_reading``. ``monitor_error`` was met at every corner in the same run (0.536,
0.776 and 0.551 % at mean + 3 sigma).

8.9 Pump start-up from a supply ramp
------------------------------------

The pump's cascode bias had a second stable state with no current. ``pcascode`` comes from the
diode ``xmp3``, whose current comes from ``nmaster`` and ``ncascode``, and those nodes are fed only
through the PMOS cascodes whose gates are ``pcascode``. While VDD rises, the 1 pF capacitors on
``pmaster`` and ``pcascode`` hold both at the rail, so every PMOS cascode starts off. The reference
amplifier runs from its resistor tail and its follower pulls ``pmaster`` to ground, but with
``xmp0c`` off no current reaches it. Only leakage leaves that state, which it does at 125 C and at
tt with a slow ramp, but not at -40 C. Every loop, pump and fit bench started from the DC
operating point, which ngspice solves in the live state, and the start-up bench powered up only
the v2i and the ring's tails, so no bench saw it.

The start-up bench now brings the pump up from supply ramps of 1 us, 50 us and 1 ms with no
initial condition (``uic``), holds the datasheet's 2.5 us reset, and pumps up and then down for
0.4 us each, with vctrl held at mid-rail through a current sense. The mean current over each
pulse's second half is judged against the operating point of the same pump by ``.op``, at every
corner (``pump_start``) and at crossing A with the typical corner (``pump_start_a``), both at most
0.2 %. The table below gives the figures of ``startup.pump_run`` at each corner by hand on the pump
of commit 031ada0 and on the pump with its start-up (schematic, 3.2 CPU s a corner for the three
ramps and the operating point).

==========================  ==================  ==================  ==================
Corner or crossing          Before, 1 us (%)    Before, worst (%)   With start-up (%)
==========================  ==================  ==================  ==================
tt_025C_1v80                100 (0.060 uA up)   100                 0.00056
ss_125C_1v71                0.0019              0.0092              0.0091
ff_n40C_1v89                100 (0.009 uA up)   100 (also 50 us)    0.0047
A (ss, -40 C, 1.71 V, high) 100.01              100.02              0.0022
==========================  ==================  ==================  ==================

The fix adds three devices. ``xmsu1``, a PMOS of 1/160 of a unit on ``pmaster``, pulls the node
``sudet`` up hard only when ``pmaster`` sits at ground, and sources 0.1 uA in operation.
``xmsu2``, an NMOS of 1/10 of a unit on ``nmaster``, holds ``sudet`` at 5 to 8 mV once the master
runs. That was read at crossing A and at six more crossings by hand (tt at -40 C and 1.71 V, ff at
125 C and 1.71 and 1.89 V, ss at -40 C and 1.89 V, fs and sf at -40 C and 1.71 V), where the 1 us
ramp also brought the pump up (54.8 to 84.1 uA up at isel 00, not compared with an operating point). ``xmsu3`` then pulls ``pcascode`` down only while ``sudet`` is high. The pump
bench (``python3 -m glostrobe.bench cp``) at tt, ss and ff gives the same static currents,
mismatch, spread and leakage to the printed digits, and its net charge at zero phase error moves
by at most 0.01 fC (-0.418 to -0.408 fC at tt, -0.966 to -0.961 fC at ss, 0.634 fC at ff).

The planted fault ``fault_pump_kick_wrong_node`` lands ``xmsu3``'s drain on ``pmaster``, which the
follower already holds low. Under it the pump reads 100 % at tt and 100.02 % at crossing A by
hand, so ``pump_start`` fails.

8.10 Loop bandwidth over temperature
------------------------------------

At -40 C the loop model's bandwidth rose to 6.19 MHz, against the 1.5 to 4 MHz of the
specification's row, which holds at every crossing of supply and temperature. The oscillator's
gain at the lock point in a band falls 1.6 to 1.8 times from -40 to 125 C (322 to 491 MHz/V at
ss, -40 C, 1.71 V against 200 to 280 MHz/V at ss_125C_1v71). The pump table infers a slow part
from a low band, but a cold slow or typical part runs fast and locks in the low bands that the
table kept for slow hot parts, so it took isel 01 where its gain was already highest. The model
had been fitted, and the table generated, only at the three sign-off corners, whose one slow
corner is hot.

The model crossings bench (``benches/model_crossings.py``) now fits the model on the extracted
ring at ss, -40 C, 1.71 V and 1.89 V (high resistors and capacitors) and at tt, -40 C, 1.71 V, and
judges bandwidth and peaking at every N with the held table. On the pump with its VDD/5
reference it read 5.763, 6.187 and 5.593 MHz at most (``signoff sim signoff/glostrobe.toml
model_crossings``, 563 CPU s).

Attempts, each on fits of the model at the thirteen crossings and corners of the table below
(``glostrobe.fit.fit`` by hand on the extracted ring, the other blocks from their schematics, 160 to
291 CPU s a fit):

1. The table and the steps alone. At one N and band the cold part and the hot part of one
   process share a setting, and their bandwidths differ 1.6 to 1.8 times. A current scale that
   fits both exists in every cell, and steps of 51, 68 and 85 uA with new boundaries would meet
   the rows, but ss_125C_1v71 at N = 16 would then take 51 uA and about 1.65 MHz. The jitter
   estimate there, 10.18 ps at 2.86 MHz and dominated by the oscillator, scales to about 13 ps,
   over the specification's 12 ps. Not used.
2. A pump reference proportional to absolute temperature from a self-biased core, two PNPs of
   1 and 8 emitters under an NMOS pair and a PMOS mirror. With a native pair the diode side
   leaves saturation at 125 C and vref rose 2.6 times from -40 to 125 C. With a low-threshold
   pair the emitter, the pair and the mirror do not fit under 1.71 V at ss, -40 C, where the
   mirror's drain held 0.28 V and vref moved from 0.219 to 0.258 V over the supply (``.op`` of
   the pump by hand). Not used.
3. The same PNPs, R1 and R2 with an amplifier that holds R1's top at the single emitter and
   drives the three PMOS sources. The stack is one source and one emitter. vref reads 0.333 V at
   tt, 1.64 times from -40 to 125 C at tt, and moves by 3.3 % at 25 C and 3.9 % at ss, -40 C from
   1.71 to 1.89 V. The reference amplifier then holds vsense at vref as before, so Icp times the
   filter resistor follows VT ln 8 R2/R1, the same resistor in all three places. Used.

The pump table was regenerated from the fits at the three sign-off corners on the new pump
(``python3 -m glostrobe.model`` on their params.json) and reads 00 at N = 12 and 16, and 00 up to
band 11 at N = 10 and band 6 at N = 14 with 01 above. With it every crossing holds both rows with
room, as the table below gives (greatest peaking over N, and the pump's current at isel 00). The
lock table of the phases bench holds the ring's lock points, which the pump does not move, so it
was not regenerated.

==========================  ============================  ============================  ==========
Corner or crossing          Before (MHz, dB)              After (MHz, dB)               isel 00 uA
==========================  ============================  ============================  ==========
tt_025C_1v80                2.998 to 3.299, 0.84          2.765 to 3.037, 0.89          63.1
ss_125C_1v71                2.578 to 3.127, 0.75          2.799 to 3.310, 0.71          67.6
ff_n40C_1v89                3.431 to 3.609, 0.97          2.501 to 3.149, 1.19          62.3
ss, -40 C, 1.71 V, high     4.186 to 5.763, 0.59          2.928 to 3.316, 0.73          43.3
ss, -40 C, 1.89 V, high     4.633 to 6.187, 0.56          3.051 to 3.360, 0.71          46.6
ss, 125 C, 1.89 V, high     2.759 to 3.648, 0.72          2.920 to 3.337, 0.69          71.2
tt, -40 C, 1.71 V           3.714 to 5.593, 0.75          2.760 to 3.140, 0.90          49.4
tt, -40 C, 1.89 V           3.747 to 4.189, 0.74          2.623 to 2.909, 0.93          53.1
tt, 125 C, 1.71 V           2.161 to 2.318, 1.00          2.709 to 2.916, 0.86          77.0
tt, 125 C, 1.89 V           2.274 to 2.457, 0.97          2.651 to 2.874, 0.87          81.0
ff, -40 C, 1.71 V, low      3.592 to 3.684, 0.94          2.699 to 2.763, 1.13          58.1
ff, 125 C, 1.71 V, low      1.992 to 2.090, 1.31          2.472 to 3.125, 1.13          90.6
ff, 125 C, 1.89 V, low      2.087 to 2.169, 1.27          2.381 to 3.160, 1.16          95.6
==========================  ============================  ============================  ==========

The new reference adds nine PNPs, 30 resistor units, eight transistors, a 64 um2 MIM and its own
start-up (``xrs1`` to ``xrs3``, which pull ``pg`` down while the single emitter sits low and hold
``refstart`` at 1 to 27 mV once it conducts). The pump start-up rows of 8.9 read under 0.01 % at
tt, ss, ff and crossing A with it, and the planted fault still reads 100 %. Under mismatch the
amplifier's offset adds to the 53 mV across R1, which moves the pump's current by a few percent
from sample to sample; no sample was run.

The pump bench (``python3 -m glostrobe.bench cp``, schematic) on the new pump reads the currents below. The
mismatch moves by at most 0.09 points and the leakage is unchanged. The net charge at zero phase
error follows the currents' new spread over temperature: -0.279 fC at tt (was -0.418), -1.382 fC
at ss (was -0.966) and +1.289 fC at ff (was +0.634), so the +-1 fC that the pump was designed to
is now missed at ss and ff as well as at crossings C and D (``crossing_pump_charge``). The
reference spur, which that charge sets, stood at -58.85 dBc or lower against -33 dBc before the
change. The bench's static sweeps now run before its transient. After the transient, ngspice's
DC solution of the new reference converged falsely, with ``e1`` at 42 mV while its PMOS source
was full on, and every current read about 2.3 times too high. A transient started from that state
left it within 10 ns, so it is not a state of the circuit.

============  ==========================  ==========================  ============  =============
Corner        isel 00, 01, 1x up (uA)     Before (uA)                 Mismatch (%)  Net charge (fC)
============  ==========================  ==========================  ============  =============
tt_025C_1v80  63.09, 78.84, 94.58         67.75, 84.66, 101.6         1.67 to 1.72  -0.279
ss_125C_1v71  67.55, 84.37, 101.2         54.49, 68.05, 81.65         1.88 to 1.98  -1.382
ff_n40C_1v89  62.32, 77.93, 93.46         84.98, 106.3, 127.4         1.47 to 1.55  +1.289
============  ==========================  ==========================  ============  =============

The model bench at each corner (``signoff sim signoff/glostrobe.toml model``) on the new pump and
table read bandwidths of 2.765 to 3.037, 2.799 to 3.310 and 2.501 to 3.149 MHz, peaking of 0.885,
0.711 and 1.19 dB, and jitter estimates of 10.25, 10.19 and 9.368 ps at tt, ss and ff, every
binding row met. The estimate at ff rose from 7.795 ps with the lower bandwidth there, and the
lock-time stretch row reads 7.457, 8.097 and 8.377 us. The model crossings bench read 2.760 to
3.360 MHz and at most 0.904 dB at its three crossings (``signoff sim signoff/glostrobe.toml
model_crossings``). The logic bench's two pump cases now take the highest N whose two sides of
the boundary differ (N = 14), since N = 16 takes 00 on both.

Failures met:

1. The start-up bench stopped under ``signoff sim`` on "unknown subckt ... cp". Cause: its
   ``cell`` list in ``signoff/glostrobe.toml`` lacked ``cp``, so signoff's netlist held no pump.
   Fix: ``cp`` listed for the bench.
2. The first core did not load. Cause: the native device has no model bin at L = 1 um, and the
   PMOS pull-up none at L = 40 um. Fix: the pair moved to other devices (attempt 2), and the
   pull-up is 0.42 by 20 um.
3. With the amplifier-held core, vref read 0.87 V at tt and 125 C. Cause: ``xrs2`` at 1 by 1 um
   could not hold ``refstart`` down against ``xrs1`` with the emitter at 0.54 V, so ``refstart``
   sat at 0.83 V and ``xrs3`` pulled ``pg`` down. Fix: ``xrs2`` at 4 by 0.5 um, which holds
   ``refstart`` at 1 to 27 mV at every crossing tried.
4. The pump bench read every static current about 2.3 times too high, from the false DC solution
   described above. Fix: its static sweeps run before its transient. This avoids the solver's
   path in that bench and does not change the circuit; no reference that the solver reaches from
   every start was tried.
5. The datasheet's register paragraph printed ``{nsel}`` literally after its pump text was edited.
   Cause: the edited string lost its ``f`` prefix. Fix: restored, and the generated paragraph was
   compared with the committed one.

8.11 Sign-off time with the pump's new reference
------------------------------------------------

The ``.ci/run`` of commit 3d88ff4 on a fresh clone with an empty HOME, with nothing else on the
machine, took 76 min 52 s of wall time (``/usr/bin/time``), its spec check 3,494 s and its faults
check 1,081 s. The table below gives the spec check's runs by bench, as the benches print
``cpu_s``, beside the run of commit 68ccc8d (8.8).

====================================  ====  ==============  =========  ======================
Bench                                 Runs  CPU s a run     CPU s      CPU s, commit 68ccc8d
====================================  ====  ==============  =========  ======================
Loop, N = 10 and 16                   6     1,164 to 1,536  8,207      6,368
Phases, samples and nominal runs      33    80 to 763       5,609      4,419
Monitor, samples                      60    49 to 455       5,438      4,643
Ring                                  3     441 to 691      1,679      1,268
Crossings                             1     598             598        495
Model crossings                       1     556             556        (new)
Start-up                              3     86 to 94        267        222
Total                                                       22,354     17,414
====================================  ====  ==============  =========  ======================

The monitor, phases, ring and crossings benches simulate no block that this change touched, and
took 17 to 32 % more CPU seconds than before, so the machine ran slower a CPU second in this run,
as in the run of commit db830a0. The new model crossings bench and the pump runs of the start-up
bench add about 600 CPU s. The spec check is over its budget of 18,000 CPU s and the run over its
60 minutes, both listed as ``ci_time``. The faults check's benches printed 1,992 CPU s (budget
2,500): the ring bench under the swapped bank weights 1,358 s, the start-up bench under the fast-low
fault 315 s and under the pump's misplaced start-up device 319 s, which read 100 % at tt and ff and
0.017 % at ss, where leakage at 125 C starts the bias.
