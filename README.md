# glostrobe

glostrobe is the clock IP for the PHY of a DDR3 interface at 1000 to 1600 MT/s on SKY130 at 1.8 V.
It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 10, 12, 14 or 16 to
500, 600, 700 or 800 MHz. A four-stage differential ring with a 4-bit capacitor bank on every
stage gives eight phases 45 degrees apart, each converted to CMOS and loaded by a retiming flop.
The ring's tail bias is filtered through an RC low-pass between the V-to-I converter and the
ring, and a temperature-rising share of the tail current holds a band's frequency over -40 to
125 C. Logic in `rtl/` starts the bias, calibrates the band, closes the loop and watches lock. Every
analog block is a hand-written ngspice subcircuit on the kit's devices in `spice/`. The ring is
drawn (`layout/ring.py`), and every bench that simulates it takes its extraction. A duty-cycle
monitor reads any phase in the field: each phase feeds a transmission-gate mux through its own
40 kOhm tap, a two-section RC filter averages it, and a comparator with a preamplifier finds its
level against a 5-bit resistor ladder, one bit every two reference cycles, under the logic's SAR sequencer.

```
 ref_clk ──► pfd ──► cp ──► lpf ──vctrl──► v2i ──► RC ──vtail──► ring: 4 delay cells, MIM bank each
   en ──────►▲ │ wide, wide_fb         ▲ vhold ▲ fast (start-up)           │ 8 phases
             │ ▼                                               phase_buffer ×8 ──► ph[7:0], retime flops
             └──── div58 (÷5..8) ◄──── div2 (TSPC ÷2) ◄──── ph0      div2_dummy on ph1..ph7
                                   monitor: 40 kΩ per phase ──► mon_mux ──► mon_filter ──► comparator ◄── ladder
 logic (ref_clk domain, rtl/): sequencer, band_search, lock_detect, regs, sar
```

## 1 Results

The figures below come from the `.ci/run` of commit 68ccc8d on a fresh clone with an empty HOME
(section 6), the sign-off of the phase path's second cut, unless a paragraph names another run.
The ring is its drawn layout's extraction (Magic, capacitance only), and every other block is its
schematic with estimated wire loads, so ring, phases, loop and model figures are marked
extracted. signoff's own tables label these rows schematic, since it judges the models
configuration. Loop dynamics, jitter and lock time are from the loop model fitted at each
corner on the extracted ring. The random jitter is an estimate from the ring's impulse
sensitivity function and `.noise`, with the reference taken as noiseless.

The ring bench (`benches/ring.py`) tunes all 16 bands over the control window at each corner,
on the extracted ring. Its figures are given in the table below.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| range_low, lowest band at 0.30 VDD (MHz) | at most 500 | 274.0 | 208.5 | 384.8 |
| range_high, highest band at 0.70 VDD (MHz) | at least 800 | 1214 | 931.6 | 1617 |
| band_overlap, least adjacent overlap (%) | at least 3 | 21.57 | 9.504 | 32.99 |
| band 0 at mid-rail (MHz) | at least 824 at ss | 1070 | 843.7 | 1407 |
| band 15 at mid-rail (MHz) | at most 485 at ff | 327.1 | 238.3 | 472.2 |
| creep, band 0 or 15, 30 to 300 ns after a hard start (%) | at most 0.02 | 0.000035 | 0.000049 | 0.000051 |
| kick_offset, hard against gentle start (%) | at most 0.02 | 0.000060 | 0.000039 | 0.000052 |
| drift_margin at the far temperature (%) | at least 0 | 5.228 | 14.03 | 8.654 |
| Kvco of the band serving 800 MHz (MHz/V) |  | 363.9 | 268.0 | 383.1 |
| bias-filter pole, from the model's fit (MHz) |  | 167.4 | 134.5 | 204.7 |

The crossings bench (`benches/crossings.py`, `make crossings`) runs the ring bench's overlap and
drift margin on the extraction at crossing C (ss, 125 C, 1.71 V, low resistors and capacitors)
and D (ff, -40 C, 1.89 V, high ones), and the phase buffer bench's duty at crossing A (ss, -40 C,
1.71 V, high ones), once under the typical corner's name. Its own rows hold the specification's
thresholds, and the design targets of the second cuts stand beside them. The table below gives
its ring figures from the same run. The duty rows, `crossing_duty_a_500` and
`crossing_duty_a_800` (47 to 53 %, target 50 +-2 %), read 49.86 and 49.70 % there, against
53.03 to 53.36 % at 800 MHz on the first cut of the phase buffer (design notes, 8.3).

| Row | Limit | Design target | Crossing C | Crossing D |
|---|---|---|---|---|
| crossing_overlap_c, crossing_overlap_d (%) | at least 3 | at least 6 | 5.27 | 31.7 |
| crossing_drift_c, crossing_drift_d (%) | at least 0 | at least 2 | 1.379 | 8.132 |

Both rows are met at C and D. At C the ring misses the design targets, because its tails leave
saturation at ss and 1.71 V, so the bands rise only about 5 % above mid-rail there, and band 15
at ff leaves the bank no room to shrink (design notes, 7.1; listed as `crossing_ring_margin`).
The ring bench at tt, ss and ff above and at crossings A and B meets both targets.

The ring is drawn by `layout/ring.py`, a klayout.db script, and signed off alone by
`signoff run signoff/ring.toml` (kind analog): zero DRC errors in the kit's KLayout deck and
Magic's rules, an LVS match, and the row `ring_drawn_high`, band 0 at the top of the control
window on the extraction, loaded by its eight phase buffers. Its run in the same `.ci/run` ended
SIGNOFF PASS, with `ring_drawn_high` at 1213.5, 931.6 and 1616.9 MHz at tt, ss and ff. The
ratios of the extracted ring to the schematic were measured on the first cut (commit 23c74ac,
0.72 to 0.79 for band 0 and 0.92 to 0.95 for band 15 at mid-rail) and were not rerun on the
second.

The drawn ring covers 7,744 um2 (`ring.area_um2`) and carries 621.6 fF of wiring capacitance in
all (`ring.wiring_fF`), both figures from the same run. The second cut keeps the first cut's
floorplan and draws smaller bank units, each stacked up from its first-cut floor. The four stages stand in four columns in the
order 0, 1, 3, 2, so that no node spans more than two columns, and the eight node lanes on metal3
are of equal length. The bottom plates of each bank's MIM units form the node, and each unit has
its own switch and keeper beside it. Design notes, section 4, records the six layout changes that
brought band 0 at ss from 779.3 to 834.4 MHz at mid-rail on the first cut, and 7.1 the second.

![Drawn ring](layout/ring.png)

The model bench (`benches/model.py`) fits the edge-by-edge model from block benches at each
corner and judges N = 10, 12, 14 and 16 at their lock points with the pump setting that the
RTL's table gives for the band picked (section 3): isel 00 everywhere but at ff for N = 10 and 14,
which take 01. Its figures are given in the table below, from `signoff sim
signoff/glostrobe.toml model` at each corner on the working tree that became commit 4decadd, with the pump's reference
proportional to absolute temperature (extracted ring, other blocks schematic), and the `.ci/run` of
commit 3d88ff4 read the same. `rj_margin` is
the project's own row, a design target under the specification's 12 ps.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| bandwidth_min over N (MHz) | at least 1.5 | 2.765 | 2.799 | 2.501 |
| bandwidth_max over N (MHz) | at most 4 | 3.037 | 3.310 | 3.149 |
| peaking over N (dB) | at most 2 | 0.885 | 0.711 | 1.19 |
| random_jitter, estimate (ps rms) | at most 12 | 10.25 | 10.19 | 9.368 |
| rj_margin, the same estimate (ps rms), own row | at most 9 | 10.25 | 10.19 | 9.368 |
| lock_time, worst N, stretch (us) | at most 8 | 7.457 | 8.097 | 8.377 |

`rj_margin` is missed at every corner and stands in `signoff/pending` with these figures (design
notes, 7.3 and 8.10). The estimate at ff rose from 7.795 ps, as its bandwidth fell from 3.43 to
3.61 MHz to 2.50 to 3.15 MHz. The estimate's sources at N = 16 are given in the table below, each
as its own jitter (ps rms) and its share of the variance, from the same runs. The reference is
taken as noiseless.

| Source | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| ring cells | 5.419, 27.9 % | 5.639, 30.6 % | 4.429, 22.4 % |
| ring tails | 5.324, 27.0 % | 4.989, 24.0 % | 5.127, 30.0 % |
| v2i and bias filter | 6.537, 40.7 % | 6.443, 40.0 % | 6.189, 43.7 % |
| charge pump | 1.968, 3.7 % | 2.204, 4.7 % | 1.680, 3.2 % |
| loop filter resistor | 0.792, 0.60 % | 0.758, 0.55 % | 0.712, 0.58 % |
| dividers | 0.093, 0.008 % | 0.142, 0.020 % | 0.072, 0.006 % |
| detector | 0.363, 0.13 % | 0.426, 0.17 % | 0.471, 0.25 % |

The model crossings bench (`benches/model_crossings.py`) fits the same model on the extracted
ring, the other blocks from their schematics, at the three cold crossings, where the oscillator's
gain in a band is highest, and judges every N with the held table. Its figures are given in the table below, from `signoff sim signoff/glostrobe.toml
model_crossings` on the same tree. On the pump with its VDD/5 reference the greatest bandwidth
read 5.763, 6.187 and 5.593 MHz there (design notes, 8.10).

| Row | Limit | ss, -40 C, 1.71 V, high | ss, -40 C, 1.89 V, high | tt, -40 C, 1.71 V |
|---|---|---|---|---|
| crossing_bw_min, least bandwidth over N (MHz), own row | at least 1.5 | 2.928 | 3.051 | 2.760 |
| crossing_bw_max, greatest bandwidth over N (MHz), own row | at most 4 | 3.316 | 3.360 | 3.140 |
| crossing_peaking, greatest peaking over N (dB), own row | at most 2 | 0.733 | 0.713 | 0.904 |

The loop bench (`benches/loop.py`) takes the two-run form. Its settling run keeps the detector,
pump, filter and hold source as transistors, co-simulates the logic in Icarus through ngspice's
d_cosim, and replaces the V-to-I, ring and dividers by a behavioural oscillator fitted at the
corner to two open-loop runs of the whole transistor deck. It starts from preset codes with a
0.5 ns reference step at the detector, runs 3.41 us, and judges the last 20 reference cycles.
Its transistor run is the whole deck for twenty reference cycles from the secant preset: ten in
lock give the edge count, spur, duty and power, and the step and ten more give the sign of the
first correction and the model's agreement. The table below names the run of each figure, all
from the `.ci/run` of commit 3d88ff4, with the pump's reference proportional to absolute
temperature (extracted ring, other blocks from their schematics).

| Row | Run | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| lock_typical and lock_corners, phase error (ps), N = 16 | settling run | at most 100 | 25.61 | 19.14 | 20.85 |
| lock_typical and lock_corners, phase error (ps), N = 10 | settling run | at most 100 | 4.082 | 13.25 | 13.54 |
| reference cycle at which lock rose, N = 16 | settling run |  | 68 | 67 | 69 |
| reference cycle at which lock rose, N = 10 | settling run |  | 68 | 67 | 69 |
| model_agreement (% of the step), N = 16 | transistor run | at most 20 | 3.554 | 3.736 | 2.1 |
| reference_spur (dBc), N = 16 | transistor run | at most -33 | -69.55 | -73.04 | -61.93 |
| duty_low (%), N = 16 | transistor run | at least 47 | 48.71 | 48.18 | 49.23 |
| duty_low (%), N = 10 | transistor run | at least 47 | 49.05 | 48.74 | 49.43 |
| duty_high (%), N = 16 | transistor run | at most 53 | 48.87 | 48.39 | 49.36 |
| duty_high (%), N = 10 | transistor run | at most 53 | 49.14 | 48.85 | 49.51 |
| power (mW), N = 16 | transistor run | at most 20 at tt | 11.93 | 10.31 | 14.92 |
| count_err, output edges less 10 N, N = 16 | transistor run | 0 | 0 | 0 | 0 |
| count_err, output edges less 10 N, N = 10 | transistor run | 0 | 0 | 0 | 0 |
| correction_ok, sign of the first correction, N = 16 | transistor run | 1 | 1 | 1 | 1 |
| correction_ok, sign of the first correction, N = 10 | transistor run | 1 | 1 | 1 | 1 |
| static offset at the lock point's vctrl (ps), N = 16 | detector and pump bench |  | -20.58 | -19.45 | -8.938 |
| static offset at the lock point's vctrl (ps), N = 10 | detector and pump bench |  | -0.5242 | -15.13 | -0.623 |

The power figures include the monitor idle, with its ladder and comparator powered down and
every mux gate off. Since commit d837380 the loop's whole decks build the top with the monitor's
mux and filter only, since its idle comparator and ladder touch no phase and took about a third
of every time step; their supply comes from an `.op` of the whole monitor held idle, printed as
`monitor_idle_uw` (0.001 uW at tt in `signoff sim signoff/glostrobe.toml loop --corner
tt_025C_1v80` on the working tree of d837380, and 0.001011 uW in the `.ci/run` of d8a73ad), and
joins the power (design notes, 5.15). In the `.ci/run` of a73448a it read 18.83 to 36.19 uW with
the resized comparator, which the skew path's idle deck traces to the solver leaving the SR latch
at its balanced point (design notes, 7.12), and in the `.ci/run` of 68ccc8d 18.83 to 36.19 uW. The
power at tt, 11.93 mW, is 2.01 mW under the first cut's 13.94 mW, mostly from the trims' second cut,
and over the 11.5 mW design target of that cut (`power_target`). Each loop run took 914 to 1,253
CPU s, its transistor run 384 to 560, against 965 to 1,589 for a run in the `.ci/run` of 46f44b3
(design notes, 8.7). The static offset, the edge offset of zero
net pump charge at the loop's vctrl, is also the model's offset.

The phases bench (`benches/phases.py`) sets the extracted ring, its v2i, the eight loaded phase
buffers, the divider on ph0's buffer output with dummies on ph1 to ph7, the eight trims at code 32,
the top's retiming flops, monitor taps, skew detectors, wire estimates and the monitor's mux and
filter to 800 MHz. Every run starts at the nominal lock point of its corner, taken from a
generated table (`make phases_lock`). The nominal run at each corner searches the band and vctrl
afresh only when its final run there lies more than 0.5 % from 800 MHz, the search's own
acceptance, and a mismatch sample fails when its frequency lies more than 9 % from 800 MHz. A
sample judges its window four of its own periods earlier than the 12 ns settling of the nominal
runs, in a run that ends as much sooner, and reruns at full length when an edge that a figure counts lies within
0.2 ps of a moved bound. Each run prints the largest deviation of the eight adjacent rising-edge spacings
from an eighth of its own period. The nominal run at each corner selects ph0 to ph7 in turn
through the mux, judging each selection over six cycles two cycles after its select edge; each
mismatch sample holds ph0 selected, the worst selection at nominal (design review, M-5 and M-6).

The same bench runs the deskew. Each run holds the detectors in skew mode, and their eight window
means give the spacings that the monitor compares. `rtl/deskew.sv` runs in Icarus against them,
with the trims' nominal delays at codes 0, 32 and 63 from the generated table and a comparator
offset drawn at the skew-mode sigma of 0.620 mV from the sample's own seed, and a second
transistor run at the codes it reached gives `deskewed_err_ps`. In sample 1 one decision pair
runs on transistors with the RTL co-simulated, the whole monitor fed from the sample's windows,
from filters precharged to the windows' means and 5 cycles of settling, and its decisions and
code must equal the composed ones (design notes, 7.15). The table below gives the figures of the
`.ci/run` of commit 68ccc8d.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| phase_spacing_corners, no mismatch, every trim at code 32 (ps) | at most 25 | 3.385 | 4.475 | 2.750 |
| phase_spacing, mean + 3 sigma of 30 samples, every trim at code 32 (ps) | at most 25 | 24.54 |  |  |
| ring_spacing, the ring's own error at its nodes, mean + 3 sigma of 30 samples (ps), stretch | at most 11 | 15.17 |  |  |
| deskewed_err_corners, no mismatch, at the reached codes (ps) | at most 6 | 2.370 | 3.386 | 1.360 |
| deskewed_err, mean + 3 sigma of 30 samples, at the reached codes (ps) | at most 6 | 5.839 |  |  |
| band and vctrl of the lock table for 800 MHz |  | 2, 0.795 V | 0, 0.699 V | 6, 0.969 V |

The 30 samples at tt gave a mean of 13.47 ps, a sigma of 3.69 ps and a largest sample of 21.79 ps
with every trim at code 32, against 24.92 ps at mean + 3 sigma on the first cut. The ring's own
spacing at its nodes took a mean of 8.04 ps and 15.17 ps at mean + 3 sigma, so the ring and the
buffer chain still share the row about equally. After deskew the samples gave a mean of 2.85 ps, a
sigma of 1.01 ps and a largest sample of 5.60 ps, every sample ending with `deskew_done`, 11 of them
at the 32-sweep limit and the others after 8 to 21 sweeps. Both rows are met with little margin.
Each window's error less its spacing's error has a sigma of 1.19 ps over the 264 windows of the
run, and deskew leaves that difference in the phases (design notes, 8.7). At nominal the codes
end within three steps of 32 (33 29 31 31 31 31 33 33 at tt), toggling to the sweep limit with no
comparator offset to stop them. A sample took 66 to
102 CPU s in this run and sample 1, with its transistor check, 657 CPU s; a nominal run took 379
to 418. The samples' phase duties spread from 46.1 to 51.0 % under mismatch, which no row judges
(design notes, 8.7).

One sample's deskew is shown in the plot below, from `make deskew CORNER=tt` (mismatch seed 1,
commit d956876, whose circuits and benches are those of 68ccc8d, extracted ring, other blocks
schematic, 578 CPU s). Its worst spacing error was 14.10 ps with every trim at code 32 and
1.358 ps at the codes that deskew reached at the 32-sweep limit (32 36 47 31 29 29 19 29 for ph0
to ph7), with a comparator offset drawn at 0.214 mV. In its transistor check ph1 was written to
code 30, so that window 0 read short of T/8, and both decisions said so, as the composed pair did.

![Spacings of one sample before and after deskew, tt, make deskew](doc/deskew.png)

The logic bench (`benches/logic.py`) runs 34 self-checking cases of the RTL in Icarus against
the loop model, among them `fast` through start-up, the pump table on both sides of its boundary
and the deskew cases around a model of the eight spacings and the comparator (with 0 and 4 mV of
offset, from codes 0 and 63, a phase beyond the trims' range, the toggling case and a duty
reading requested during deskew), and an Icarus reset test. It gave 0 failures and 0 unknown
outputs after reset in the `.ci/run` of commit a1576f5, and under the planted fault that drops
the chopper's second decision the deskew cases with offset fail (design notes, 7.8 and 7.14).

The monitor bench (`benches/monitor.py`) runs once for each corner and mismatch sample, 20 at
each corner. It drives ph0 through the product's phase buffer and its divider load at 800 MHz
from ring-like differential pulses, holds the seven other phases low through their taps, and
measures ph0's duty at its VDD/2 crossings. In each sample it measures the ladder's 32 taps by
`.op`, the comparator's offset by bisection with DC inputs at 45, 50 and 55 % of VDD, and the
filter's output at its sampling instant against VDD times the measured duty, from one precharged
run at a 50 % setting. From these it composes the duty at which each code is reached and prints
`error_pct`, the largest difference between reading and duty over 45 to 55 %, the reading taken
as the tap plus half a code. The offset, duty and filter runs build only the blocks they move,
cut from the top's own monitor in its drawing order, so each sample's runs draw the same
mismatch for every block they share (design notes, 5.15). In sample 1 of each corner one check
reading, with `rtl/sar.sv` co-simulated in Icarus, reads the monitor whole in the middle of a code
window near 50 %. It starts from the filter precharged to the phase's mean and has the sequencer
settle 5 cycles in place of the field's 32 from empty, so that it fits CI's time; `make bist`
reads as the field does.

The table below gives the figures of the `.ci/run` of commit 68ccc8d (schematic netlists of the
monitor, phase-buffer and trim blocks, two reference cycles a SAR bit).

| Figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| monitor_error, error_pct over the 20 samples (%) | 0.339 to 0.486 | 0.458 to 0.676 | 0.353 to 0.527 |
| mean + 3 sigma of those samples (%), limit 1.5 | 0.536 | 0.776 | 0.551 |
| filter error against the measured duty (%) | 0.038 to 0.105 | 0.203 to 0.325 | -0.080 to -0.038 |
| comparator offset at 50 % of VDD, DC inputs (mV) | -1.22 to 1.41 | -1.41 to 1.59 | -1.22 to 1.41 |
| check reading of sample 1: bench-measured duty (%) | 50.006 | 50.833 | 50.037 |
| code read, and code composed from the sample's own figures | 15, 15 | 16, 17 | 15, 15 |
| reading less its composition (%) | 0 | -0.645 | 0 |
| CPU seconds of a sample without the reading | 53 to 62 | 48 to 57 | 68 to 95 |
| CPU seconds of sample 1 | 279 | 288 | 327 |

With one reference cycle a bit, in the `.ci/run` of commit a73448a, every check reading read one
code above its sample's composition, because behind the comparator's larger inputs the ladder's
tap line kept 4 to 15 % of the first trial code's step at its decision. With two cycles a bit the
check reading by hand on the first cut of the phase buffer and trim (`python3 benches/monitor.py
--corner tt --seed 1`, and at ss and ff, commit a955b6d, schematic) read code 15, equal to its
composition, at tt, ss and ff (design notes, 8.5). On the second cut, in the run above, tt and ff
read their composed code, but ss read code 16 against 17 composed, at a measured duty of 50.833 %,
0.188 % above its reading. The tap steps' coupling onto the filter output, which the composition
does not hold, is a likely cause that was not isolated, and the check stays listed as
`monitor_check_reading` with `monitor_step_coupling` below. In the `.ci/run` of commit 035c7f8, before the trims and
the comparator's resize, every check reading read the code of its composition, with 0.727, 0.770
and 0.723 % at mean + 3 sigma. On commit
f4a752a, with all eight phases built and a full 37-cycle reading from an empty filter, sample 1
read code 15 at tt and ff, equal to its composition, and code 16 at ss, one code above it and
0.70 % above the duty: that reading's filter output lay about 5 mV above the sample's filter run
(design review, M-3). The check reading now starts where the filter run does, so it no longer
sees the filter's settling from empty; `make bist` below does.

`make bist CORNER=tt BIST_STEP=5 -j2` on commit 920ce63, whose logic and netlists are those of
a955b6d, made five full co-simulated readings at tt from an empty filter after 32 cycles, on the
schematic netlists with nominal devices, in 2,800.5 CPU seconds in all. At bench-measured duties
of 39.62, 44.80, 50.01, 55.19 and 60.32 % it read codes 0, 7, 16, 24 and 31, that is 40.32,
44.84, 50.65, 55.81 and 60.32 %. The readings at 50.01 and 55.19 % are one code high, 0.640 and
0.615 % above the duty, so `sweep_error_pct` reads 0.640 %. Each tap step couples through the
comparator's input pair onto the filter output, which stood about 5.5 and 5.0 mV above its
level at the deciding decision, 30 ns after a step of 185 and 92 mV, and neither the composition
nor the check reading holds that (design notes, 8.5). Below the ladder's range, at 39.62 %, code 0 reads
0.71 % high. On commit f4a752a, before the comparator's resize and with one cycle a bit, the same
sweep read codes 0, 7, 15, 23 and 31 at 39.55, 44.83, 49.99, 55.13 and 60.32 %. The plot below
is drawn by `doc/plots/monitor_transfer.py` from the new run's
`build/monitor/bist/tt_025C_1v80/transfer.txt`.

![Monitor transfer at tt, make bist](doc/monitor_transfer.png)

The filter follows the phase's time-averaged level within 0.01 % of VDD at every corner. Before
the trims, nearly all of its error against the crossing duty was the phase buffer's slower rise,
and the ladder's string sat one unit below 0.40 to 0.60 VDD so that the reading's half-code window
centred that term (design review, M-1). The trim's output stage now drives the phase with edges
near symmetric, the filter error at tt is +0.126 % (`python3 benches/monitor.py --corner tt`,
commit 21b1acf, schematic), and the string is back at 0.40 to 0.60 VDD (design notes, 7.15). Before that shift the same bench read 1.01 and 1.11 % at tt (seeds 1 and
2, commit c14907b), and with kit inverters in place of the phase buffers 1.82 % at tt and 1.67 %
at ss (nominal, commit da6738a). The comparator's first cut, a bare StrongARM, read 6 codes high
in its full reading, because its input pair's kick through the ladder's 9 kOhm moved the trip
point 55 to 133 mV (design notes, section 5).

The logic's flow bench (`benches/flow.py`, section 3) gave the figures in the table below, from
the same run, with the six-bit trims, the 32-sweep deskew limit and two cycles a SAR bit.

| Row | Limit | Value |
|---|---|---|
| flow_violations, detailed-route violations | 0 | 0 |
| flow_setup, worst setup slack at the slow and fast corners (ns) | at least 0 | 0.3682 (slow) |
| flow_hold, worst hold slack at the slow and fast corners (ns) | at least 0 | 0.2425 (fast) |
| flow_derate, from the SDC the flow used (%) | at least 5 | 5 |

On the first cut's logic the routed design had 1,582 cells with taps, 201 of them flops, on
12,991 um2 at 42 % of a 184 by 184 um die (`benches/flow.py` by hand on commit 4f52e70); the flow takes about 6 minutes
and 8 CPU minutes on 2 cores.

Eight planted faults stand in `signoff/glostrobe.toml`, each a patch in `tests/faults/` applied to a
copy: `fault_bank_weights` (swapped bank weights in the ring and its layout) on band_overlap,
`fault_filter_unit` (a filter capacitor in the wrong unit) on peaking, `fault_band_decision` (an
inverted band-search decision) on logic_bench, `fault_deskew_chop_dropped` (the deskew's move
follows the first decision of a pair alone) on logic_bench, `fault_ring_via` (a missing via in
the drawn ring) on range_high, `fault_fast_low_in_reset` (the sequencer holds `fast` low through reset) on
bias_error, `fault_fast_dropped_logic` (the sequencer drops `fast` at reset release) on
logic_bench, and `fault_pump_kick_wrong_node` (the pump's start-up device pulls pmaster in place of
the cascode gate) on pump_start. Under the filter-unit fault peaking reads 6.38, 5.94 and 6.91 dB at tt, ss and ff (the
model benches of `signoff run signoff/glostrobe.toml --only faults --items fault_filter_unit` on
commit 035c7f8, stopped after those runs). Under the fast-low fault the tail current is still
rising at the start of band search, and bias_error reads 46.09, 45.66 and 41.79 % at tt, ss and ff
against 0.2 (the start-up bench by hand on a patched copy, design notes, 8.6). The fault that drops
`fast` at reset release is left to the logic bench, because the 2.5 us reset alone settles the bias
under it. In the `.ci/run` of commit 68ccc8d every fault failed its row: band_overlap read
-4.675 % at ss under the swapped weights, peaking 6.33, 5.91 and 6.89 dB at tt, ss and ff under the
filter-unit fault, and bias_error 46.09, 45.66 and 41.79 % at tt, ss and ff under the fast-low
fault.

The start-up bench (`benches/startup.py`) ramps VDD and the 20 uA ibias over 1 us, holds rst_n
low for the datasheet's 2.5 us, co-simulates the sequencer in Icarus so that `fast` follows the
RTL, and judges the ring's tail current against its final value over the longest band search
that the RTL can take, with the ring's four tails as the v2i's load. A second short run gives the
time for the ring to start in band 15 at the window's bottom. A third brings the charge pump up
from supply ramps of 1 us, 50 us and 1 ms with no initial condition, holds the datasheet's reset,
and then pumps up and down for 0.4 us each, before the loop could close. `pump_start` judges the
mean of each pulse's second half against the pump's operating-point current, and `pump_start_a`
does the same at crossing A, run with the typical corner. The bias and ring figures in the table
below are from the `.ci/run` of commit 68ccc8d, and the pump figures from `signoff sim
signoff/glostrobe.toml startup` at each corner on commit 4decadd, with the pump's start-up and
its reference proportional to absolute temperature (schematic). At crossing A the bias row read
0.0237 % by hand with the 2.5 us reset and 0.336 % with 1.5 us (design notes, 7.2).

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| bias_error, tail current from its final value over band search (%), own row | at most 0.2 | 0.0135 | 0.0266 | 0.0151 |
| ring start in band 15 at the window's bottom (ns) |  | 7.73 | 12.26 | 5.78 |
| pump_start, up and down current from the operating point (%), own row | at most 0.2 | 0.0077 | 0.00086 | 0.0011 |
| pump_start_a, the same at crossing A (%), own row | at most 0.2 | 0.0012 |  |  |
| pump up and down current at the operating point, isel 00 (uA) |  | 63.09, 63.52 | 67.55, 68.07 | 62.32, 62.60 |

Before its start-up was added, the pump's bias stayed off after the 1 us ramp at tt and ff and
after every ramp at crossing A, and both rows read 100 % (design notes, 8.9).

The whole transistor settling run with the logic (`make loop CORNER=tt NDIV=16`, whole deck,
3.41 us) ran on commit e9e353c, the first cut's extracted ring, and was not rerun on the second. It gave 12.56 ps
over the last 20 reference cycles, with lock rising at reference cycle 67, in 3,663 CPU seconds
of simulation (302,157 time points). The model's trajectory, started from that run's state,
differed from it by 13.56 % of the step over the whole run: the transistor loop undershoots to
-112.3 ps at cycle 11 after closing where the model reaches -50.7 ps. Design notes 6.5 traces
this to a disturbance at the loop's closing that does not scale with the step.

![Tuning curves at tt](doc/tuning_curves.png)

![Lock transient at tt, N = 16](doc/lock_transient.png)

The lock transient above is drawn by `doc/plots/lock_transient.py` from that whole transistor
run, and the tuning curves by `doc/plots/tuning_curves.py` from a ring bench run at tt on the
extraction of the layout of commit 23c74ac.
The plots below show the phase noise by source at tt, now with the dividers and the detector, and
the ISF at the three kicked nodes. Both come from `make isf CORNER=tt` on commit 1da8fc5 with the
second cut's ring from its flat extraction and the other blocks from their schematics, and the
phase noise is an estimate from the ISF and `.noise`. That run gave a jitter estimate of 9.167 ps
at band 2; the model bench's 10.25 ps above takes its own lock point, fit and pump.

![Phase noise by source at tt, estimate](doc/phase_noise.png)

![ISF at tt](doc/isf.png)

What is not yet met or built stands in `signoff/pending`, which CI prints: the own jitter row at tt
and ss, the static offset's spread over vctrl, the model's large-signal undershoot, misses at
crossings outside the signed-off corners (design notes, 7.6), the second cut's design targets for
the trim, the buffer chain and the power that it missed, the monitor's check reading at ss and
the tap steps' coupling onto the filter, and the sign-off's wall time. The lock-time goal of 8 us
is a stretch row and is missed at ss and ff (8.077 us), and so is the ring's own spacing target of
11 ps (15.17 ps).

## 2 Blocks and ports

The top subcircuit `glostrobe` (in `spice/glostrobe.sp`) holds the loop `pll` (in `spice/pll.sp`),
eight `sky130_fd_sc_hd__dfxtp_1` retiming flops and one 40 kOhm monitor tap per phase, in the
subcircuit `phase_outputs`, and the subcircuit `monitor` of mux, filter, comparator and ladder.
The leaf blocks below are listed as cells in `signoff/glostrobe.toml`.

| Block | File | Function |
|---|---|---|
| pfd | `spice/pfd.sp` | tristate detector of two kit flops with a reset delay, behind identical input receivers on ref and fb; `en` holds it reset; `wide` and `wide_fb` sample UP or DN about 1.5 ns after the reference and the feedback edge |
| cp | `spice/cp.sp` | cascoded current-steering pump with a dump buffer, its own reference proportional to absolute temperature, and a start-up for its cascode bias; four, five or six units |
| lpf | `spice/lpf.sp` | 8.8 kOhm res_high_po, 68 pF and 1.7 pF of MIM |
| vhold | `spice/vhold.sp` | buffered mid-rail and window-edge source onto vctrl and vzero while `hold` is high; a low-threshold gate on the mid tap, so it returns within the search's wait at -40 C and 1.71 V |
| v2i | `spice/v2i.sp` | degenerated V-to-I; a temperature-rising offset share from a beta multiplier through a 75 kHz RC low-pass, whose resistor `fast` shorts while a self-limiting start current of about 10 uA charges the core; 165 Ohm low-pass into the ring tails |
| ring | `spice/ring.sp` | four differential delay cells with cross-coupled loads and a 4-bit MIM bank of 18.0, 33.5, 64.9 and 128 fF on each output, bottom plates on the node; each off bank plate held at its node's level by a keeper; drawn by `layout/ring.py` and simulated from its extraction (capacitance only) |
| phase_buffer | `spice/phase_buffer.sp` | differential-to-CMOS buffer, one per phase; the pair's tail senses its output common mode, less a shift that the sink on `vbn` sets |
| phase_bias | `spice/phase_bias.sp` | one for the eight buffers: a replica of one pair side at 1/16 of its current, a quarter-size inverter with input tied to output, and an amplifier that sets `vbn` so that the replica's common mode equals that threshold; about 55 uW at tt |
| phase_trim | `spice/phase_trim.sp` | 6-bit delay trim after each buffer: two inverters, the node between them loaded by a bank of PMOS and switched NMOS capacitor pairs on the code lines t0 to t5; 22 devices, code 0 the shortest, 32 at reset |
| skew_detect | `spice/skew_detect.sp` | eight rising-edge window detectors, window k a NOR of ph_k inverted and ph_(k+1), high from ph_k's rise to ph_(k+1)'s; the start inverters share one footer that skew_en opens, and every node is held at a rail while skew_en is low; 495.7 uW in skew mode at tt |
| div2 | `spice/div2.sp` | TSPC divide-by-2 on ph0 |
| div2_dummy | `spice/div2_dummy.sp` | the divider's clock-gate load on ph1 to ph7 |
| div58 | `spice/div58.sp` | divide-by-5 to 8 of kit cells, M = 5 + 2 m1 + m0 |
| mon_mux | `spice/mon_mux.sp` | one-hot low-threshold transmission gates of 16/32 um behind the 40 kOhm taps, under 0.9 kOhm at mid-rail down to -40 C and 1.71 V, the same off-state load on every phase |
| mon_filter | `spice/mon_filter.sp` | two-section RC averager after the tap and mux: 0.22 pF, 22 kOhm of res_high_po and 0.87 pF; slow mode 68 ns at tt and 89 ns at ss |
| comparator | `spice/comparator.sp` | low-threshold NMOS preamplifier on res_high_po loads, biased from a res_high_po reference while en is high, in front of a StrongARM latch and an SR latch; decides while clk is high; 36 to 53 uA enabled, under 6 nA idle |
| ladder | `spice/ladder.sp` | 155 equal res_high_po units with 32 taps at 0.40 to 0.60 VDD, one low-threshold switch a tap behind a 5-to-32 decoder of kit cells; 59 to 90 uA, and en low stops the string; in skew mode the string is off, every tap switch open, and a transmission gate puts divided filter B on the output |
| mon_select | `spice/mon_select.sp` | phase selects for the duty mux, window selects for the window mux in skew mode |
| mon_window | `spice/mon_window.sp` | one 40 kOhm tap a window into the window mux, and eight equal resistors that take the windows' mean into filter B |
| mon_chop | `spice/mon_chop.sp` | identical 1:1 dividers to VDD after filters A and B in skew mode, the input select and the chopper that swaps the comparator's inputs while chop is high |

The ports of `glostrobe` are given in the table below. Control inputs are CMOS levels and come
from the logic.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference |
| en | in | closes the loop (the sequencer's `en`); low holds the detector reset |
| hold, sel0, sel1 | in | hold source on, and its level: 00 mid-rail, 01 0.30 VDD, 10 0.70 VDD |
| isel0, isel1 | in | pump current: 00 four units, 01 five, 1x six (63, 79 and 95 uA at tt, rising with absolute temperature) |
| b0 to b3 | in | band code, 0 fastest |
| m0, m1 | in | feedback divide ratio N = 2 (5 + 2 m1 + m0) |
| rst_n | in | asynchronous divider reset, active low |
| fast | in | fast start of the v2i's offset low-pass, high in reset and through the start-up cycles |
| ibias | in | 20 uA reference current, which starts the v2i's offset core |
| dq | in | data into the eight retiming flops |
| wide, wide_fb | out | phase-window flags for the lock detector |
| fb | out | divided feedback clock |
| q0 to q7 | out | retimed data, one flop per phase |
| ph0 to ph7 | out | eight phases, 45 degrees apart |
| msel0 to msel7 | in | monitor phase select, one-hot |
| c0 to c4 | in | monitor ladder code, c0 the LSB |
| mon_en | in | powers the ladder and the comparator's preamplifier for a reading |
| cmp_clk | in | the comparator decides while it is high |
| cmp | out | 1 when the filtered duty lies above the ladder tap, or in skew mode, with chop low, when the selected window is longer than the mean |
| skew_en | in | skew mode: the detectors run, the ladder is off, and divided filter B is the comparator's reference |
| chop | in | swaps the comparator's inputs in skew mode, for the second decision of a pair |
| t00 to t75 | in | trim codes, t<k>0 to t<k>5 for ph<k>, t<k>0 the LSB |
| vdd, vss | supply | 1.8 V and ground |

The SoC holds rst_n low for at least 2.5 us after VDD and the 20 uA ibias are up. The
sequencer holds `fast` high through reset and its start-up cycles, so the v2i's offset core
starts and settles through its shorted low-pass, and the tail current stays within 0.2 % of its
final value over the whole band search (design notes, 7.2). The 2.5 us are set at crossing A
(ss, -40 C, 1.71 V, high resistors and capacitors), where the core settles slowest.

## 3 Logic

The logic in `rtl/` is synthesisable SystemVerilog clocked by ref_clk, one module a file, with
glostrobe_ctrl as its top. Reset is asserted asynchronously and released through a two-flop
synchroniser. `fast` is high in reset and falls four cycles before band search. After release,
hold is high for 24 cycles and band search runs at the N held in DIV. The code is set MSB first over windows of 8, 16, 32 and 32 reference cycles, each after a
4-cycle wait, with vctrl held at mid-rail. Codes c and c+1 (14 and 15 when c is 15) are then
counted over 64 cycles each, the code keeps stepping while both counts lie on one side of the
target, and the nearer code is kept. An end band whose count never changes sign is counted again
with vctrl at the far window edge, and cal_fail is set if the sign still does not change.
Feedback edges are counted by a Gray counter in the fb domain, captured on the falling edge of
ref_clk and then synchronised. The loop closes on a falling edge, where hold and en change
together.

Lock is asserted after 64 cycles with the synchronised OR of wide and wide_fb low and an
unchanged running difference of reference and feedback counts. A change of the difference by 2,
or 4 consecutive wide cycles, clears lock and sets lol. No lock within 256 cycles of closing sets
cal_fail. With recal set, loss of lock restarts the sequence. A monitor reading takes 42 cycles (0.84 us):
mon_en with a one-hot mon_sel, 32 cycles of settling, then five comparator decisions MSB first, two
cycles a bit. The comparator is clocked in the second half of a bit's second cycle, 1.5 periods
after its trial code reaches the ladder, because the comparator's input capacitance slows the tap.
Yosys reads the RTL with read_slang and maps it to 1,117 cells, 201 of them flops, with no latch.

The logic goes through the kit's stock OpenROAD flow on sky130hd by `flow/run.sh`, and its bench
`benches/flow.py` runs it and reads the figures. `flow/config.mk` reads `rtl/*.sv` with
read_slang and repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners together; the kit's Liberty stops at 100 C, so these corners are the nearest
ones beyond the product's range. After the clock tree is built the flow sources the SDC again and
repairs on the propagated tree. `flow/constraint.sdc` sets ref_clk at 20 ns on clk and fb as its
own 5 ns clock, asynchronous to ref_clk, bounds both crossings at one fb period, gives each port
group its budget, and applies a 5 % on-chip-variation derate. The bench times the final database
once per corner with the flow's own OpenROAD, the final SDC and the flow's extracted parasitics
(`flow/corner_sta.tcl`). cmp_clk, ref_clk gated for the comparator, carries no output budget.

The registers are listed in the table below. The bus is written on the rising edge of ref_clk
with we high, and must not be written in the first two cycles after rst_n rises.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | rw | 0 start (self-clearing, restarts the sequence), 1 recal, 2 override (band from BAND, no search; the loop closes at the next falling edge without hold), 3 mon_start (self-clearing), 4 deskew (self-clearing, starts deskew) |
| 1 | DIV | rw | 1:0 nsel, N = 10, 12, 14, 16; a write restarts the sequence |
| 2 | BAND | rw | 3:0 override code; reads the band in use |
| 3 | STATUS | ro, write 1 to bit 1 clears lol | 0 lock, 1 lol, 2 cal_fail, 3 busy (also while deskew runs or a monitor request waits), 4 mon_done, 5 deskew_done, 6 deskew_fail |
| 4 | MON | rw | 2:0 phase to measure |
| 5 | MON_CODE | ro | 4:0 last reading, updated with mon_done 42 cycles (0.84 us) after mon_en rises |
| 6 | PUMP | ro | 1:0 pump setting in use, from the pump table in `rtl/regs.sv` by N and the band in use |
| 7 | TRIM0 | rw | 5:0 trim code of ph0, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 8 | TRIM1 | rw | 5:0 trim code of ph1, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 9 | TRIM2 | rw | 5:0 trim code of ph2, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 10 | TRIM3 | rw | 5:0 trim code of ph3, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 11 | TRIM4 | rw | 5:0 trim code of ph4, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 12 | TRIM5 | rw | 5:0 trim code of ph5, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 13 | TRIM6 | rw | 5:0 trim code of ph6, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |
| 14 | TRIM7 | rw | 5:0 trim code of ph7, 0 to 63 and 32 at reset, which reads back the code in use; a write while deskew runs is ignored |

A duty reading and deskew share the monitor. A mon_start written while deskew runs waits until
deskew ends, a deskew start written during a duty reading waits for the reading's end, and when
both are requested at once the duty reading goes first.

Deskew trims the eight phases for write leveling, once at initialisation. Each phase passes a
6-bit trim after its buffer, whose code runs from 0 to 63, resets to 32 and moves the phase
about 0.9 ps a code at tt (+26.39 ps at code 62 and -28.31 ps at code 1 against code 32, from a
hand run of the trim bench on the schematic with its doubled output stage, the same figures as
the trim's range row in `signoff/pending`). The divider taps ph0 before its trim, so no code moves a feedback edge.
A DESKEW start centres the codes on 32 and puts the monitor in skew mode. Window k of the detectors is high from ph_k's
rising edge to ph_(k+1)'s, so its mean is VDD s_k/T for the spacing s_k, and a buffer's crossing
offset, which moves a phase's rising and falling edges in opposite directions, is read in full.
Filter A takes the selected window through its own 40 kOhm tap and the window mux, and filter B
takes the mean of all eight windows through eight equal resistors, which is VDD/8 for matched
detectors. Both pass identical 1:1 dividers to VDD into the comparator, whose ladder is then off
with every tap switch open. Each spacing is therefore compared with T/8, at about 0.68 mV a
picosecond at tt.

Each window is judged twice, the second time with the chopper swapping the comparator's inputs,
so that the comparator's offset cancels. ph_(k+1) moves one code earlier when both decisions say
s_k > T/8, one code later when both say s_k < T/8, and not at all when they disagree. After each
sweep of k from 0 to 7 every code is shifted by the rounded difference of the eight codes' mean
from 32, which moves no spacing. Deskew ends with deskew_done after a sweep that moves nothing or
after 32 sweeps, and with deskew_fail when a code would reach 0 or 63. The sweep limit is the
number of steps from the reset code to code 0 and follows the code width. A code moves at most one
step a sweep and the centring can take part of it back, so a shorter limit would end a phase
beyond the trims' range with deskew_done short of a range end (design notes, 8.2). A first
decision follows 20 reference cycles of settling after a selection change (64 after the start),
and the second 16 cycles after the swap, because the comparator's inputs settle behind the
dividers with a time constant near 140 ns (design notes, 7.14).

The deskew time follows from these counts, with two decision cycles a pair and one cycle to
centre the codes after each sweep, at 20 ns a reference cycle. A sweep that moves nothing from
the start takes 64 + 7 × 20 + 8 × (2 + 16) + 1 = 349 reference cycles (6.98 us), and each later
sweep 8 × (20 + 2 + 16) + 1 = 305 (6.10 us). The 32-sweep end, the longest deskew, comes
349 + 31 × 305 = 9,804 cycles (196.08 us) after the start. The deskew tests
(`tests/test_deskew.py`) check the first sweep's count and the 32-sweep end against the RTL in
Icarus.

The reset values of CTRL.override, BAND and DIV are parameters of glostrobe_ctrl. With override
set at reset the loop closes from the preset band at the first falling edge after the
synchroniser releases, which the loop bench uses.

The pump's reference is proportional to absolute temperature (VT ln 8 over a resistor of the
filter's kind), so Icp times the filter resistor rises 1.64 times from -40 to 125 C as the
oscillator's gain in a band falls, and the loop's bandwidth holds over temperature. The setting
follows N and the band that the search picked, because at one N a faster band marks a slower
process, whose oscillator gain is lower. Bands up to
`PUMP_BOUNDARY` take `PUMP_SLOW` and the others `PUMP_TABLE`. `python3 -m glostrobe.model` fills
the three constants from the model bench's fits at tt, ss and ff, giving each corner the lowest
setting that brings its loop to 2.5 MHz within the bandwidth and peaking limits, with the
boundary halfway between the corners' lock bands (design notes, 7.3).

## 4 Model and jitter estimate

The loop model (`glostrobe/model.py`) steps the loop edge by edge: the detector's pulse overlap,
the pump charge with its measured mismatch, the exact filter solution between edges, the bias
pole, and the oscillator's phase on the fitted tuning of the band in use, with the divider
delay and the detector's static offset. Bandwidth and peaking come from the sampled loop's linear
transfer. `glostrobe/fit.py` fits every parameter from block benches at the same corner: ring
tuning (every band at mid-rail, and each N's lock band and its neighbours over the window), v2i gain and bias pole, pump currents and mismatch, R, C1 and C2 from the filter's
admittance, detector overlap and divider delay.

`make isf CORNER=tt` sets the ring, its v2i and its eight loaded phase buffers to the 800 MHz
lock point, and extracts the ISF at the ring output p0, the tail of one cell and the v2i mirror
node before the bias filter, from 32 charge kicks a node in a kicked transient of its own, each
paired with one clean transient that carries every node's kick sources at zero height.
`.noise` at eight bias points across the period, with the ring's nodes held at their clean-run
values, gives each device's noise current. The ISF-weighted sum gives the free-running phase
noise by source, which the model's loop transfer shapes, and its integral from 10 kHz to 25 MHz
is the random-jitter estimate. The dividers and the detector join it as edge-time noise
(`glostrobe/edge_noise.py`): `.noise` at each node's crossing on the feedback and reference
paths, divided by the edge's slope, referred to the reference edge and shaped by the closed
loop. The reference is taken as noiseless. The model bench prints each source's share.

## 5 Use

Two commands set the project up. The first runs the whole loop on transistors, with the logic
co-simulated, at one corner and N (default tt and 16); the second runs the tests and the
sign-off, as CI does:

```
make loop CORNER=tt NDIV=16
make test
```

`make loop` prints the simulated time of its whole run about every 15 CPU seconds while it runs.
Its whole run on the phase path's second cut is not yet recorded. A hand run at tt and N = 16 on
commit d956876 printed 0.337 of 3.417 us after 11 min 6 s of one core and was stopped there, so
at that rate the whole run would take near 1 h 53 min (an extrapolation, not a recorded run),
against 8,435 CPU s and still running on commit 4e598b3.

`make test` runs the pytest tests of the measurement, model and fitting code, builds the ring's
GDS (`make gds`), and then runs `signoff run signoff/ring.toml`, the drawn ring's DRC (KLayout
and Magic), LVS, extraction and `ring_drawn_high`, and `signoff run signoff/glostrobe.toml` on
the whole configuration, whose benches take the ring's extraction. `signoff` is a tool that the
project needs; it is installed on the machine and is not part of this repository. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures,
all of which stand in `signoff/pending` with their reasons; CI prints that list.

Other targets are listed in the table below.

| Command | What it does |
|---|---|
| `make layout CORNER=tt` | draws the ring (`build/layout/ring.gds`, `layout/ring.png`), extracts it and runs the ring bench on the extraction |
| `make gds` | draws the ring's GDS alone |
| `make ring CORNER=ss` | ring bench at one corner |
| `make model N=16 CORNER=tt` | fits the model and prints one N's bandwidth, peaking, lock time and jitter estimate |
| `make isf CORNER=tt` | ISF extraction and jitter estimate, redraws `doc/isf.png` and `doc/phase_noise.png` |
| `make logic` | logic bench and reset test |
| `make crossings` | the crossings bench: band overlap and drift margin of the extracted ring at crossings C and D, phase buffer duty at crossing A |
| `make model_crossings` | the model crossings bench: the loop model fitted at ss, -40 C, 1.71 and 1.89 V and tt, -40 C, 1.71 V, judged at every N with the held pump table |
| `python3 benches/startup.py --corner tt` | the start-up bench: tail-current error over band search after the datasheet's reset, and the ring's start in band 15 |
| `make bands` | band tables of the ring at tt, ss and ff for the logic bench, into `tests/cases/` |
| `make bench BENCH=pfd CORNER=tt` | one block bench deck from `benches/` |
| `make plots` | redraws `doc/lock_transient.png` from the last whole run |
| `make bist CORNER=tt BIST_STEP=2.5` | the monitor sweep: full co-simulated readings from 40 to 60 % of duty in steps of BIST_STEP at one corner, printed against the bench-measured duty, and `doc/monitor_transfer.png`; make's `-j` sets the readings run at once (4 by default) |
| `make flow` | the logic through the OpenROAD flow, and its four figures |
| `make phases_lock` | the nominal lock point at 800 MHz at tt, ss and ff and the trims' nominal delay at codes 0, 32 and 63, into the generated `benches/phases_lock.txt` that every run of the phases bench starts from |
| `make deskew CORNER=tt` | one mismatch sample's deskew (seed 1): the run at code 32, the deskew composed in Icarus, the transistor check of one decision pair and the run at the reached codes; prints the spacings before and after into `build/deskew/CORNER.log` and draws `doc/deskew.png` |
| `python3 benches/phase_trim.py --corner tt` | the trim's step, range, duty move and power over the 64 codes; `--samples 30` adds the delay sigma at code 32 |
| `python3 benches/phase_chain.py --corner tt --samples 30` | delay sigma of the phase buffer and trim into a phase's loads at 800 MHz, over seeded mismatch samples |
| `python3 benches/skew_detect.py --corner tt` | the detectors' gain, linearity, duty move, power and idle leakage; `--samples 30` adds the width sigma |
| `python3 benches/skew_pair.py --corner tt` | chopped decision pairs of the monitor in skew mode, the dead zone, filter B against the windows' mean and the settling after a selection change |
| `python3 benches/comparator.py --corner tt --samples 30` | the comparator's offset over mismatch samples at four common modes, skew mode through the dividers |
| `make datasheet` | assembles `doc/datasheet.rst` from the last sign-off tables in `build/signoff/` (glostrobe and ring), the model bench's logs and the committed plots; a PDF only where rst2pdf is installed |

Hand runs outside `signoff` simulate the ring from `build/extracted/ring.spice`. The make targets
that simulate the ring (loop, ring, isf, model, bands, crossings, phases_lock) draw and extract it first when
it is missing or older than the layout script, and a bench script run alone makes it by the same
target when it is missing.

`python3 -m glostrobe.offset --corner tt --vctrl 0.9` prints the detector and pump's static
offset, and `python3 -m glostrobe.bench pfd --at ss,1.80,-40,high,high` runs a block bench at a
crossing (process, supply, temperature, resistor and capacitor corner). The ring bench takes a
crossing the same way: `python3 benches/ring.py --at ss,1.71,125,low,low --out build/crossings/C/ring`,
and so do the phases, monitor, mux and filter, and start-up benches (`--at`).

The tools used are ngspice 45 with its d_cosim and Icarus Verilog 13, the sky130A kit under
`$PDK_ROOT` (models from `libs.tech/combined`), KLayout's Python module (`$PYTHON_EXE`, by
default `python3`), Magic and Netgen (through `signoff`), Yosys, Python 3.11 with numpy, scipy, pytest,
matplotlib and cocotb, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, and
`signoff`.

## 6 Release

`.ci/run` on a fresh clone of commit 3d88ff4 with an empty HOME ended with exit 0 in 76 min 52 s
of wall time on the 8-core machine (`/usr/bin/time`), nothing else running beside it, over the 60
minutes allowed: `signoff run signoff/ring.toml` SIGNOFF PASS, and `signoff run
signoff/glostrobe.toml` SIGNOFF OPEN with spec 49 of 50 items in 3,494 s and faults 8 of 8 in
1,081 s. The failing spec item is `rj_margin`, in `signoff/pending`. The benches' own `cpu_s` add
to 22,354 CPU s in the spec check, over the budget of 18,000, and 1,992 CPU s in the faults check
(budget 2,500). The new model crossings bench and the start-up bench's pump runs add about 600 CPU
s of that, and the benches that this change does not touch took 17 to 32 % more CPU seconds than in
the run of commit 68ccc8d, so both times are listed as `ci_time` (design notes, 8.11). The commits
after 3d88ff4 were not run through CI again. They change README.md, doc/ and `signoff/pending`, and
one of them gives the model benches one held-table helper and four benches one figure printer,
which pytest and hand runs of the start-up, monitor and mon_filter benches at tt exercised.

`.ci/run` on a fresh clone of commit 68ccc8d with an empty HOME ended with exit 0 in 59 min 18 s
of wall time on the 8-core machine (`/usr/bin/time`), nothing else running beside it:
`signoff run signoff/ring.toml` SIGNOFF PASS, and `signoff run signoff/glostrobe.toml` SIGNOFF OPEN
with spec 38 of 39 items in 2,685 s and faults 7 of 7 in 848 s. The failing spec item is
`rj_margin` at tt and ss, in `signoff/pending`. The benches' own `cpu_s` add to 17,414 CPU s in the
spec check (budget 18,000) and 1,320 CPU s in the faults check (budget 2,500). The model, logic
and flow benches print none (design notes, 8.8). The first `.ci/run` of that merge, on commit
cfacae8, stopped within a minute at the drawn ring's sign-off (design notes, 8.7). The commits
after 68ccc8d change README.md, doc/ and `signoff/pending`, and were not run through CI again.

`.ci/run` on a fresh clone of commit db830a0 with an empty HOME ended with exit 0 in 73 min 10 s of
wall time on the 8-core machine (`/usr/bin/time`), nothing else running beside it, over the 60
minutes allowed with the deskew benches: `signoff run
signoff/ring.toml` SIGNOFF PASS, and `signoff run signoff/glostrobe.toml` SIGNOFF OPEN with spec 36 of
37 items in 3,580 s and faults 6 of 7 in 775 s, every failure in `signoff/pending`. The run carries the cuts of design notes 7.16, but the
machine ran about 1.7 times slower a CPU second than in the run of commit 46f44b3 before them
(the ring bench's unchanged decks took 497.6 to 769.0 CPU s a corner against 275.5 to 454.5),
whose spec check took 3,377 s. Its rows, on the extracted ring with the other blocks from their
schematics, read as before: `phase_spacing` 24.924 ps and
`deskewed_err` 3.720 ps at mean + 3 sigma, power 13.94 mW at tt, and the monitor's check reading
code 16 against 15 composed at every corner.

`.ci/run` on a fresh clone of commit a73448a with an empty HOME ended with exit 0 in 67 min 52 s
of wall time on the 8-core machine (`/usr/bin/time`), over the 60 minutes that the plan allows
with the deskew benches: `signoff run signoff/ring.toml` SIGNOFF PASS, and
`signoff run signoff/glostrobe.toml` SIGNOFF OPEN with spec 36 of 37 items in 2,892 s and faults
6 of 7 in 1,158 s, every failure in `signoff/pending` (`rj_margin` and `fault_fast_dropped`).
The loop, phases, monitor and logic figures of section 1 come from it or from the run of
a1576f5 before it, as each table says. The commits after a73448a change only README.md, doc/ and
the reason text of pending rows, and were not run through CI again.

The last release runs, both SIGNOFF PASS, were made on commit 07cfe5b, the first cut (ring in
13 s, glostrobe in 35 min 56 s, on a fresh clone beside the project's shared folder, so the lock
was compared). They were not rerun on the second cut.

`.ci/run` on a fresh clone of commit 035c7f8 with an empty HOME ended with exit 0 in 40 min 3 s of
wall time on the 8-core machine (`/usr/bin/time`), nothing else running beside it:
`signoff run signoff/ring.toml` SIGNOFF PASS, and `signoff run signoff/glostrobe.toml` SIGNOFF OPEN
with spec 34 of 35 items in 1,403 s and faults 5 of 6 in 980 s. The failing spec item is
`rj_margin` at tt and ss and the failing fault is `fault_fast_dropped`, both in `signoff/pending`.
The `.ci/run` of commit 13b8263 before it ended SIGNOFF FAIL in 31 min 48 s with the same spec
figures, because the model bench stopped under the filter-unit fault when no pump setting kept
the faulty loop inside the limits (design notes, 7.7).

The project's own rows in `signoff/pending` do not block a release, and they are the design's
open items. The table below lists them.

| Open item | State |
|---|---|
| rj_margin | own row at most 9 ps, 10.25, 10.19 and 9.368 ps at tt, ss and ff, after three recorded attempts at tt and ss (design notes, 7.3 and 8.10) |
| pump_handover | the zero-charge edge offset moves 20 to 30 ps over vctrl 0.8 to 1.0 V |
| crossing_ring_margin, crossing_pump_charge, crossing_comparator_memory | misses at crossings outside the signed-off corners (design notes, 7.6); the pump's net charge is also over 1 fC at ss and ff with its new reference (8.10) |
| model_large_signal | the whole transistor run at tt undershoots 13.56 % of the step beyond the model, from a disturbance at the loop's closing (design notes, 6.5) |
| phase_trim_power, phase_trim_sigma, phase_trim_duty, phase_trim_range_ff | the trim's second cut draws 238.2 uW at tt against 125 uW, its delay sigma is 1.95 ps against 1 ps, it moves the duty 0.565 % at ss against 0.3 %, and its range at ff is +19.55 and -21.06 ps against 22 ps each way (design notes, 8.1 and 8.7) |
| phase_chain_sigma, phase_buffer_power | the buffer chain's own delay sigma is 3.50 ps a phase against 2.2 ps, and the buffers' second cut adds 186 uW against 150 (design notes, 8.3) |
| power_target | 11.93 mW at tt against the second cut's 11.5 mW target |
| monitor_check_reading, monitor_step_coupling | the check reading at ss reads one code below its composition on the second cut, and `make bist` reads one code high at 50 and 55 %, from the tap steps' coupling onto the filter (design notes, 8.5) |

No row is held to be out of reach, so none carries `out_of_reach` records and the lock needs no
change.
