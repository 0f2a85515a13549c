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
  let cg_p = "onoise.m.xlna.xcg.xm1p.msky130_fd_pr__nfet_01v8"
  let cg_n = "onoise.m.xlna.xcg.xm1n.msky130_fd_pr__nfet_01v8"
  let cg_noise = sqrt(cg_p^2 + cg_n^2)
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
