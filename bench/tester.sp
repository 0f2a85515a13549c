* Production tester at 27 C and 1.8 V: Gt and Gc at 100 MHz for every code, Rin at code 8

.param code=8 test=0 mode=0

.control
op
let sample_check = v(xlna.xcg.sp)
print sample_check

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  alterparam test=0
  reset
  ac lin 1 100meg 100meg
  let gtotal = v(outp,outn)/v(inp,inn)
  let gtr = real(gtotal)
  let gti = imag(gtotal)
  set total = ( $&gtr $&gti )
  if $code = 8
    let zin = v(inp,inn)/(-i(vsig))
    let rin = real(zin)
    print rin
  end
  alterparam test=1
  reset
  ac lin 1 100meg 100meg
  let gcommon = v(outp,outn)/v(inp,inn)
  let gcr = real(gcommon)
  let gci = imag(gcommon)
  echo tester_row $code $total $&gcr $&gci
end
.endc
