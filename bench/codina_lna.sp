* Macro gain at 100 MHz and trim code 8 in the board fixture
.include fixture.sp
.param code=8 test=0 mode=0

.control
ac lin 1 100meg 100meg
let gain_db = db(mag(v(outp,outn)/v(inp,inn)))
print gain_db
.endc
.end
