* CS pair transconductance, gate coupling and gain-mode split, outputs held where the next stage holds them
.param mode=0
.include $ROOT/spice/bias.spice
.param test_level=0
.param out_level=0.85

* SUPPLY, REFERENCE AND TEST
vdd vdd 0 {vdd}
* the cell's own supply and ground carry the dump current and 2 I2
vddcs vddcs 0 {vdd}
vsscs vsscs 0 0
iref vdd iref 100u
vtest test 0 {vdd*test_level}

* SOURCE
vsig sigp sign dc 0 ac 1
rsp sigp boardp 50
rsn sign boardn 50
ccp boardp inp 1n
ccn boardn inn 1n
rsigdc sign 0 1g
* the CG sources hold the pins in the macro
rpinp inp 0 1g
rpinn inn 0 1g

* NEXT STAGE
* the mirror and the CM loop hold the outputs near the diode nodes, 0.85 V for the gm row
voutp outp 0 {out_level}
voutn outn 0 {out_level}

* DIODE LEVEL
* One diode unit of the mirror with its level shift, at I1/12, gives the diode-node level at the
* corner. The split rows hold the outputs there, because the dump diode follows the same PMOS
* and the outputs move from 0.66 to 1.1 V over the corners.
iunit unit 0 158u
xunitsw unitsw 0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
xunitr unitsw unitr vdd sky130_fd_pr__res_high_po w=2.85 l=3.6
xunit unit unitg unitr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
xunitsh unit unitg 0 sky130_fd_pr__res_high_po w=0.69 l=30.2
xunitsk unitg vbshift unitsk 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunitskr unitsk 0 0 sky130_fd_pr__res_high_po w=0.35 l=5.5

* GAIN MODE
vgain0 gaindrv0 0 {vdd*(mode-2*floor(mode/2))}
vgain1 gaindrv1 0 {vdd*floor(mode/2)}
rgain0 gaindrv0 gain0 1k
rgain1 gaindrv1 gain1 1k

xdut inp inn outp outn vbcs vbcas test gain0 gain1 vddcs vsscs cs_pair
xbias iref vbsink vbshift vbcg vbcs vbcas vbtail vdd 0 bias

.control
* DIODE LEVEL
op
let diode_level_v = v(unit)
print diode_level_v
set diode_level = $&diode_level_v

* MODES
* Modes 0 to 2 with the outputs at 0.85 V (held 0), then at the diode level (held 1). 408 points of 2 MHz put
* 48, 100, 500 and 862 MHz at indices 0, 26, 226 and 407. Each split figure is the worst of
* the four.
foreach held 0 1
  if $held = 0
    alterparam out_level=0.85
  else
    alterparam out_level=$diode_level
  end
  foreach level 0 1 2
    alterparam mode=$level
    reset
    op
    let i2_ma = 500 * i(vsscs)
    let dump_v = v(xdut.dump)
    set i2_{$held}{$level} = $&i2_ma
    set dump_{$held}{$level} = $&dump_v
    ac lin 408 48meg 862meg
    let iout = i(voutp) - i(voutn)
    let vin = v(inp,inn)
    let k = v(xdut.gp,xdut.gn) / vin
    set ac{$level} = $curplot
  end
  if $held = 0
    set gm_plot = $ac0
  end
  let ratio1 = mag({$ac1}.iout / {$ac0}.iout)
  let ratio2 = mag({$ac2}.iout / {$ac0}.iout)
  let worst1 = ratio1[0]
  let worst2 = ratio2[0]
  foreach index 26 226 407
    if abs(ratio1[$index] - 0.5) > abs(worst1 - 0.5)
      let worst1 = ratio1[$index]
    end
    if abs(ratio2[$index] - 0.25) > abs(worst2 - 0.25)
      let worst2 = ratio2[$index]
    end
  end
  set ratio1_{$held} = $&worst1
  set ratio2_{$held} = $&worst2
end

* MODE 0 TRANSCONDUCTANCE
setplot $gm_plot
let gm = 1000 * mag(iout / vin)
let gm_ms = gm[26]
let gm_862mhz_ms = gm[407]
let lag = 180 / pi * (cph(iout / vin) - cph(k))
let cascode_lag_862mhz_deg = -lag[407]
let k_ratio = mag(k[26])
print gm_ms gm_862mhz_ms cascode_lag_862mhz_deg k_ratio

* SPLIT, I2 AND DUMP LEVEL
let ratio1_worst = $ratio1_1
let ratio2_worst = $ratio2_1
let ratio1_0v85_worst = $ratio1_0
let ratio2_0v85_worst = $ratio2_0
print ratio1_worst ratio2_worst ratio1_0v85_worst ratio2_0v85_worst
let i2_mode0_ma = $i2_10
let i2_mode1_ma = $i2_11
let i2_mode2_ma = $i2_12
let dump_mode0_v = $dump_10
let dump_mode1_v = $dump_11
let dump_mode2_v = $dump_12
let i2_shift_pct = 100 * max(abs(i2_mode1_ma / i2_mode0_ma - 1), abs(i2_mode2_ma / i2_mode0_ma - 1))
print i2_mode0_ma i2_mode1_ma i2_mode2_ma dump_mode0_v dump_mode1_v dump_mode2_v i2_shift_pct

* TEST SWITCH
alterparam out_level=0.85
alterparam mode=0
alterparam test_level=1
reset
ac lin 1 100meg 100meg
let cs_leak = mag(v(xdut.gp,xdut.gn) / v(inp,inn))
print cs_leak
.endc
.end
