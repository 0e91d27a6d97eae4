* -----------------------------------------------------------------------------
* isf_nested_ring.spice : made-up hierarchical ring for the tail-name tests
* -----------------------------------------------------------------------------
.subckt ring_cell inp inn outp outn vtail vdd vss
xin1  outn inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15
xin2  outp inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15
xtl   tail vtail vss  vss sky130_fd_pr__nfet_01v8     w=112 l=0.5
.ends ring_cell

.subckt ring vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
xs0   n3 p3 p0 n0 vtail vdd vss ring_cell
xs1   p0 n0 p1 n1 vtail vdd vss ring_cell
xs2   p1 n1 p2 n2 vtail vdd vss ring_cell
xs3   p2 n2 p3 n3 vtail vdd vss ring_cell
.ends ring
