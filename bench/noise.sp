* Noise figure, 100 to 862 MHz

.control
* a linear sweep ends on 862 MHz, where a decade sweep stops at 841 MHz
noise v(outp,outn) vsig lin 39 100meg 862meg
setplot previous
wrdata noise_input.txt inoise_spectrum

* GAIN MODES
foreach mode 1 2
  alterparam mode=$mode
  reset
  noise v(outp,outn) vsig lin 39 100meg 862meg
  setplot previous
  wrdata noise_input_mode{$mode}.txt inoise_spectrum
end
.endc
