* Noise figure at 500 MHz against the trim code, test switch leakage

.control
save none
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$step
  reset
  noise v(outp,outn) vsig lin 1 500meg 500meg
  echo trim_corner $step $&inoise_spectrum
end

* a reset restores the corner's .temp, so option temp follows every reset
alterparam vdd=1.8
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$step
  reset
  option temp=27
  noise v(outp,outn) vsig lin 1 500meg 500meg 1
  CG_NOISE_LINES
  let cg_noise = sqrt(cg_noise_squared)
  echo trim_typical $step $&inoise_spectrum $&cg_noise
end

alterparam code=8
alterparam test=1
reset
option temp=27
ac lin 1 100meg 100meg
let leak = abs(v(xlna.xcs.gp, xlna.xcs.gn)/v(inp, inn))
echo figure cs_leak = $&leak
.endc
