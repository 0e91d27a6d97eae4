# glostrobe

glostrobe is the clock IP for the PHY of a DDR3 interface at 1000 to 1600 MT/s on SKY130 at 1.8 V.
It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 10, 12, 14 or 16 to
500, 600, 700 or 800 MHz. A four-stage differential ring with a 4-bit capacitor bank on every
stage gives eight phases 45 degrees apart, each converted to CMOS and loaded by a retiming flop.
The ring's tail bias is filtered through an RC low-pass between the V-to-I converter and the
ring, and a temperature-rising share of the tail current holds a band's frequency over -40 to
125 C. Logic in `rtl/` calibrates the band at start-up, closes the loop and watches lock. Every
analog block is a hand-written ngspice subcircuit on the kit's devices in `spice/`.

```
 ref_clk ──► pfd ──► cp ──► lpf ──vctrl──► v2i ──► RC ──vtail──► ring: 4 delay cells, MIM bank each
   en ──────►▲ │ wide, wide_fb         ▲ vhold (mid-rail or window edge)   │ 8 phases
             │ ▼                                               phase_buffer ×8 ──► ph[7:0], retime flops
             └──── div58 (÷5..8) ◄──── div2 (TSPC ÷2) ◄──── ph0      div2_dummy on ph1..ph7
 logic (ref_clk domain, rtl/): sequencer, band_search, lock_detect, regs, sar
```

## 1 Results

The figures below come from the sign-off run `signoff run signoff/glostrobe.toml` of commit
6e38db6 through `.ci/run` on a fresh clone. Ring and loop figures are from the schematic
(hand-written netlists with estimated wire loads, no layout). Loop dynamics, jitter and lock
time are from the loop model fitted at each corner. The random jitter is an estimate from the
ring's impulse sensitivity function and `.noise`, with the reference taken as noiseless.

The ring bench (`benches/ring.py`) tunes all 16 bands over the control window at each corner.
Its figures are given in the table below.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| range_low, lowest band at 0.30 VDD (MHz) | at most 500 | 255.7 | 192.3 | 364.4 |
| range_high, highest band at 0.70 VDD (MHz) | at least 800 | 1491 | 1151 | 1991 |
| band_overlap, least adjacent overlap (%) | at least 3 | 15.48 | 4.98 | 24.69 |
| band 0 at mid-rail (MHz) | at least 906 at ss | 1330 | 1049 | 1761 |
| band 15 at mid-rail (MHz) | at most 485 at ff | 301.4 | 218.1 | 439.6 |
| creep, band 0 or 15, 30 to 300 ns after a hard start (%) | at most 0.02 | 0.000007 | 0.00009 | 0.00003 |
| kick_offset, hard against gentle start (%) | at most 0.02 | 0.000005 | 0.00001 | 0.00003 |
| drift_margin at the far temperature (%) | at least 0 | 3.651 | 6.545 | 7.979 |
| Kvco of the band serving 800 MHz (MHz/V) |  | 349.1 | 252.4 | 364.1 |
| bias-filter pole (MHz) |  | 140.6 | 113.8 | 169.3 |

The model bench (`benches/model.py`) fits the edge-by-edge model from block benches at each
corner and judges N = 10, 12, 14 and 16 at their lock points with the pump table that the RTL
holds (68 uA for every N). Its figures are given in the table below.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| bandwidth_min over N (MHz) | at least 1.5 | 2.611 | 1.889 | 2.981 |
| bandwidth_max over N (MHz) | at most 4 | 3.076 | 2.495 | 3.353 |
| peaking over N (dB) | at most 2 | 0.921 | 0.923 | 1.06 |
| random_jitter, estimate (ps rms) | at most 12 | 10.82 | 11.68 | 8.632 |
| lock_time, worst N, stretch (us) | at most 8 | 7.697 | 8.357 | 8.297 |

The loop bench (`benches/loop.py`) takes the two-run form. Its settling run keeps the detector,
pump, filter and hold source as transistors, co-simulates the logic in Icarus through ngspice's
d_cosim, and replaces the V-to-I, ring and dividers by a behavioural oscillator fitted at the
corner to two open-loop runs of the whole transistor deck. It starts from preset codes with a
0.5 ns reference step at the detector, runs 3.41 us, and judges the last 20 reference cycles.
Its transistor run is the whole deck for twenty reference cycles from the secant preset: ten in
lock give the edge count, spur, duty and power, and the step and ten more give the sign of the
first correction and the model's agreement. The table below names the run of each figure.

| Row | Run | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| lock_typical and lock_corners, phase error (ps), N = 16 | settling run | at most 100 | 26.69 | 22.74 | 26.41 |
| lock_typical and lock_corners, phase error (ps), N = 10 | settling run | at most 100 | 18.88 | 15.75 | 25.77 |
| reference cycle at which lock rose, N = 16 | settling run |  | 68 | 67 | 68 |
| reference cycle at which lock rose, N = 10 | settling run |  | 68 | 67 | 68 |
| model_agreement (% of the step), N = 16 | transistor run | at most 20 | 3.233 | 3.947 | 2.55 |
| reference_spur (dBc), N = 16 | transistor run | at most -33 | -67.97 | -71.94 | -70.88 |
| duty_low (%), N = 16 | transistor run | at least 47 | 50.27 | 50.65 | 49.75 |
| duty_low (%), N = 10 | transistor run | at least 47 | 50.12 | 50.39 | 49.95 |
| duty_high (%), N = 16 | transistor run | at most 53 | 50.35 | 50.7 | 49.83 |
| duty_high (%), N = 10 | transistor run | at most 53 | 50.16 | 50.42 | 50 |
| power (mW), N = 16 | transistor run | at most 20 at tt | 9.95 | 9.455 | 12.54 |
| count_err, output edges less 10 N, N = 16 | transistor run | 0 | 0 | 0 | 0 |
| count_err, output edges less 10 N, N = 10 | transistor run | 0 | 0 | 0 | 0 |
| correction_ok, sign of the first correction, N = 16 | transistor run | 1 | 1 | 1 | 1 |
| correction_ok, sign of the first correction, N = 10 | transistor run | 1 | 1 | 1 | 1 |
| static offset at the lock point's vctrl (ps), N = 16 | detector and pump bench |  | -20.79 | 16.2 | -10.08 |
| static offset at the lock point's vctrl (ps), N = 10 | detector and pump bench |  | 19.15 | 8.818 | -9.785 |

The monitor is not built, so the power figures leave it out. Each loop bench run took 1,000 to
1,320 CPU seconds, and the static offset, the edge offset of zero net pump charge at the loop's
vctrl, is also the model's offset.

The logic bench (`benches/logic.py`) runs 23 self-checking cases of the RTL in Icarus against
the loop model, and an Icarus reset test. It gave 0 failures and 0 unknown outputs after reset.

The whole transistor settling run with the logic (`make loop CORNER=tt NDIV=16`, whole deck,
3.41 us) was started on the netlists of commit b7a746c, which equal those of the sign-off run. It
had not finished when this table was written, so its figures and the model's agreement with it
are not recorded yet. An earlier run on the first loop's netlists (commit 0530d72, before the
repairs) gave 39.3 ps over the last 20 cycles, with lock rising at reference cycle 67.

![Tuning curves at tt](doc/tuning_curves.png)

![Lock transient at tt, N = 16](doc/lock_transient.png)

The lock transient above is drawn by `doc/plots/lock_transient.py` from that earlier whole
transistor run with the logic, on the first loop's netlists (commit 0530d72).
The plots below show the phase noise by source at tt, an estimate from the ISF and `.noise`, and
the ISF at the three kicked nodes (`make isf CORNER=tt`).

![Phase noise by source at tt, estimate](doc/phase_noise.png)

![ISF at tt](doc/isf.png)

What is not yet met or built stands in `signoff/pending`, which CI prints: the phases bench, the
monitor, the logic's OpenROAD flow, the drawn ring, the planted layout fault, the bias start-up
wait, the static offset's spread over vctrl, and three misses at crossings outside the signed-off corners (design notes, section 3).
The lock-time goal of 8 us is a stretch row and is missed at some corners where band search takes
one extra refinement step.

## 2 Blocks and ports

The top subcircuit `glostrobe` (in `spice/glostrobe.sp`) holds the loop `pll` (in `spice/pll.sp`),
eight `sky130_fd_sc_hd__dfxtp_1` retiming flops and one 10 kOhm monitor tap per phase. The leaf
blocks below are listed as cells in `signoff/glostrobe.toml`.

| Block | File | Function |
|---|---|---|
| pfd | `spice/pfd.sp` | tristate detector of two kit flops with a reset delay, behind identical input receivers on ref and fb; `en` holds it reset; `wide` and `wide_fb` sample UP or DN about 1.5 ns after the reference and the feedback edge |
| cp | `spice/cp.sp` | cascoded current-steering pump with a dump buffer and its own V/R reference on res_high_po; 68, 85 or 102 uA |
| lpf | `spice/lpf.sp` | 8.8 kOhm res_high_po, 68 pF and 1.7 pF of MIM |
| vhold | `spice/vhold.sp` | buffered mid-rail and window-edge source onto vctrl and vzero while `hold` is high |
| v2i | `spice/v2i.sp` | degenerated V-to-I; a temperature-rising offset share from a beta multiplier through a 75 kHz RC low-pass; 330 Ohm low-pass into the ring tails |
| ring | `spice/ring.sp` | four differential delay cells with cross-coupled loads and a 4-bit MIM bank on each output; each off bank plate held at its node's level by a keeper; floorplan wire loads of 9.1 fF a node |
| phase_buffer | `spice/phase_buffer.sp` | differential-to-CMOS buffer, one per phase |
| div2 | `spice/div2.sp` | TSPC divide-by-2 on ph0 |
| div2_dummy | `spice/div2_dummy.sp` | the divider's clock-gate load on ph1 to ph7 |
| div58 | `spice/div58.sp` | divide-by-5 to 8 of kit cells, M = 5 + 2 m1 + m0 |

The ports of `glostrobe` are given in the table below. Control inputs are CMOS levels and come
from the logic.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference |
| en | in | closes the loop (the sequencer's `en`); low holds the detector reset |
| hold, sel0, sel1 | in | hold source on, and its level: 00 mid-rail, 01 0.30 VDD, 10 0.70 VDD |
| isel0, isel1 | in | pump current: 00 68 uA, 01 85 uA, 1x 102 uA |
| b0 to b3 | in | band code, 0 fastest |
| m0, m1 | in | feedback divide ratio N = 2 (5 + 2 m1 + m0) |
| rst_n | in | asynchronous divider reset, active low |
| ibias | in | 20 uA reference current, which starts the v2i's offset core |
| dq | in | data into the eight retiming flops |
| wide, wide_fb | out | phase-window flags for the lock detector |
| fb | out | divided feedback clock |
| q0 to q7 | out | retimed data, one flop per phase |
| ph0 to ph7 | out | eight phases, 45 degrees apart |
| vdd, vss | supply | 1.8 V and ground |

The v2i's filtered offset core settles to 1 % in 13 to 15 us after the supply ramps, so the
logic's reset must be released after that time.

## 3 Logic

The logic in `rtl/` is synthesisable SystemVerilog clocked by ref_clk, one module a file, with
glostrobe_ctrl as its top. Reset is asserted asynchronously and released through a two-flop
synchroniser. After release, hold is high for 24 cycles and band search runs at the N held in
DIV. The code is set MSB first over windows of 8, 16, 32 and 32 reference cycles, each after a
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
cal_fail. With recal set, loss of lock restarts the sequence. A monitor reading takes 37 cycles:
mon_en with a one-hot mon_sel, 32 cycles of settling, then five comparator decisions MSB first.
Yosys reads the RTL with read_slang and maps it to 1,117 cells, 201 of them flops, with no latch.

The registers are listed in the table below. The bus is written on the rising edge of ref_clk
with we high, and must not be written in the first two cycles after rst_n rises.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | rw | 0 start (self-clearing, restarts the sequence), 1 recal, 2 override (band from BAND, no search; the loop closes at the next falling edge without hold), 3 mon_start (self-clearing) |
| 1 | DIV | rw | 1:0 nsel, N = 10, 12, 14, 16; a write restarts the sequence |
| 2 | BAND | rw | 3:0 override code; reads the band in use |
| 3 | STATUS | ro, write 1 to bit 1 clears lol | 0 lock, 1 lol, 2 cal_fail, 3 busy, 4 mon_done |
| 4 | MON | rw | 2:0 phase to measure |
| 5 | MON_CODE | ro | 4:0 last reading |
| 6 | PUMP | ro | 1:0 pump setting in use, from the table `PUMP_TABLE` in `rtl/regs.sv` (00 for every N) |

The reset values of CTRL.override, BAND and DIV are parameters of glostrobe_ctrl. With override
set at reset the loop closes from the preset band at the first falling edge after the
synchroniser releases, which the loop bench uses.

## 4 Model and jitter estimate

The loop model (`glostrobe/model.py`) steps the loop edge by edge: the detector's pulse overlap,
the pump charge with its measured mismatch, the exact filter solution between edges, the bias
pole, and the oscillator's phase on the fitted tuning of the band in use, with the divider
delay and the detector's static offset. Bandwidth and peaking come from the sampled loop's linear
transfer. `glostrobe/fit.py` fits every parameter from block benches at the same corner: ring
tuning, v2i gain and bias pole, pump currents and mismatch, R, C1 and C2 from the filter's
admittance, detector overlap and divider delay.

`make isf CORNER=tt` sets the ring, its v2i and its eight loaded phase buffers to the 800 MHz
lock point, and extracts the ISF at the ring output p0, the tail of one cell and the v2i mirror
node before the bias filter, from 32 charge kicks a node in one kicked and one clean transient.
`.noise` at eight bias points across the period, with the ring's nodes held at their clean-run
values, gives each device's noise current. The ISF-weighted sum gives the free-running phase
noise by source, which the model's loop transfer shapes, and its integral from 10 kHz to 25 MHz
is the random-jitter estimate. The dividers, the detector and the reference are left out.

## 5 Use

Two commands set the project up. The first runs the whole loop on transistors, with the logic
co-simulated, at one corner and N (default tt and 16); the second runs the tests and the
sign-off, as CI does:

```
make loop CORNER=tt NDIV=16
make test
```

`make test` runs the pytest tests of the measurement, model and fitting code and then
`signoff run signoff/glostrobe.toml` on the whole configuration. `signoff` is a tool that the
project needs; it is installed on the machine and is not part of this repository. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures,
all of which stand in `signoff/pending` with their reasons; CI prints that list.

Other targets are listed in the table below.

| Command | What it does |
|---|---|
| `make ring CORNER=ss` | ring bench at one corner |
| `make model N=16 CORNER=tt` | fits the model and prints one N's bandwidth, peaking, lock time and jitter estimate |
| `make isf CORNER=tt` | ISF extraction and jitter estimate, redraws `doc/isf.png` and `doc/phase_noise.png` |
| `make logic` | logic bench and reset test |
| `make bands` | band tables of the ring at tt, ss and ff for the logic bench, into `tests/cases/` |
| `make bench BENCH=pfd CORNER=tt` | one block bench deck from `benches/` |
| `make plots` | redraws `doc/lock_transient.png` from the last whole run |

`python3 -m glostrobe.offset --corner tt --vctrl 0.9` prints the detector and pump's static
offset, and `python3 -m glostrobe.bench pfd --at ss,1.80,-40,high,high` runs a block bench at a
crossing (process, supply, temperature, resistor and capacitor corner).

The tools used are ngspice 45 with its d_cosim and Icarus Verilog 13, the sky130A kit under
`$PDK_ROOT` (models from `libs.tech/combined`), Yosys, Python 3.11 with numpy, scipy, pytest,
matplotlib and cocotb, and `signoff`.
