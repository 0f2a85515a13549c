* Noise factor contributions at 100 and 862 MHz

.control
noise v(outp,outn) vsig lin 1 100meg 100meg 1
print all > breakdown_100mhz.txt
noise v(outp,outn) vsig lin 1 862meg 862meg 1
print all > breakdown_862mhz.txt
.endc
