v2i gain and bias-filter corner with the ring as load
* -----------------------------------------------------------------------------
* v2i.sp : V-to-I gain and bias low-pass corner
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies, bias and control
* -----------------------------------------------------------------------------
vbias     vdd_bias  0  {vdd}
vring     vdd_ring  0  {vdd}
ibias     vdd_bias  ibias  20u
rshunt    ibias     0      1meg
vcontrol  vctrl     0  dc {0.5 * vdd} ac 1
* the bench starts from the operating point, so no fast start
vfast     fast      0  0
vb0       b0        0  {vdd}
vb1       b1        0  {vdd}
vb2       b2        0  0
vb3       b3        0  0

* -----------------------------------------------------------------------------
* V-to-I and its real load, band 3
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias fast vdd_bias 0  v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd_ring 0  ring
cw_vtail  vtail  0  30f
cbuf_p0   p0  0  5f
cbuf_p1   p1  0  5f
cbuf_p2   p2  0  5f
cbuf_p3   p3  0  5f
cbuf_n0   n0  0  5f
cbuf_n1   n1  0  5f
cbuf_n2   n2  0  5f
cbuf_n3   n3  0  5f

.control
set num_threads=1
op
let tail_ua = -i(vring) * 1e6 / 4
let bias_ua = -i(vbias) * 1e6
let vtail_v = v(vtail)
print tail_ua bias_ua vtail_v

ac dec 40 100k 2g
let gain = mag(i(vring)) / 4
let gain_low = gain[0]
let relative = gain / gain_low
let gain_ua_per_v = gain_low * 1e6
print gain_ua_per_v
meas ac corner_hz when relative=0.70711 fall=1
let corner_mhz = corner_hz / 1e6
print corner_mhz
.endc
.end
