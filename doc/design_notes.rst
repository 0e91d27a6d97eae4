.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
glostrobe design notes
==========================

Each note below is a failure met while building the loop, with its cause and the fix that
went into the design or its benches. Figures name the run that made them.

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
device with ``*`` is read as more nodes or parameters. Reasons go on the line above the device,
or after ``$``.

1.5 Detector flops power up set and pump for a whole cycle
----------------------------------------------------------

In the first swap (``benches/loop_pump.sp``: transistor detector, pump and filter with a
behavioural oscillator) vctrl fell from its 0.90 V preset to 0.18 V before the first reference
edge. The kit flops of the detector settle to an arbitrary state at the operating point, and a
set UP or DN flop drives the pump until the next edge, 2 pC into the filter's small capacitor.
The loop bench now holds the detector's ``en`` low until 5 ns before the first reference edge,
as the sequencer's close_loop will, and the detector block has the ``en`` port for it.

1.6 Preset vctrl from the ring bench leaves a slow tail
-------------------------------------------------------

The first whole-loop run at tt (N = 16, stand-in hold source, 80 uA pump) ended with a phase
error of 276 ps, decaying with a time constant of about 610 ns. The preset came from the ring
bench, whose loads differ from the loop's, and was 27 mV above the settled vctrl, so the
filter's 68 pF capacitor had 1.8 pC to lose through the pump. That charge leaves as a tail of
about A = dV T / (Icp R), roughly 28 ps for each millivolt at 80 uA, which the zero lets decay
only slowly. The loop bench now takes the band and a first vctrl from a short ring run, then
makes two open-loop runs of its own deck (detector held off) and sets vctrl by a secant step
onto the target frequency. In the following run the preset landed within 0.3 MHz (about
0.7 mV) of the target.
