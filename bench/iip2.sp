* Two-tone IIP2, 100 and 140 MHz at -30 dBm each from the 100 ohm source, product at 240 MHz

.control
* TONES
set tone_low = 100e6
set tone_high = 140e6
set tone_pin_dbm = -30
let tone_peak = sqrt(8*100*1e-3*10^($tone_pin_dbm/10))
let carrier = ($tone_low + $tone_high)/2
let offset = ($tone_high - $tone_low)/2
let depth = 2*tone_peak
* ngspice's AM source is VO + (VMO + VMA sin(2 pi FM t)) sin(2 pi FC t). With VO and VMO at zero it is
* exactly two tones at FC - FM and FC + FM, each of peak VMA/2, from the fixture's single vsig.
alter @vsig[am] = [ 0 0 $&depth $&offset $&carrier 0 ]

* WINDOW
* The tones shift the CS gates, which return to their bias through 11.5 kohm and 40 pF (0.46 us),
* and vcmfb follows, so the window opens at 2 us. It holds two common periods of 50 ns.
set window_start = 2e-6
set window_stop = 2.1e-6

* ACCURACY
* A balanced part makes almost no 240 MHz product, so the step is held at 50 ps and the tolerances
* are tight, which keeps the numerical product far below that of a mismatched part.
option reltol=1e-5 vntol=1e-9

* TRANSIENT
save v(outp) v(outn) v(xlna.vcmfb)
tran 50p $window_stop 0 50p

* WAVEFORMS
* the first row is the quiet operating point, before the tones start
set wr_singlescale
wrdata iip2_output.txt v(outp,outn) v(xlna.vcmfb)

* tones and window for iip2.tcl
echo tone_low = $tone_low
echo tone_high = $tone_high
echo tone_pin_dbm = $tone_pin_dbm
echo window_start = $window_start
echo window_stop = $window_stop
.endc
