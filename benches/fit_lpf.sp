lpf fit: admittance of the loop filter seen from vctrl
* -----------------------------------------------------------------------------
* fit_lpf.sp : small-signal admittance at vctrl, 1 kHz to 1 GHz
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

vdrive  vctrl  0  dc {vdd/2} ac 1
xlpf    vctrl vzero 0  lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let y_re = real(-i(vdrive))
let y_im = imag(-i(vdrive))
wrdata lpf_admittance.txt y_re y_im
.endc
.end
