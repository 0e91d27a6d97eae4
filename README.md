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

RESULTS_TABLE

## 2 Use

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
