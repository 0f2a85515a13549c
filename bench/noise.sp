* Noise figure, 100 to 862 MHz

.control
noise v(outp,outn) vsig dec 40 100meg 862meg
setplot previous
wrdata noise_input.txt inoise_spectrum
.endc
