* Gain and input match, 48 to 862 MHz

.control
* OPERATING POINT
* the CG stack from vss to vdd, one element a line, and the level shift
op
let stack_sink_degeneration_v = v(xlna.xcg.sp)
let stack_sink_v = v(inp) - v(xlna.xcg.sp)
let stack_cg_v = v(xlna.dp) - v(inp)
let stack_diode_v = v(xlna.xmir.rdp) - v(xlna.dp)
let stack_mirror_degeneration_v = v(xlna.xmir.adp) - v(xlna.xmir.rdp)
let stack_switch_v = v(vdd) - v(xlna.xmir.adp)
let cg_vdsat_v = @CG_DEVICE[vdsat]
let sink_vdsat_v = @SINK_DEVICE[vdsat]
let vshift_v = v(xlna.dp) - v(xlna.xmir.gp)
echo figure stack_sink_degeneration_v = $&stack_sink_degeneration_v
echo figure stack_sink_v = $&stack_sink_v
echo figure stack_cg_v = $&stack_cg_v
echo figure stack_diode_v = $&stack_diode_v
echo figure stack_mirror_degeneration_v = $&stack_mirror_degeneration_v
echo figure stack_switch_v = $&stack_switch_v
echo figure cg_vdsat_v = $&cg_vdsat_v
echo figure sink_vdsat_v = $&sink_vdsat_v
echo figure vshift_v = $&vshift_v

* BAND
ac dec 40 48meg 862meg
let gain = db(v(outp,outn)/v(inp,inn))
let zin = v(inp,inn)/(-i(vsig))
let s11 = db((zin-100)/(zin+100))
let gain_min = vecmin(gain)
let s11_max = vecmax(s11)
echo figure gain_min_db = $&gain_min
echo figure s11_max_db = $&s11_max
meas ac gain_100mhz_db find gain at=100e6
let gain_862mhz_db = gain[length(gain) - 1]
echo figure gain_100mhz_db = $&gain_100mhz_db
echo figure gain_862mhz_db = $&gain_862mhz_db
set band_plot = $curplot
* the curves for the datasheet
set wr_singlescale
wrdata ac_band.txt gain s11

* INPUT IMPEDANCE
let zin_re = real(zin)
let zin_im = imag(zin)
meas ac zin_re_48 find zin_re at=48e6
meas ac zin_im_48 find zin_im at=48e6
meas ac zin_re_100 find zin_re at=100e6
meas ac zin_im_100 find zin_im at=100e6
meas ac zin_re_500 find zin_re at=500e6
meas ac zin_im_500 find zin_im at=500e6
* the sweep ends on 862 MHz, where meas finds no interval
let last = length(zin_re) - 1
let zin_re_862 = zin_re[last]
let zin_im_862 = zin_im[last]
echo figure zin_re_48mhz_ohm = $&zin_re_48
echo figure zin_im_48mhz_ohm = $&zin_im_48
echo figure zin_re_100mhz_ohm = $&zin_re_100
echo figure zin_im_100mhz_ohm = $&zin_im_100
echo figure zin_re_500mhz_ohm = $&zin_re_500
echo figure zin_im_500mhz_ohm = $&zin_im_500
echo figure zin_re_862mhz_ohm = $&zin_re_862
echo figure zin_im_862mhz_ohm = $&zin_im_862

* DIODE-NODE POLE
* where the CG path's v(dp,dn)/v(inp,inn) falls 3 dB below its value at 10 MHz
ac dec 20 10meg 50g
let path_db = db(v(xlna.dp,xlna.dn)/v(inp,inn))
let pole_level = path_db[0] - 3
meas ac diode_pole when path_db=pole_level fall=1
let diode_pole_ghz = diode_pole / 1e9
echo figure diode_pole_ghz = $&diode_pole_ghz

* GAIN MODES
* Each step is the gain of mode 1 or 2 less mode 0's at the same frequency, and its figure is the
* point of the band farthest from the step's target, with its sign.
foreach mode 1 2
  alterparam mode=$mode
  reset
  ac dec 40 48meg 862meg
  let gain_mode = db(v(outp,outn)/v(inp,inn))
  let step = gain_mode - {$band_plot}.gain
  let zin_mode = v(inp,inn)/(-i(vsig))
  let s11_mode = vecmax(db((zin_mode-100)/(zin_mode+100)))
  let target = -6 * $mode
  let step_high = vecmax(step)
  let step_low = vecmin(step)
  if step_high - target ge target - step_low
    let step_worst = step_high
  else
    let step_worst = step_low
  end
  meas ac gain_mode_100 find gain_mode at=100e6
  let gain_mode_862 = gain_mode[length(gain_mode) - 1]
  echo figure step{$mode}_db = $&step_worst
  echo figure s11_mode{$mode}_max_db = $&s11_mode
  echo figure gain_mode{$mode}_100mhz_db = $&gain_mode_100
  echo figure gain_mode{$mode}_862mhz_db = $&gain_mode_862
end
.endc
