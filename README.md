# glostrobe

glostrobe is the clock IP for the PHY of a DDR3 interface at 1000 to 1600 MT/s on SKY130 at 1.8 V.
It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 10, 12, 14 or 16 to
500, 600, 700 or 800 MHz. A four-stage differential ring with a 4-bit capacitor bank on every
stage gives eight phases 45 degrees apart, each converted to CMOS and loaded by a retiming flop.
The ring's tail bias is filtered through an RC low-pass between the V-to-I converter and the
ring. Every analog block is a hand-written ngspice subcircuit on the kit's devices in `spice/`.

```
 ref_clk ──► pfd ──► cp ──► lpf ──vctrl──► v2i ──► RC ──vtail──► ring: 4 delay cells, MIM bank each
             ▲  │ wide, wide_fb           ▲ vhold (mid-rail or window edge)   │ 8 phases
             │  ▼                                               phase_buffer ×8 ──► ph[7:0], retime flops
             └──── div58 (÷5..8) ◄──── div2 (TSPC ÷2) ◄──── ph[0]
```

## 1 Results

Every figure below comes from the schematic (hand-written netlists with estimated wire loads,
no layout) in the sign-off run `signoff run signoff/glostrobe.toml` of commit 0530d72, through the
ring and loop benches (`benches/ring.py`, `benches/loop.py`). The loop figures are taken over the
last 20 reference cycles of a 1.2 us run on transistors that starts from preset codes with a
0.5 ns reference phase step. The monitor is not built, so the power figure leaves it out.

The table below lists the rows judged so far at the three corners.

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| range_low, lowest band at 0.30 VDD (MHz) | at most 500 | 269.9 | 191.6 | 389.9 |
| range_high, highest band at 0.70 VDD (MHz) | at least 800 | 1308 | 1003 | 1729 |
| band_overlap, least adjacent overlap (%) | at least 3 | 17.3 | 11.3 | 20.9 |
| band 0 at mid-rail (MHz) | at least 824 at ss | 1174 | 905.6 | 1550 |
| band 15 at mid-rail (MHz) | at most 485 at ff | 314.6 | 221.3 | 454.4 |
| lock_typical and lock_corners, phase error, N = 16 (ps) | at most 100 | 68.3 | 141.7 (missed) | 50.1 |
| lock_corners, phase error, N = 10 (ps) | at most 100 | 41.2 | 103.8 (missed) | 40.0 |
| reference_spur, N = 16 (dBc) | at most -33 | -60.9 | -55.1 | -62.6 |
| duty_low and duty_high, N = 16 (%) | 47 to 53 | 50.19 to 50.27 | 50.65 to 50.74 | 49.64 to 49.73 |
| duty_low and duty_high, N = 10 (%) | 47 to 53 | 50.08 to 50.13 | 50.37 to 50.41 | 49.85 to 49.90 |
| power at 800 MHz, monitor not built (mW) | at most 20 | 8.53 | 6.96 | 10.87 |

Kvco at mid-rail for the band that serves 800 MHz is 313.5, 294.6 and 303.1 MHz/V at tt, ss and
ff (ring bench, same run). Rows of the model, the phases bench, the monitor and the logic are not
built yet and stand in `signoff/pending`, as do the lock rows missed at ss.

The block benches were run at tt by `make bench BENCH=<name> CORNER=tt` on the same netlists
(schematic). Their main figures are in the table below.

| Bench | Figure | tt_025C_1v80 |
|---|---|---|
| pfd | reset delay, later flop to RESET_B | 261 ps |
| pfd | net pump charge at zero phase error (100 uA) | -0.72 fC |
| pfd | gain ratio, small to large offsets (1 means no dead zone) | 1.04 |
| pfd | wide / wide_fb with reference leading 3 ns, feedback leading 3 ns | 1/0, 0/1 |
| cp | current at isel 00, 01, 10 (up) | 79.3, 99.1, 118.9 uA |
| cp | worst up/down mismatch over 0.5 V to VDD-0.5 V | 1.75 % |
| cp | leakage, both switches off | 0.001 nA |
| vhold | settling of vctrl to 5 mV, mid-rail to 0.30 / 0.70 VDD | 31 / 46 ns |
| vhold | settling of vctrl to 5 mV from 0 V at power-up | 77 ns |
| vhold | vctrl step on release | 0.36 mV |

![Lock transient at tt, N = 16](doc/lock_transient.png)

The figure above shows vctrl and the feedback-to-reference edge offset of the typical run
(`doc/plots/lock_transient.py` draws it from that run's waveforms).

## 2 Blocks and ports

The top subcircuit `glostrobe` (in `spice/glostrobe.sp`) holds the loop `pll` (in `spice/pll.sp`),
eight `sky130_fd_sc_hd__dfxtp_1` retiming flops and one 10 kOhm monitor tap per phase. The leaf
blocks below are listed as cells in `signoff/glostrobe.toml`; each has a bench deck in `benches/`.

| Block | File | Function |
|---|---|---|
| pfd | `spice/pfd.sp` | tristate detector of two kit flops with a reset delay; `en` holds it reset; `wide` and `wide_fb` sample UP or DN about 1.5 ns after the reference and the feedback edge |
| cp | `spice/cp.sp` | cascoded current-steering pump with a dump buffer and its own V/R reference on res_high_po; 80, 100 or 120 uA |
| lpf | `spice/lpf.sp` | 8.8 kOhm res_high_po, 68 pF and 1.7 pF of MIM |
| vhold | `spice/vhold.sp` | buffered mid-rail and window-edge source onto vctrl and vzero while `hold` is high |
| v2i | `spice/v2i.sp` | degenerated V-to-I with a resistor-tracking offset branch and an RC low-pass into the ring tails |
| ring | `spice/ring.sp` | four differential delay cells with cross-coupled loads and a 4-bit MIM bank on each output |
| phase_buffer | `spice/phase_buffer.sp` | differential-to-CMOS buffer, one per phase |
| div2 | `spice/div2.sp` | TSPC divide-by-2 on ph0 |
| div2_dummy | `spice/div2_dummy.sp` | the divider's clock-gate load on ph1 to ph7 |
| div58 | `spice/div58.sp` | divide-by-5 to 8 of kit cells, M = 5 + 2 m1 + m0 |

The ports of `glostrobe` are given in the table below. Control inputs are CMOS levels.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference |
| en | in | closes the loop (the sequencer's close_loop); low holds the detector reset |
| hold, sel0, sel1 | in | hold source on, and its level: 00 mid-rail, 01 0.30 VDD, 10 0.70 VDD |
| isel0, isel1 | in | pump current: 00 80 uA, 01 100 uA, 1x 120 uA |
| b0 to b3 | in | band code, 0 fastest |
| m0, m1 | in | feedback divide ratio N = 2 (5 + 2 m1 + m0) |
| rst_n | in | asynchronous divider reset, active low |
| ibias | in | 20 uA reference current |
| dq | in | data into the eight retiming flops |
| wide, wide_fb | out | phase-window flags for the lock detector |
| fb | out | divided feedback clock |
| q0 to q7 | out | retimed data, one flop per phase |
| ph0 to ph7 | out | eight phases, 45 degrees apart |
| vdd, vss | supply | 1.8 V and ground |

The logic (sequencer, band search, lock detection, registers and monitor sequencer), the
monitor, the loop model and the drawn ring are not built yet. They are listed in
`signoff/pending`.

## 3 Use

Two commands set the project up. The first runs the whole loop on transistors at one corner
and N (default tt and 16); the second runs the tests and the sign-off, as CI does:

```
make loop CORNER=tt NDIV=16
make test
```

`make test` runs the pytest tests of the measurement code and then
`signoff run signoff/glostrobe.toml` on the whole configuration. `signoff` is a tool that the
project needs; it is installed on the machine and is not part of this repository. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures,
all of which stand in `signoff/pending` with their reasons; CI prints that list.

Other targets: `make ring CORNER=ss` prints the tuning figures of the ring bench at one corner,
`make bench BENCH=pfd CORNER=tt` runs one block bench deck from `benches/`, and `make plots`
redraws `doc/lock_transient.png` from the last typical loop run.

The tools used are ngspice 45, the sky130A kit under `$PDK_ROOT` (models from
`libs.tech/combined`), Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`.
