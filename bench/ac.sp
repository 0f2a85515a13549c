* Gain and input match, 48 to 862 MHz

.control
ac dec 40 48meg 862meg
let gain = db(v(outp,outn)/v(inp,inn))
let zin = v(inp,inn)/(-i(vsig))
let s11 = db((zin-100)/(zin+100))
let gain_min = vecmin(gain)
let s11_max = vecmax(s11)
echo figure gain_min_db = $&gain_min
echo figure s11_max_db = $&s11_max
.endc
