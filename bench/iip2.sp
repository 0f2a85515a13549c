* Two-tone IIP2 draft
.control
op
.endc
