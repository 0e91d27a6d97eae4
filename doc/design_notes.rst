.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
glostrobe design notes
==========================

Each note below is a failure met while building the loop, with its cause and the fix that
went into the design or its benches. Every figure is from the schematic. Figures in section 1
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
frequency creep, which the preset cannot see in an 80 ns open-loop run. The rows stay in the
pending list until the creep is removed from the ring or the loop gain is raised.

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

- Drift at a fixed band was measured once, outside CI, on the ring before its re-tune (tt
  models, mid-rail, bands 0, 8 and 15): -2.2 to +4.6 % over -40 to 125 C at 1.80 V, and about
  +-7 % over 1.71 to 1.89 V at 25 C with vctrl following 0.5 VDD. The extremes were -11.6 %
  (-40 C, 1.71 V, band 15) and +10.0 % (125 C, 1.89 V, band 8). Whether a band chosen at one
  temperature holds its target at another is open and listed.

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
