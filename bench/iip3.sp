* Two-tone IIP3, 400 and 440 MHz at -30 dBm each from the 100 ohm source, products at 360 and 480 MHz

.control
* TONES
set tone_low = 400e6
set tone_high = 440e6
set tone_pin_dbm = -30
let tone_peak = sqrt(8*100*1e-3*10^($tone_pin_dbm/10))
let carrier = ($tone_low + $tone_high)/2
let offset = ($tone_high - $tone_low)/2
let depth = 2*tone_peak
* ngspice's AM source is VO + (VMO + VMA sin(2 pi FM t)) sin(2 pi FC t). With VO and VMO at zero it is
* exactly two tones at FC - FM and FC + FM, each of peak VMA/2, from the fixture's single vsig.
alter @vsig[am] = [ 0 0 $&depth $&offset $&carrier 0 ]
set tone_depth = $&depth
set tone_offset = $&offset
set tone_carrier = $&carrier

* WINDOW
* The tones shift the CS gates, which return to their bias through 11.5 kohm and 40 pF (0.46 us),
* and vcmfb follows, so the window opens at 2 us. It holds four common periods of 25 ns.
set window_start = 2e-6
set window_stop = 2.1e-6

* ACCURACY
option reltol=1e-5 vntol=1e-9

* TRANSIENT
save v(outp) v(outn) v(xlna.vcmfb)
tran 50p $window_stop 0 50p

* WAVEFORMS
* the first row is the quiet operating point, before the tones start
set wr_singlescale
wrdata iip3_output.txt v(outp,outn) v(xlna.vcmfb)

* GAIN MODES
* reset drops the altered source, so each mode sets its tones again
foreach mode 1 2
  alterparam mode=$mode
  reset
  alter @vsig[am] = [ 0 0 $tone_depth $tone_offset $tone_carrier 0 ]
  tran 50p $window_stop 0 50p
  wrdata iip3_output_mode{$mode}.txt v(outp,outn) v(xlna.vcmfb)
end

* tones and window for iip3.tcl
echo tone_low = $tone_low
echo tone_high = $tone_high
echo tone_pin_dbm = $tone_pin_dbm
echo window_start = $window_start
echo window_stop = $window_stop
.endc
